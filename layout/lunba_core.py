"""Lunba core layout"""

import json
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = KIT
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

# GDS layers of SG13G2
LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}

# array geometry in um
PITCH_X = 6.90          # rfnmos cells overlap by one guard ring
CELL_HALF_WIDTH = 3.64
ROW_Y = 8.4             # bottom of the upper row
CASCODE_X = -5.25
CASCODE_Y = 14.8
CASCODE_BARS_X = (0.045, 10.455)  # Metal3 bars, from the cascode's corner
CASCODE_SOURCE_BAR = (0.1, 2.3)
CASCODE_DRAIN_BAR = (2.7, 4.9)
CASCODE_EXIT = (6.0, 9.0)         # drains out to outp at the top edge
RING = (-49.0, -22.6, 49.0, 22.6)
TRUNK_LEFT = -49.0
TRUNK_RIGHT = 37.1
VDD_X = (45.5, 46.7)
CASCODE_LINE_X = (47.8, 49.0)     # Metal4 cg bar, out to the right edge
NR_TRUNK = (-0.36, 0.36)  # Metal3 on the axis, under the nb trunk

# upper trunks on Metal4
# The lower half is their mirror, with p and n exchanged.
# Each gate trunk lies beside the other half's drain trunk, which swings in
# phase with it in differential mode, so their coupling adds little input
# capacitance. Two gate trunks side by side added about 30 fF between gp and gn.
# Each source trunk carries a whole half (4.66 mA at ff_cold) to its label, so
# it is 2.6 um wide against the 2 mA/um of Metal4. tests/test_layout.py holds
# every trunk to that rule.
TRUNKS = {
    "gp": (12.5, 13.7), "dn": (10.2, 12.2),
    "dp": (7.9, 9.9), "gn": (6.4, 7.6),
    "sp": (3.5, 6.1), "sn": (0.6, 3.2),
}

# column of the upper row: gate, source and drain trunks
# The lower row is the mirror, so each column there holds the other half.
UPPER_ROW = [
    (-5, "gp", "sp", "dp"),
    (-4, "gn", "sn", "dn"),
    (-3, "gn", "sn", "dn"),
    (-2, "gp", "sp", "dp"),
    (-1, "gp", "sp", "dp"),
    (1, "gn", "sn", "dn"),
    (2, "gn", "sn", "dn"),
    (3, "gp", "sp", "dp"),
    (4, "gp", "sp", "dp"),
    (5, "gn", "sn", "dn"),
]
DUMMY_COLUMNS = (-6, 0, 6)

# replica row on the axis, between two dummies
REPLICA_COLUMN = 0
REPLICA_DUMMY_COLUMNS = (-1, 1)

# PCells and their parameters
INPUT_DEVICE = ("rfnmos", {"w": "25u", "l": "0.13u", "ng": "5"})
REPLICA_DEVICE = ("rfnmos", {"w": "5u", "l": "0.13u", "ng": "1"})
CASCODE_DEVICE = ("nmos", {"w": "100u", "l": "0.13u", "ng": "20"})

# Metal5 risers and jumpers that join the upper and lower trunks
# Each n-side one is the p-side one turned by 180 degrees. The drain jumper
# carries a whole half up to the cascode, so it is as wide as a source trunk.
JUMPERS = {"gp": (-6.7, -5.5), "sp": (-5.2, -3.2), "dp": (-2.9, -0.3)}

