"""Lunba bias layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from lunba_core import LAYERS, Canvas, snap  # noqa: E402
from lunba_parts import cut_array, flatten, main, write  # noqa: E402

# layers above Metal5 and the resistor and well layers
TOP_LAYERS = dict(LAYERS, **{
    "NWell": (31, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
})
VIA_ORDER = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]

# cell outline and substrate ring in um
WIDTH = 275.7
HEIGHT = 214.0
RING_WIDTH = 1.0
RING_INSET = 0.03      # the ptap's pSD reaches the outline

# capacitor grid: Metal5 plates of 81.2 x 41.2 um (80 x 40 um MIM)
PLATE_MARGIN = 0.6
BIG_PLATE = (81.2, 41.2)
SMALL_PLATE = (41.2, 41.2)
COLUMN_X = (2.0, 89.2, 172.4)    # supply, supply, centre tap and cascode line
ROW_Y0 = 2.0
ROW_PITCH = 41.9                 # 0.7 um between plates of different nets
SUPPLY_ROWS = 5
DAMPED_ROWS = (0, 1, 2, 3)       # left column, each with its resistor in the gap
CASCODE_CAP_X = 212.4            # right half of the middle row of the third column
CASCODE_CAP_ROW = 2

# damping and centre-tap resistors, turned so that current runs along x
DAMP_RESISTOR_X = 86.2
CT_RESISTOR_X = 258.0
CT_ISLAND_X = (254.4, 256.4)     # Metal5 island under the TopMetal1 tab
CT_LINE_X = (259.5, 261.5)       # Metal4, to the ct pin at the bottom edge

# tail and replica resistors, current downwards from the port to vss
TAIL_BODY = (176.0, 206.5)       # lower left corner of the 45 x 1 um body
REPLICA_BODY = (222.5, 206.5)    # 0.5 x 1 um, beside the tail's right end
TAIL_PAD_TOP = 210.5             # Metal2 and Metal3 above the tail contact
VSS_PAD_BOTTOM = 202.5           # Metal2 to Metal4 below the vss contacts
VSS_STRAP_Y = (199.5, 205.9)     # Metal5 to the supply column's plate
TAIL_PIN_X = (194.0, 203.0)
NR_LINE_X = (222.4, 223.4)

# small devices, lower left corner of the active area
CLAMP_XY = (230.0, 185.0)
CG_OFF_XY = (236.0, 185.0)
CG_ON_XY = (242.0, 185.0)
PTAP_XY = (233.2, 184.1)
NTAP_XY = (244.2, 185.0)
CLAMP_RESISTOR_X = 226.5         # 0.5 x 19 um, upright above the clamp
FEED_RESISTOR_X = 250.0          # 0.5 x 3.5 um, upright
NB_LINE_X = (230.46, 230.86)
CG_LINE_X = (238.8, 240.0)
PD_DROP_X = (239.0, 239.3)       # Metal1 from the driver gates up to the pd bus
PD_BUS_Y = (210.4, 211.0)
NB_BUS_Y = (193.0, 193.4)
VDD_STRIP_Y = (182.0, 190.0)     # TopMetal1 from the supply sheet to the pMOS
SOURCE_BAR_Y = (184.1, 184.4)

# pull-down, turned by 180 degrees so that both ends face the top
PULL_ORIGIN = (273.5, 207.0)

# ports: name, layer and box
PINS = {
    "tail": ("Metal3", (TAIL_PIN_X[0], HEIGHT - 1.0, TAIL_PIN_X[1], HEIGHT)),
    "nr": ("Metal3", (NR_LINE_X[0], HEIGHT - 1.0, NR_LINE_X[1], HEIGHT)),
    "nb": ("Metal3", (NB_LINE_X[0], HEIGHT - 1.0, NB_LINE_X[1], HEIGHT)),
    "cg": ("Metal4", (CG_LINE_X[0], HEIGHT - 1.0, CG_LINE_X[1], HEIGHT)),
    "pd": ("Metal3", (WIDTH - 1.5, PD_BUS_Y[0] - 0.1, WIDTH, PD_BUS_Y[1] + 0.1)),
    "ct": ("Metal4", (CT_LINE_X[0], 0.0, CT_LINE_X[1], 1.0)),
    "vdd": ("TopMetal1", (0.0, 95.0, 2.0, 115.0)),
    "vss": ("Metal5", (120.0, 0.0, 140.0, 2.0)),
}
VSS_TIE_X = (120.0, 140.0)       # ring to the vss plates, bottom and top

# kit cells
CAP_BIG = ("cmim", {"w": "80u", "l": "40u"})
CAP_SMALL = ("cmim", {"w": "40u", "l": "40u"})
TAIL_RESISTOR = ("rppd", {"w": "45u", "l": "1u"})
REPLICA_RESISTOR = ("rppd", {"w": "0.5u", "l": "1u"})
CT_RESISTOR = ("rppd", {"w": "6u", "l": "1u"})
DAMP_RESISTOR = ("rppd", {"w": "2.12u", "l": "1u"})
CLAMP_RESISTOR = ("rppd", {"w": "0.5u", "l": "19u"})
FEED_RESISTOR = ("rppd", {"w": "0.5u", "l": "3.5u"})
PULL_RESISTOR = ("rhigh", {"w": "0.5u", "l": "200u", "b": "15"})
CLAMP = ("nmos", {"w": "10u", "l": "0.13u", "ng": "2"})
CG_OFF = ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"})
CG_ON = ("pmos", {"w": "4u", "l": "0.13u", "ng": "1"})


class Drawing(Canvas):
    """Canvas with the top metal and the wells."""

    def layer(self, name, datatype=None):
        number, default = TOP_LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def stack(self, bottom, top, x1, y1, x2, y2):
        # join metal layers bottom..top through one rectangle
        for name in VIA_ORDER[VIA_ORDER.index(bottom):VIA_ORDER.index(top) + 1]:
            if name == "TopVia1":
                cut_array(self, name, x1, y1, x2, y2, 0.42, 0.42, 0.1)
            elif name.startswith("Via"):
                self.vias(name, x1, y1, x2, y2)
            else:
                self.box(name, x1, y1, x2, y2)

    def place(self, pcell, x, y, rotation=db.DTrans.R0):
        trans = db.DTrans(db.DVector(x, y)) * rotation
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        return trans

    def pin(self, name, text, x1, y1, x2, y2):
        # label a port on the metal's pin and text layers
        self.box(name, x1, y1, x2, y2)
        number, _ = TOP_LAYERS[name]
        centre = db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.cell.shapes(self.layout.layer(number, 2)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        self.cell.shapes(self.layout.layer(number, 2)).insert(db.DText(text, centre))
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, centre))


def contacts(layout, pcell, trans):
    """Metal1 contact strips of a resistor PCell in the parent's um."""
    index = layout.layer(8, 0)
    boxes = [trans * shape.dbbox() for shape in pcell.shapes(index).each() if not shape.is_text()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def plate_origin(column_x, row):
    return column_x, ROW_Y0 + row * ROW_PITCH


def draw_capacitors(canvas, big, small):
    """Place every MIM and join the vss plates on Metal5."""
    left, middle, right = COLUMN_X
    plate_w, plate_h = BIG_PLATE

    # supply array: damped units low in the left column, the rest direct
    for row in range(SUPPLY_ROWS):
        for column in (left, middle):
            x, y = plate_origin(column, row)
            canvas.place(big, x + PLATE_MARGIN, y + PLATE_MARGIN)

    # join the middle column's plates into one vss spine
    top = ROW_Y0 + (SUPPLY_ROWS - 1) * ROW_PITCH + plate_h
    canvas.box("Metal5", middle, ROW_Y0, middle + plate_w, top)

    # bridge the top left direct unit's plate to the spine
    _, y = plate_origin(left, SUPPLY_ROWS - 1)
    canvas.box("Metal5", left + plate_w, y, middle, y + plate_h)

    # centre-tap pair and the cascode line's unit in the third column
    for row in (0, 1):
        x, y = plate_origin(right, row)
        canvas.place(big, x + PLATE_MARGIN, y + PLATE_MARGIN)
    x, y = plate_origin(CASCODE_CAP_X, CASCODE_CAP_ROW)
    canvas.place(small, x + PLATE_MARGIN, y + PLATE_MARGIN)

    # join the third column's plates and tie them to the spine
    _, y_low = plate_origin(right, 0)
    _, y_cap = plate_origin(right, CASCODE_CAP_ROW)
    canvas.box("Metal5", right, y_low, right + plate_w, y_low + ROW_PITCH + plate_h)
    canvas.box("Metal5", CASCODE_CAP_X, y_low + ROW_PITCH, right + plate_w, y_cap + SMALL_PLATE[1])
    canvas.box("Metal5", middle + plate_w, y_low, right, y_cap + SMALL_PLATE[1])

    # join every supply unit's top plate into the vdd sheet
    canvas.box("TopMetal1", 0.0, ROW_Y0, middle + plate_w - 0.4, top)


def strap_contact(canvas, strip, toward, reach, top_layer, via_from):
    """Via1 along a resistor contact and a Metal2 pad out to one side, stacked up from via_from."""
    canvas.box("Metal1", strip.left, strip.bottom, strip.right, strip.top)
    canvas.box("Metal2", strip.left, strip.bottom, strip.right, strip.top)
    if strip.width() > strip.height():
        canvas.vias("Via1", strip.left, strip.bottom, strip.right, strip.top, margin=0.06, margin_y=0.055)
    else:
        canvas.vias("Via1", strip.left, strip.bottom, strip.right, strip.top, margin=0.055, margin_y=0.06)
    x1, y1, x2, y2 = strip.left, strip.bottom, strip.right, strip.top
    if toward == "left":
        pad = (reach, y1, x2, y2)
        land = (reach, y1, via_from, y2)
    elif toward == "right":
        pad = (x1, y1, reach, y2)
        land = (via_from, y1, reach, y2)
    elif toward == "up":
        pad = (x1, y1, x2, reach)
        land = (x1, via_from, x2, reach)
    else:
        pad = (x1, reach, x2, y2)
        land = (x1, reach, x2, via_from)
    canvas.box("Metal2", *pad)
    if top_layer != "Metal2":
        canvas.stack("Metal2", top_layer, *land)
    return land


def draw_damping(canvas, layout, resistor):
    """One resistor in the gap beside each damped unit, plate to the vss spine."""
    left, middle, _ = COLUMN_X
    for row in DAMPED_ROWS:
        _, y = plate_origin(left, row)
        centre = y + BIG_PLATE[1] / 2
        width = float(DAMP_RESISTOR[1]["w"].rstrip("u"))
        trans = canvas.place(resistor, DAMP_RESISTOR_X + 0.5, centre - width / 2, db.DTrans.R90)
        plate_side, spine_side = contacts(layout, resistor, trans)
        land = strap_contact(canvas, plate_side, "left", left + BIG_PLATE[0] + 0.2, "Metal5", 84.9)
        canvas.box("Metal5", left + BIG_PLATE[0] - 0.2, land[1], land[2], land[3])
        land = strap_contact(canvas, spine_side, "right", middle - 0.2, "Metal5", 87.5)
        canvas.box("Metal5", land[0], land[1], middle + 0.2, land[3])


def draw_centre_tap(canvas, layout, resistor):
    """One resistor beside each centre-tap unit, top plate to the ct line."""
    right = COLUMN_X[2]
    width = float(CT_RESISTOR[1]["w"].rstrip("u"))
    for row in (0, 1):
        _, y = plate_origin(right, row)
        centre = y + BIG_PLATE[1] / 2
        trans = canvas.place(resistor, CT_RESISTOR_X + 0.5, centre - width / 2, db.DTrans.R90)
        plate_side, line_side = contacts(layout, resistor, trans)

        # lift the plate side to a TopMetal1 tab over the top plate
        land = strap_contact(canvas, plate_side, "left", CT_ISLAND_X[0], "Metal5", CT_ISLAND_X[1])
        cut_array(canvas, "TopVia1", land[0], land[1], land[2], land[3], 0.42, 0.42, 0.1)
        canvas.box("TopMetal1", right + BIG_PLATE[0] - 1.6, land[1] - 0.4, land[2] + 0.42, land[3] + 0.4)

        # take the line side to the ct line on Metal4
        strap_contact(canvas, line_side, "right", CT_LINE_X[1], "Metal4", CT_LINE_X[0])

    canvas.box("Metal4", CT_LINE_X[0], 0.0, CT_LINE_X[1], 179.4)


def draw_tail(canvas, layout, tail, replica):
    """Tail resistor and its replica side by side, each fed from the top."""
    tail_trans = canvas.place(tail, *TAIL_BODY)
    replica_trans = canvas.place(replica, *REPLICA_BODY)
    tail_vss, tail_top = sorted(contacts(layout, tail, tail_trans), key=lambda box: box.bottom)
    replica_vss, replica_top = sorted(contacts(layout, replica, replica_trans), key=lambda box: box.bottom)
    right = NR_LINE_X[0] + 0.9

    # tail side: Metal2 and Metal3 plates, then the pin strip
    strap_contact(canvas, tail_top, "up", TAIL_PAD_TOP, "Metal3", tail_top.top + 0.2)
    canvas.box("Metal3", tail_top.left, tail_top.bottom, tail_top.right, TAIL_PAD_TOP)
    canvas.box("Metal3", TAIL_PIN_X[0], tail_top.bottom, TAIL_PIN_X[1], HEIGHT)

    # replica side: up to nr on Metal3
    canvas.box("Metal1", *_edges(replica_top))
    canvas.vias("Via1", *_edges(replica_top), margin=0.135, margin_y=0.055)
    canvas.box("Metal2", NR_LINE_X[0], replica_top.bottom, NR_LINE_X[1], replica_top.top + 0.7)
    canvas.vias("Via2", NR_LINE_X[0], replica_top.top + 0.1, NR_LINE_X[1], replica_top.top + 0.7)
    canvas.box("Metal3", NR_LINE_X[0], replica_top.top + 0.1, NR_LINE_X[1], HEIGHT)

    # vss side: both bottom contacts on one pad, stacked to Metal5
    for strip in (tail_vss, replica_vss):
        canvas.box("Metal1", *_edges(strip))
        margin = 0.06 if strip.width() > 1.0 else 0.135
        canvas.vias("Via1", *_edges(strip), margin=margin, margin_y=0.055)
    canvas.box("Metal2", TAIL_BODY[0], VSS_PAD_BOTTOM, right - 0.1, tail_vss.top)
    canvas.stack("Metal2", "Metal5", TAIL_BODY[0], VSS_PAD_BOTTOM, right - 0.1, VSS_STRAP_Y[1])

    # strap the pad to the vss spine's top plate
    spine_right = COLUMN_X[1] + BIG_PLATE[0]
    canvas.box("Metal5", spine_right - 0.4, VSS_STRAP_Y[0], right - 0.1, VSS_STRAP_Y[1])


def _edges(box):
    return box.left, box.bottom, box.right, box.top


def gate_head(canvas, x, y, top, fingers):
    """Poly bar over the gates' upper ends with one contact, in the device's own frame."""
    gates = [0.34 + 0.51 * k for k in range(fingers)]
    centre = (gates[0] + gates[-1] + 0.13) / 2
    left = min(gates[0], centre - 0.2)
    right = max(gates[-1] + 0.13, centre + 0.2)
    canvas.box("GatPoly", x + left, y + top + 0.18, x + right, y + top + 0.58)
    canvas.box("Cont", x + centre - 0.08, y + top + 0.30, x + centre + 0.08, y + top + 0.46)
    canvas.box("Metal1", x + centre - 0.13, y + top + 0.25, x + centre + 0.13, y + top + 0.51)
    return x + centre


def lift_strip(canvas, x, y, height):
    """Widen a source or drain strip for a Via1 column and double it on Metal2."""
    canvas.box("Metal1", x - 0.105, y, x + 0.105, y + height)
    canvas.box("Metal2", x - 0.105, y, x + 0.105, y + height)
    canvas.vias("Via1", x - 0.105, y, x + 0.105, y + height, margin=0.01, margin_y=0.06)


def draw_switches(canvas, layout, cells):
    """Clamp, cascode-line driver, gate feed and their taps."""
    clamp_x, clamp_y = CLAMP_XY
    off_x, off_y = CG_OFF_XY
    on_x, on_y = CG_ON_XY

    canvas.place(cells["clamp"], clamp_x, clamp_y)
    canvas.place(cells["cg_off"], off_x, off_y)
    canvas.place(cells["cg_on"], on_x, on_y)
    canvas.place(cells["ptap"], *PTAP_XY)
    canvas.place(cells["ntap"], *NTAP_XY)

    # gate heads
    clamp_gate = gate_head(canvas, clamp_x, clamp_y, 5.0, 2)
    off_gate = gate_head(canvas, off_x, off_y, 2.0, 1)
    on_gate = gate_head(canvas, on_x, on_y, 4.0, 1)

    # sources of the nMOS to the ptap on Metal1, and the ptap up to the ring
    bar_low, bar_high = SOURCE_BAR_Y
    for x, y in ((clamp_x + 0.07, clamp_y), (clamp_x + 1.09, clamp_y), (off_x + 0.07, off_y)):
        canvas.box("Metal1", x, bar_low, x + 0.16, y + 0.5)
    canvas.box("Metal1", clamp_x + 0.07, bar_low, off_x + 0.23, bar_high)
    canvas.box("Metal1", PTAP_XY[0] + 0.2, PTAP_XY[1] + 2.5, PTAP_XY[0] + 0.7, HEIGHT - RING_INSET - 0.5)

    # pMOS source to the ntap, and the ntap up to the vdd strip
    canvas.box("Metal1", on_x + 0.58, bar_low, on_x + 0.74, on_y + 0.5)
    canvas.box("Metal1", on_x + 0.58, bar_low, NTAP_XY[0] + 0.92, bar_high)
    canvas.box("Metal1", NTAP_XY[0] + 0.08, bar_low, NTAP_XY[0] + 0.92, NTAP_XY[1] + 0.5)
    tap = (NTAP_XY[0] + 0.08, NTAP_XY[1] + 0.18, NTAP_XY[0] + 0.92, NTAP_XY[1] + 2.82)
    canvas.stack("Metal1", "TopMetal1", *tap)
    canvas.box("NWell", on_x - 0.4, on_y - 0.4, NTAP_XY[0] + 1.3, on_y + 4.4)
    canvas.box("TopMetal1", COLUMN_X[1] + BIG_PLATE[0] - 1.4, VDD_STRIP_Y[0], NTAP_XY[0] + 1.8, VDD_STRIP_Y[1])

    # drains on the cascode line
    lift_strip(canvas, off_x + 0.66, off_y, 2.0)
    lift_strip(canvas, on_x + 0.15, on_y, 4.0)
    canvas.box("Metal2", off_x + 0.555, on_y + 0.3, on_x + 0.255, on_y + 0.7)
    canvas.stack("Metal2", "Metal4", CG_LINE_X[0], on_y + 0.3, CG_LINE_X[1], on_y + 0.7)

    # both driver gates on pd, up to the pd bus
    head = off_y + 2.0 + 0.25
    canvas.box("Metal1", off_gate - 0.13, head, off_gate + 0.13, on_y + 4.51)
    canvas.box("Metal1", off_gate - 0.13, on_y + 4.25, on_gate + 0.13, on_y + 4.51)
    canvas.box("Metal1", PD_DROP_X[0], on_y + 4.25, PD_DROP_X[1], PD_BUS_Y[1])
    canvas.vias("Via1", PD_DROP_X[0], PD_BUS_Y[0], PD_DROP_X[1], PD_BUS_Y[1], margin=0.055)

    # clamp drain up to nb
    lift_strip(canvas, clamp_x + 0.66, clamp_y, 5.0)
    canvas.vias("Via2", clamp_x + 0.555, clamp_y, clamp_x + 0.765, clamp_y + 5.0, margin=0.01, margin_y=0.06)
    canvas.box("Metal3", NB_LINE_X[0], clamp_y, NB_LINE_X[1], HEIGHT)

    # gate resistor upright above the clamp, pd at the top end
    resistor = cells["clamp_resistor"]
    trans = canvas.place(resistor, CLAMP_RESISTOR_X, clamp_y + 6.5)
    gate_side, pd_side = sorted(contacts(layout, resistor, trans), key=lambda box: box.bottom)
    canvas.box("Metal1", gate_side.left, clamp_y + 5.25, gate_side.right, gate_side.top)
    canvas.box("Metal1", gate_side.left, clamp_y + 5.25, clamp_gate + 0.13, clamp_y + 5.51)
    canvas.box("Metal2", pd_side.left - 0.05, PD_BUS_Y[0], pd_side.right + 0.05, PD_BUS_Y[1])
    canvas.vias("Via1", *_edges(pd_side), margin=0.135, margin_y=0.055)

    # feed resistor upright: nb at the top, ct at the bottom
    resistor = cells["feed_resistor"]
    trans = canvas.place(resistor, FEED_RESISTOR_X, 180.0)
    ct_side, nb_side = sorted(contacts(layout, resistor, trans), key=lambda box: box.bottom)
    canvas.vias("Via1", *_edges(nb_side), margin=0.135, margin_y=0.055)
    canvas.box("Metal2", FEED_RESISTOR_X, nb_side.bottom, FEED_RESISTOR_X + 0.5, NB_BUS_Y[1])
    canvas.box("Metal2", NB_LINE_X[0], NB_BUS_Y[0], FEED_RESISTOR_X + 0.5, NB_BUS_Y[1])
    canvas.vias("Via2", NB_LINE_X[0], NB_BUS_Y[0], NB_LINE_X[1], NB_BUS_Y[1], margin=0.105)
    canvas.vias("Via1", *_edges(ct_side), margin=0.135, margin_y=0.055)
    canvas.box("Metal2", FEED_RESISTOR_X, 178.4, FEED_RESISTOR_X + 0.5, ct_side.top)
    canvas.stack("Metal2", "Metal4", FEED_RESISTOR_X, 178.4, FEED_RESISTOR_X + 0.5, 179.4)
    canvas.box("Metal4", FEED_RESISTOR_X, 178.4, CT_LINE_X[1], 179.4)


def draw_cascode_tab(canvas):
    """Take the cascode unit's top plate up to the cg line."""
    _, y = plate_origin(CASCODE_CAP_X, CASCODE_CAP_ROW)
    plate_top = y + SMALL_PLATE[1]
    island = (236.5, plate_top + 0.8, 241.5, plate_top + 3.1)
    canvas.box("TopMetal1", island[0] - 0.5, plate_top - 1.8, island[2] + 0.5, island[3] + 0.5)
    cut_array(canvas, "TopVia1", *island, 0.42, 0.42, 0.1)
    canvas.stack("Metal4", "Metal5", *island)
    canvas.box("Metal4", CG_LINE_X[0], island[1], CG_LINE_X[1], HEIGHT)


def draw_pull(canvas, layout, resistor):
    """Pull-down beside the third column, pd to the bus and vss to the top ring."""
    trans = canvas.place(resistor, *PULL_ORIGIN, db.DTrans.R180)
    vss_side, pd_side = contacts(layout, resistor, trans)
    canvas.box("Metal1", vss_side.left, vss_side.bottom, vss_side.right, HEIGHT - RING_INSET - 0.5)
    canvas.box("Metal1", pd_side.left, pd_side.bottom, pd_side.right, pd_side.bottom + 0.45)
    canvas.vias("Via1", pd_side.left, pd_side.bottom, pd_side.right, pd_side.bottom + 0.45, margin=0.1)
    canvas.box("Metal2", pd_side.left, pd_side.bottom, pd_side.right, PD_BUS_Y[1])
    canvas.box("Metal2", CLAMP_RESISTOR_X - 0.05, PD_BUS_Y[0], WIDTH, PD_BUS_Y[1])
    canvas.vias("Via2", WIDTH - 1.5, PD_BUS_Y[0], WIDTH, PD_BUS_Y[1], margin=0.105)


def draw_ring(canvas, layout):
    x1, y1 = RING_INSET, RING_INSET
    x2, y2 = WIDTH - RING_INSET, HEIGHT - RING_INSET
    side = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "%gu" % round(y2 - y1, 3)})
    edge = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % round(x2 - x1 - 2.0, 3), "l": "1u"})
    canvas.place(side, x1, y1)
    canvas.place(side, x2 - 1.0, y1)
    canvas.place(edge, x1 + 1.0, y1)
    canvas.place(edge, x1 + 1.0, y2 - 1.0)

    # fill the corners, where the pieces' Metal1 stops short
    for y in (y1, y2 - 1.0):
        canvas.box("Metal1", x1 + 0.08, y + 0.11, x1 + 1.3, y + 0.89)
        canvas.box("Metal1", x2 - 1.3, y + 0.11, x2 - 0.08, y + 0.89)

    # tie the ring to the vss plates at the bottom and top edges
    spine_top = ROW_Y0 + (SUPPLY_ROWS - 1) * ROW_PITCH + BIG_PLATE[1]
    for low, high, plate in ((y1 + 0.11, y1 + 0.89, (ROW_Y0, y1 + 0.11)),
                             (y2 - 0.89, y2 - 0.11, (y2 - 0.89, spine_top))):
        canvas.box("Metal1", VSS_TIE_X[0], low, VSS_TIE_X[1], high)
        canvas.stack("Metal1", "Metal5", VSS_TIE_X[0], low, VSS_TIE_X[1], high)
        canvas.box("Metal5", VSS_TIE_X[0], min(plate), VSS_TIE_X[1], max(plate))


