# Wide TopMetal2 spacing

import klayout.db as db

from lunba.passives import draw

TOPMETAL2 = (draw.LAYERS["TopMetal2"], 0)
INDUCTOR = (draw.INDUCTOR, 0)

# SG13G2 Layout Rules, TopMetal2, TM2.bR: lines wider than 5.0 um keep 5.0 um
# from other TopMetal2 over a parallel run of more than 50.0 um, except inside
# IND regions
WIDE_UM = 5.0
SPACE_UM = 5.0
RUN_UM = 50.0


class WideMetalError(ValueError):
    pass


def close_pairs(layout, cell=None):
    """Gaps under SPACE_UM beside a wide TopMetal2 line, as ((x1, y1, x2, y2), gap) in um.

    Gaps inside one polygon count too, such as the gap between two turns of a spiral.
    """
    cell = cell or layout.top_cell()
    if cell is None:
        raise WideMetalError("the layout has no top cell")
    dbu = layout.dbu
    metal_index = layout.find_layer(*TOPMETAL2)
    if metal_index is None:
        raise WideMetalError(f"{cell.name} has no TopMetal2")
    metal = db.Region(cell.begin_shapes_rec(metal_index)).merged()
    if metal.is_empty():
        raise WideMetalError(f"{cell.name} has no TopMetal2")
    marker_index = layout.find_layer(*INDUCTOR)
    marker = db.Region(cell.begin_shapes_rec(marker_index)).merged() if marker_index is not None else db.Region()

    # Keep the lines wider than WIDE_UM outside the marker
    half = round(WIDE_UM / 2 / dbu)
    wide = (metal - marker).sized(-half).sized(half) & metal
    wide_edges = metal.edges() & wide.edges()

    # Find every short gap with a long run, and keep those beside a wide line
    gaps = metal.space_check(round(SPACE_UM / dbu), False, db.Metrics.Euclidian, None,
                             round(RUN_UM / dbu) + 1, None)
    found = []
    for pair in gaps.each():
        if any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            box = pair.bbox()
            found.append(((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
                          pair.distance() * dbu))
    return found


def close_pairs_in(path, cell_name=None):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        raise WideMetalError(f"{path} has no cell {cell_name}")
    return close_pairs(layout, cell)