# strips of the rfnmos cells in cell coordinates
STRIPS_M1 = [1.40, 1.92, 2.44, 2.96, 3.48, 4.00]
SOURCE_BAR = (1.19, 2.49)
GATE_BAR = (3.29, 3.99)
DRAIN_BAR = (4.79, 6.09)
GATE_RING_BOTTOM = (0.71, 1.01)


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """Shapes of one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def vias(self, name, x1, y1, x2, y2, margin=0.06, margin_y=None):
        # fill the rectangle with a via array
        size, space = 0.19, 0.22
        margin_y = margin if margin_y is None else margin_y
        x1, y1, x2, y2 = x1 + margin, y1 + margin_y, x2 - margin, y2 - margin_y
        columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
        rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)

        # widen the spacing of arrays larger than 3 x 3 (Vn.b1)
        if columns > 3 and rows > 3:
            space = 0.29
            columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
            rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
        left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(name, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        # join metal layers bottom..top through one rectangle
        order = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
        for name in order[order.index(bottom):order.index(top) + 1]:
            if name.startswith("Via"):
                self.vias(name, x1, y1, x2, y2)
            else:
                self.box(name, x1, y1, x2, y2)

    def place(self, pcell, x, y):
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(x, y))))

    def pin(self, name, text, x1, y1, x2, y2):
        # label a port on the metal's pin and text layers
        self.box(name, x1, y1, x2, y2)
        centre = db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        number, _ = LAYERS[name]
        self.cell.shapes(self.layout.layer(number, 2)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        self.cell.shapes(self.layout.layer(number, 2)).insert(db.DText(text, centre))
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, centre))


def column_x(column):
    return column * PITCH_X - CELL_HALF_WIDTH


def draw_input_device(half, device, column, gate, source, drain):
    x, y = column_x(column), ROW_Y
    half.place(device, x, y)

    # strap the sources and drains with Metal3 bars
    for index, strip in enumerate(STRIPS_M1):
        bar = SOURCE_BAR if index % 2 == 0 else DRAIN_BAR
        half.vias("Via2", x + bar[0], y + strip - 0.1, x + bar[1], y + strip + 0.1, margin_y=0.005)
    source_top = y + STRIPS_M1[4] + 0.15
    drain_top = y + STRIPS_M1[5] + 0.15
    for bar, trunk, top in ((SOURCE_BAR, source, source_top), (DRAIN_BAR, drain, drain_top)):
        low, high = TRUNKS[trunk]
        half.box("Metal3", x + bar[0], min(low, top), x + bar[1], max(high, top))
        half.vias("Via3", x + bar[0], low, x + bar[1], high)

    # lift the gate ring to a Metal3 bar over the middle of the cell
    ring_low, ring_high = y + GATE_RING_BOTTOM[0], y + GATE_RING_BOTTOM[1]
    half.box("Metal2", x + GATE_BAR[0], ring_low, x + GATE_BAR[1], ring_high)
    half.vias("Via1", x + GATE_BAR[0], ring_low, x + GATE_BAR[1], ring_high, margin=0.055)
    half.vias("Via2", x + GATE_BAR[0], ring_low, x + GATE_BAR[1], ring_high, margin=0.055)
    low, high = TRUNKS[gate]
    half.box("Metal3", x + GATE_BAR[0], min(low, ring_low), x + GATE_BAR[1], max(high, ring_high))
    half.vias("Via3", x + GATE_BAR[0], low, x + GATE_BAR[1], high)


def short_dummy(canvas, x, y, height):
    # tie gate, strips and guard ring together with one Metal2 plate
    canvas.box("Metal2", x + 0.19, y + 0.03, x + 7.09, y + height - 0.19)
    canvas.vias("Via1", x + 1.2, y + GATE_RING_BOTTOM[0], x + 6.1, y + GATE_RING_BOTTOM[1], margin_y=0.055)
    canvas.vias("Via1", x + 1.2, y + 0.03, x + 6.1, y + 0.35, margin_y=0.065)


def draw_cascode(half, cascode):
    x0, y0 = CASCODE_X, CASCODE_Y
    half.place(cascode, x0, y0)
    strips = [0.15 + 0.51 * k for k in range(21)]

    # widen every strip for a Via1 column and double it on Metal2
    for centre in strips:
        half.box("Metal1", x0 + centre - 0.105, y0, x0 + centre + 0.105, y0 + 5.0)
        half.box("Metal2", x0 + centre - 0.105, y0, x0 + centre + 0.105, y0 + 5.0)
        half.vias("Via1", x0 + centre - 0.105, y0, x0 + centre + 0.105, y0 + 5.0, margin=0.01, margin_y=0.06)

    # gather sources low and drains high on Metal3
    for low, high in (CASCODE_SOURCE_BAR, CASCODE_DRAIN_BAR):
        half.box("Metal3", x0 + CASCODE_BARS_X[0], y0 + low, x0 + CASCODE_BARS_X[1], y0 + high)
    for k, centre in enumerate(strips):
        low, high = CASCODE_SOURCE_BAR if k % 2 == 0 else CASCODE_DRAIN_BAR
        half.vias("Via2", x0 + centre - 0.105, y0 + low, x0 + centre + 0.105, y0 + high, margin=0.01, margin_y=0.06)

    # join the gates with a poly bar above the active area
    half.box("GatPoly", x0 + 0.34, y0 + 5.18, x0 + 10.16, y0 + 5.58)
    size, space = 0.16, 0.18
    count = int((10.16 - 0.34 - 0.14 - size) // (size + space)) + 1
    left = snap(x0 + (0.34 + 10.16 - count * size - (count - 1) * space) / 2)
    for i in range(count):
        half.box("Cont", left + i * (size + space), y0 + 5.30, left + i * (size + space) + size, y0 + 5.46)
    half.box("Metal1", x0 + 0.34, y0 + 5.25, x0 + 11.7, y0 + 5.51)

    # take the gates to the cascode line on Metal4
    # The strap passes under the vdd bar on its way to the cg bar.
    half.stack("Metal1", "Metal4", x0 + 10.9, y0 + 4.96, x0 + 11.7, y0 + 5.76)
    half.box("Metal4", x0 + 10.9, y0 + 4.96, CASCODE_LINE_X[1], y0 + 5.76)

    # bring the drains out at the top edge
    half.box("Metal3", x0 + CASCODE_EXIT[0], y0 + CASCODE_DRAIN_BAR[0], x0 + CASCODE_EXIT[1], RING[3] + 0.2)


def draw_half(layout, half_cell, device, cascode):
    half = Canvas(layout, half_cell)

    # place the upper row: input devices and dummies
    for column, gate, source, drain in UPPER_ROW:
        draw_input_device(half, device, column, gate, source, drain)
    for column in DUMMY_COLUMNS:
        half.place(device, column_x(column), ROW_Y)
        short_dummy(half, column_x(column), ROW_Y, 5.40)

    # run the trunks along the row
    for low, high in TRUNKS.values():
        half.box("Metal4", TRUNK_LEFT, low, TRUNK_RIGHT, high)

    # tie the row's guard rings to the outer ring
    middle = ROW_Y + 2.2
    half.box("Metal1", RING[0] + 0.5, middle, column_x(-6) + 0.3, middle + 1.0)
    half.box("Metal1", column_x(6) + 6.98, middle, RING[2] - 0.5, middle + 1.0)

    draw_cascode(half, cascode)


def draw_replica_row(top, replica):
    y = -1.66
    for column in sorted((REPLICA_COLUMN,) + REPLICA_DUMMY_COLUMNS):
        top.place(replica, column_x(column), y)
    for column in REPLICA_DUMMY_COLUMNS:
        short_dummy(top, column_x(column), y, 3.32)

    # tie gate and drain of the replica
    x = column_x(REPLICA_COLUMN)
    top.box("Metal2", x + 0.71, y + 1.82, x + 1.30, y + 2.02)
    top.vias("Via1", x + 0.71, y + 1.82, x + 1.01, y + 2.02, margin=0.05, margin_y=0.005)

    # take nb up to its Metal4 trunk on the axis
    top.box("Metal3", x + 2.9, y + 1.36, x + 4.3, y + 2.02)
    top.vias("Via2", x + 2.9, y + 1.82, x + 4.3, y + 2.02, margin_y=0.005)
    top.vias("Via3", x + 2.9, -0.3, x + 4.3, y + 1.73, margin=0.06)
    top.box("Metal4", TRUNK_LEFT, -0.3, x + 4.3, 0.3)

    # run the source out to nr on Metal3 along the axis
    # The source leaves vss because the front end lifts it with the input
    # devices' sources, through its own resistor to vss.
    top.vias("Via2", x + 1.19, y + 1.30, x + 2.65, y + 1.50, margin_y=0.005)
    top.box("Metal3", TRUNK_LEFT, NR_TRUNK[0], x + 2.65, NR_TRUNK[1])

    # tie the replica row's guard rings to the outer ring
    top.box("Metal1", RING[0] + 0.5, -0.5, column_x(-1) + 0.3, 0.5)
    top.box("Metal1", column_x(1) + 6.98, -0.5, RING[2] - 0.5, 0.5)


def draw_jumpers(top):
    for net, (x1, x2) in JUMPERS.items():
        upper = TRUNKS[net]
        lower = (-TRUNKS[net[0] + "n"][1], -TRUNKS[net[0] + "n"][0])
        shapes = [("Via4", x1, upper[0], x2, upper[1]), ("Via4", x1, lower[0], x2, lower[1])]

        # feed the cascode's sources from the drain jumper
        if net == "dp":
            strap = (CASCODE_Y + CASCODE_SOURCE_BAR[0], CASCODE_Y + CASCODE_SOURCE_BAR[1])
            shapes += [("Metal4", x1, strap[0], x2, strap[1]), ("Via3", x1, strap[0], x2, strap[1]),
                       ("Via4", x1, strap[0], x2, strap[1])]
            peak = strap[1]
        else:
            peak = upper[1]
        shapes.append(("Metal5", x1, lower[0], x2, peak))

        # draw the p-side jumper and the n-side one turned by 180 degrees
        for name, a, b, c, d in shapes:
            for xa, ya, xb, yb in ((a, b, c, d), (-c, -d, -a, -b)):
                if name.startswith("Via"):
                    top.vias(name, xa, ya, xb, yb)
                else:
                    top.box(name, xa, ya, xb, yb)


def draw_ring(top, layout):
    x1, y1, x2, y2 = RING
    side = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "%gu" % (y2 - y1)})
    edge = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % (x2 - x1 - 2.0), "l": "1u"})
    top.place(side, x1, y1)
    top.place(side, x2 - 1.0, y1)
    top.place(edge, x1 + 1.0, y1)
    top.place(edge, x1 + 1.0, y2 - 1.0)

    # fill the corners, where the pieces' Metal1 stops short
    for y in (y1, y2 - 1.0):
        top.box("Metal1", x1 + 0.08, y + 0.11, x1 + 1.3, y + 0.89)
        top.box("Metal1", x2 - 1.3, y + 0.11, x2 - 0.08, y + 0.89)


def mirrored(net):
    # exchange p and n, as the lower half does
    if net[-1] in "pn":
        return net[:-1] + {"p": "n", "n": "p"}[net[-1]]
    return net


def drawn_cells():
    """Every placed device with its nets, in the order drawn."""
    cells = []
    counts = {}

    def add(prefix, device, nets, rfmode, place, numbered=True):
        pcell, parameters = device
        counts[prefix] = counts.get(prefix, 0) + 1
        cells.append({
            "name": prefix + (str(counts[prefix]) if numbered else ""),
            "pcell": pcell,
            "model": "sg13_lv_nmos",
            "nets": list(nets),
            "w_um": float(parameters["w"].rstrip("u")),
            "l_um": float(parameters["l"].rstrip("u")),
            "ng": int(parameters["ng"]),
            "rfmode": rfmode,
            "place": place,
        })

    # list the input rows, the upper as drawn and the lower as its mirror
    # A shorted dummy carries nothing, and its fingers come out of the
    # extraction with no RF flag, so its rfmode is left open (None).
    for row, rename in (("upper", str), ("lower", mirrored)):
        for column, gate, source, drain in UPPER_ROW:
            nets = [rename(drain), rename(gate), rename(source), "vss"]
            add("XM1" + nets[1][-1], INPUT_DEVICE, nets, 1, "%s row, column %d" % (row, column))
        for column in DUMMY_COLUMNS:
            add("XD", INPUT_DEVICE, ["vss"] * 4, None, "%s row, column %d" % (row, column))
        nets = [rename("outp"), "cg", rename("dp"), "vss"]
        add("XM2" + nets[0][-1], CASCODE_DEVICE, nets, 0, "%s cascode" % row, numbered=False)

    # list the replica row
    add("XM3", REPLICA_DEVICE, ["nb", "nb", "nr", "vss"], 1, "replica row, column %d" % REPLICA_COLUMN,
        numbered=False)
    for column in REPLICA_DUMMY_COLUMNS:
        add("XD", REPLICA_DEVICE, ["vss"] * 4, None, "replica row, column %d" % column)
    return cells


def build(path):
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    top_cell = layout.create_cell("lunba_core")
    half_cell = layout.create_cell("lunba_core_half")
    top = Canvas(layout, top_cell)

    print("lunba_core: drawing devices")
    device = layout.create_cell(INPUT_DEVICE[0], "SG13_dev", INPUT_DEVICE[1])
    replica = layout.create_cell(REPLICA_DEVICE[0], "SG13_dev", REPLICA_DEVICE[1])
    cascode = layout.create_cell(CASCODE_DEVICE[0], "SG13_dev", CASCODE_DEVICE[1])
    draw_half(layout, half_cell, device, cascode)

    # mirror the half about the axis
    top_cell.insert(db.DCellInstArray(half_cell.cell_index(), db.DTrans(db.DTrans.R0, db.DVector(0, 0))))
    top_cell.insert(db.DCellInstArray(half_cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, 0))))

    print("lunba_core: routing")
    draw_replica_row(top, replica)
    draw_jumpers(top)

    # join both cascodes' gates on the cg bar
    top.box("Metal4", CASCODE_LINE_X[0], -(CASCODE_Y + 5.76), CASCODE_LINE_X[1], CASCODE_Y + 5.76)

    # run the vdd bar beside it
    # No device of the core sits on vdd. The bar only carries the port for the
    # level above, and must never join the cg straps that pass under it.
    top.box("Metal5", VDD_X[0], -(CASCODE_Y + 5.76), VDD_X[1], CASCODE_Y + 5.76)

    draw_ring(top, layout)

    # flatten, and drop the kit cells' own labels and pins
    # Magic reads the PCells' texts (S, D, G, TIE on 63/0, sub! and others) as
    # net names, which would give every instance's strips the same name.
    top_cell.flatten(-1, True)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top_cell.shapes(index)
        if info.datatype == 2 or (info.layer, info.datatype) == (63, 0):
            shapes.clear()
        else:
            for text in [shape for shape in shapes.each() if shape.is_text()]:
                shapes.erase(text)
    layout.cleanup()

    print("lunba_core: labelling ports")
    edge = TRUNK_LEFT
    for net, other in (("gp", "gn"), ("sp", "sn")):
        low, high = TRUNKS[net]
        top.pin("Metal4", net, edge, low, edge + 0.8, high)
        top.pin("Metal4", other, edge, -high, edge + 0.8, -low)
    top.pin("Metal4", "nb", edge, -0.3, edge + 0.8, 0.3)
    top.pin("Metal3", "nr", edge, NR_TRUNK[0], edge + 0.8, NR_TRUNK[1])
    drain_x = (CASCODE_X + CASCODE_EXIT[0], CASCODE_X + CASCODE_EXIT[1])
    top.pin("Metal3", "outp", drain_x[0], RING[3] - 0.3, drain_x[1], RING[3] + 0.2)
    top.pin("Metal3", "outn", drain_x[0], -RING[3] - 0.2, drain_x[1], -RING[3] + 0.3)
    top.pin("Metal4", "cg", CASCODE_LINE_X[1] - 0.8, -0.6, CASCODE_LINE_X[1], 0.6)
    top.pin("Metal5", "vdd", VDD_X[0], -0.6, VDD_X[1], 0.6)
    top.pin("Metal1", "vss", RING[0] + 0.08, -20.0, RING[0] + 0.92, -19.0)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    # Leave the time stamps out, so that the same script draws the same bytes
    # and a run's record of its input files still matches a redrawn core.
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    box = top_cell.dbbox()
    print("lunba_core: wrote %s, %.2f x %.2f um" % (path, box.width(), box.height()))

    # list the drawn cells beside the GDS for the merge of Magic's fingers
    cells_path = os.path.splitext(path)[0] + ".cells.json"
    with open(cells_path, "w") as handle:
        json.dump({"cell": "lunba_core", "devices": drawn_cells()}, handle, indent=1)
        handle.write("\n")
    print("lunba_core: wrote %s, %d drawn cells" % (cells_path, len(drawn_cells())))


def render(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 450)
    print("lunba_core: wrote %s" % png)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--png":
        render(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 2:
        build(sys.argv[1])
    else:
        sys.exit("usage: lunba_core.py OUT.gds | --png IN.gds OUT.png")