def build(path):
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    top_cell = layout.create_cell("lunba_bias")
    canvas = Drawing(layout, top_cell)

    print("lunba_bias: drawing devices")
    kit = {name: layout.create_cell(pcell, "SG13_dev", parameters) for name, (pcell, parameters) in {
        "big": CAP_BIG, "small": CAP_SMALL, "tail": TAIL_RESISTOR, "replica": REPLICA_RESISTOR,
        "ct": CT_RESISTOR, "damp": DAMP_RESISTOR, "clamp_resistor": CLAMP_RESISTOR,
        "feed_resistor": FEED_RESISTOR, "pull": PULL_RESISTOR, "clamp": CLAMP, "cg_off": CG_OFF,
        "cg_on": CG_ON, "ptap": ("ptap1", {"w": "1u", "l": "3u"}), "ntap": ("ntap1", {"w": "1u", "l": "3u"}),
    }.items()}

    draw_capacitors(canvas, kit["big"], kit["small"])
    print("lunba_bias: routing")
    draw_damping(canvas, layout, kit["damp"])
    draw_centre_tap(canvas, layout, kit["ct"])
    draw_tail(canvas, layout, kit["tail"], kit["replica"])
    draw_switches(canvas, layout, kit)
    draw_cascode_tab(canvas)
    draw_pull(canvas, layout, kit["pull"])
    draw_ring(canvas, layout)

    flatten(layout, top_cell)

    print("lunba_bias: labelling ports")
    for name, (layer, box) in PINS.items():
        canvas.pin(layer, name, *box)

    write(layout, top_cell, path)



if __name__ == "__main__":
    main(build, (900, 700))
