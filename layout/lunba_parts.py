"""Lunba MIM block drawing steps"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from lunba_core import KIT, LAYERS, Canvas, db, snap  # noqa: E402,F401

# layers above Metal5, for the MIM's top plate
LAYERS.update({"TopVia1": (125, 0), "TopMetal1": (126, 0)})

# TopVia1 geometry in um (TV1.a, TV1.b, TV1.d)
TOP_VIA = 0.42
TOP_VIA_SPACE = 0.42
TOP_VIA_MARGIN = 0.42


def new_layout(name):
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name)
    return layout, cell, Canvas(layout, cell)


def device(layout, pcell, parameters):
    cell = layout.create_cell(pcell, "SG13_dev", parameters)
    if cell is None:
        sys.exit("%s: the kit has no PCell of that name" % pcell)
    return cell


def place(canvas, pcell, x, y, mirror=False):
    # mirror about the x axis, then move
    rotation = db.DTrans.M0 if mirror else db.DTrans.R0
    canvas.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))


def cut_array(canvas, name, x1, y1, x2, y2, size, space, margin):
    # fill a rectangle with square cuts of one size, centred, inside a margin
    x1, y1, x2, y2 = x1 + margin, y1 + margin, x2 - margin, y2 - margin
    columns = max(1, int((x2 - x1 - size) // (size + space) + 1e-9) + 1)
    rows = max(1, int((y2 - y1 - size) // (size + space) + 1e-9) + 1)
    left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            canvas.box(name, x, y, x + size, y + size)


def top_vias(canvas, x1, y1, x2, y2):
    # fill a TopMetal1 rectangle with TopVia1, inside its enclosure
    cut_array(canvas, "TopVia1", x1, y1, x2, y2, TOP_VIA, TOP_VIA_SPACE, TOP_VIA_MARGIN)


def lift(canvas, x1, y1, x2, y2, top="Metal5"):
    # join Metal1 to Metal5, or on to TopMetal1, through one rectangle
    canvas.stack("Metal1", "Metal5", x1, y1, x2, y2)
    if top == "TopMetal1":
        top_vias(canvas, x1, y1, x2, y2)
        canvas.box("TopMetal1", x1, y1, x2, y2)


def flatten(layout, cell):
    # Drop the PCells' texts and pins after flattening, because Magic would
    # read them (sub!, rppd r=...) as net names.
    cell.flatten(-1, True)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.shapes(index)
        if info.datatype == 2 or (info.layer, info.datatype) == (63, 0):
            shapes.clear()
        else:
            for text in [shape for shape in shapes.each() if shape.is_text()]:
                shapes.erase(text)
    layout.cleanup()


def write(layout, cell, path):
    # leave the time stamps out, so the same script draws the same bytes
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    box = cell.dbbox()
    print("%s: wrote %s, %.2f x %.2f um" % (cell.name, path, box.width(), box.height()))


def render(gds, png, size=(900, 500)):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, *size)
    print("wrote %s" % png)


def main(build, size=(900, 500)):
    if len(sys.argv) == 4 and sys.argv[1] == "--png":
        render(sys.argv[2], sys.argv[3], size)
    elif len(sys.argv) == 2:
        build(sys.argv[1])
    else:
        sys.exit("usage: %s OUT.gds | --png IN.gds OUT.png" % os.path.basename(sys.argv[0]))
