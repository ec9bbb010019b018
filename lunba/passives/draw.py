# Passive drawing

import os
from pathlib import Path

import klayout.db as db

from lunba.passives import geometry, lumped

# GDS layers of SG13G2, drawing datatype 0, pins on 2, text on 25
LAYERS = {
    "Metal1": 8, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
PIN, TEXT = 2, 25

# The kit's marker of a custom inductor (IND drawing)
INDUCTOR = 27

VIA_BETWEEN = {("TopMetal1", "TopMetal2"): ("TopVia2", geometry.TOPVIA2),
               ("Metal5", "TopMetal1"): ("TopVia1", geometry.TOPVIA1)}

# GDS property that names the conductor of every winding path (winding, half, segment)
CONDUCTOR_PROPERTY = 1

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def conductor_name(conductor):
    return f"{conductor.winding}{conductor.half}.{conductor.path}"


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def layer(self, name, datatype=0):
        return self.layout.layer(LAYERS[name], datatype)

    def box(self, layer, x1, y1, x2, y2, datatype=0):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(layer, datatype)).insert(box)

    def path(self, layer, start, end, width, name=None):
        points = [db.DPoint(snap(start[0]), snap(start[1])), db.DPoint(snap(end[0]), snap(end[1]))]
        shape = self.cell.shapes(self.layer(layer)).insert(db.DPath(points, width, width / 2, width / 2))
        if name is not None:
            shape.set_property(CONDUCTOR_PROPERTY, name)

    def via_array(self, lower, upper, x1, y1, x2, y2):
        # Fill a landing with the rule's via array, centred
        via, rule = VIA_BETWEEN[(lower, upper)]
        size, space = rule["size"], rule["space"]
        width, height = abs(x2 - x1), abs(y2 - y1)
        columns, rows = geometry.via_grid(width, height, rule)
        left = min(x1, x2) + (width - (columns * size + (columns - 1) * space)) / 2
        bottom = min(y1, y2) + (height - (rows * size + (rows - 1) * space)) / 2
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(via, x, y, x + size, y + size)

    def pin(self, layer, node, centre, side):
        x, y = centre
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2, PIN)
        point = db.DTrans(db.DVector(snap(x), snap(y)))
        self.cell.shapes(self.layer(layer, PIN)).insert(db.DText(node, point))
        self.cell.shapes(self.layer(layer, TEXT)).insert(db.DText(node, point))


def draw_windings(canvas, layout):
    for conductor in layout.conductors:
        name = conductor_name(conductor)
        for piece in conductor.pieces:
            canvas.path(piece.layer, piece.start, piece.end, piece.width, name)

        # Land a via array wherever the conductor changes layer, stretched one
        # width along the track that stays on the winding metal
        for before, after in zip(conductor.pieces, conductor.pieces[1:]):
            if before.layer == after.layer:
                continue
            lower, upper = sorted((before.layer, after.layer), key=lambda layer: LAYERS[layer])
            top, toward = (before, before.start) if before.layer == layout.metal.name else (after, after.end)
            if not top.along:
                raise geometry.GeometryError(f"{name}: a via lands on a jog")
            x, y = before.end
            dx, dy = toward[0] - x, toward[1] - y
            reach = geometry.landing(layout.width) - layout.width
            half = layout.width / 2
            x1, x2 = x - half, x + half
            y1, y2 = y - half, y + half
            if abs(dx) > abs(dy):
                x1, x2 = (x1, x2 + reach) if dx > 0 else (x1 - reach, x2)
            else:
                y1, y2 = (y1, y2 + reach) if dy > 0 else (y1 - reach, y2)
            canvas.box(lower, x1, y1, x2, y2)
            canvas.via_array(lower, upper, x1, y1, x2, y2)


def draw_extras(canvas, layout):
    for lead in layout.leads:
        canvas.path(lead.layer, lead.start, lead.end, lead.width)
    for via in layout.vias:
        x, y = via.centre
        box = (x - via.side / 2, y - via.side / 2, x + via.side / 2, y + via.side / 2)
        for layer in (via.lower, via.upper):
            canvas.box(layer, *box)
        canvas.via_array(via.lower, via.upper, *box)
    for pin in layout.pins:
        canvas.pin(pin.layer, pin.node, pin.centre, pin.width)


def draw_shield(canvas, outer, strips=True):
    """Patterned ground shield, or the collector ring alone, and its single tie to sub."""
    half = outer / 2
    ring = lumped.SHIELD_RING_UM
    slot = lumped.SHIELD_SLOT_UM
    if strips:
        for box in lumped.shield_strips(outer):
            canvas.box("Metal1", *box)

    # Collector ring, cut on the axis opposite the tie
    outside = half + ring
    canvas.box("Metal1", -outside, -outside, outside, -half)
    canvas.box("Metal1", -outside, -half, -half, half)
    canvas.box("Metal1", half, -half, outside, half)
    canvas.box("Metal1", -outside, half, -slot / 2, outside)
    canvas.box("Metal1", slot / 2, half, outside, outside)

    # Tie tab below the ring
    tab = 2 * ring
    canvas.box("Metal1", -ring / 2, -outside - tab, ring / 2, -outside)
    canvas.pin("Metal1", "sub", (0.0, -outside - tab / 2), ring)


def mark_inductor(canvas, half):
    """Custom-inductor marker over the coil's square and each lead out to its end."""
    layout = canvas.layout
    side = round(half / layout.dbu)
    core = db.Region(db.Box(-side, -side, side, side))
    marker = core.dup()

    # Cover each lead out to its end
    for name in ("TopMetal2", "TopMetal1", "Metal5"):
        leads = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(name))) - core
        for lead in leads.merged().each():
            marker.insert(lead.bbox())
    for outline in marker.merged().each():
        canvas.cell.shapes(layout.layer(INDUCTOR, 0)).insert(db.Polygon(list(outline.each_point_hull())))


def draw(passive, path):
    """Write the GDS of a generated passive from its geometry."""
    layout = passive.layout
    if layout.compressed:
        raise geometry.GeometryError(f"{passive.name}: crossover columns were squeezed and can't be drawn")
    canvas = Canvas(passive.name)
    draw_windings(canvas, layout)
    draw_extras(canvas, layout)
    under = passive.under
    if under is not None:
        draw_shield(canvas, layout.outer, strips=under.kind == "shield")
    mark_inductor(canvas, layout.outer / 2 + (lumped.SHIELD_RING_UM if under is not None else 0.0))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    canvas.layout.write(str(path), options)
    return path


def render(gds, png, width=700):
    """Picture of a drawn passive with the kit's layer colours."""
    import klayout.lay as lay

    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, width)
    return png
