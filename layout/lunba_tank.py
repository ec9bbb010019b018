"""Lunba tank layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from lunba_parts import device, flatten, lift, main, new_layout, place, top_vias, write  # noqa: E402

# PCells and their parameters
CT_SIDE = 19.2
TUNING_CAP = ("cmim", {"w": "%gu" % CT_SIDE, "l": "%gu" % CT_SIDE})
MID_CAP = ("cmim", {"w": "40u", "l": "40u"})
LOAD = ("rppd", {"w": "4u", "l": "4u"})
TIE = ("ptap1", {"w": "1u", "l": "10u"})

# placement in um, the axis at y = 0
# The two halves of Ct sit side by side on the left, XCta with its top plate
# on outp and XCtb with its top plate on outn. The load pair and the
# substrate tie follow, then Cmid. Every device is centred on the axis.
ENCLOSURE = 0.6           # Metal5 around a MIM (MIM.c)
CTA_X = 0.6               # left edges of the MIMs
CTB_X = CTA_X + CT_SIDE + 3.2
CT_PLATE = 0.475          # top plate inside the MIM
MID_X = 54.9
MID_SIDE = 40.0
MID_PLATE = 0.47
LOAD_X = 46.1             # left edge of both bodies
LOAD_GAP = 1.0            # axis to each body
TIE_X = 51.8
TIE_LENGTH = 10.0
EDGE = 20.6               # top edge, at Cmid's Metal5
BUS = 3.0                 # height of the output buses
NECK = 8.0                # width of the leads from Ct's plates to the buses

# rppd contact strips in the PCell's coordinates, below and above the body
STRIP_X = (0.02, 3.98)
LOWER_STRIP = (-0.43, -0.13)
UPPER_STRIP = (4.13, 4.43)
PAD = 1.9                 # Metal1 landing beyond the outer strips


def draw_devices(canvas, layout):
    tuning = device(layout, *TUNING_CAP)
    mid = device(layout, *MID_CAP)
    load = device(layout, *LOAD)
    tie = device(layout, *TIE)

    # place the capacitors on the axis
    for x in (CTA_X, CTB_X):
        place(canvas, tuning, x, -CT_SIDE / 2)
    place(canvas, mid, MID_X, -MID_SIDE / 2)

    # place the load pair as mirror images, XRloadp above the axis
    place(canvas, load, LOAD_X, LOAD_GAP)
    place(canvas, load, LOAD_X, -LOAD_GAP, mirror=True)

    # place the substrate tie beside the pair
    place(canvas, tie, TIE_X, -TIE_LENGTH / 2)


def draw_output(canvas, sign, top_plate_x, bottom_plate_x):
    """One output's bus, riser and leads, above the axis for sign 1."""
    x1, x2 = LOAD_X + STRIP_X[0], LOAD_X + STRIP_X[1]
    outer = LOAD_GAP + UPPER_STRIP[0]

    def box(name, xa, ya, xb, yb):
        canvas.box(name, xa, min(sign * ya, sign * yb), xb, max(sign * ya, sign * yb))

    def stacked(xa, ya, xb, yb):
        # Metal5 and TopMetal1 joined along their whole length
        box("Metal5", xa, ya, xb, yb)
        box("TopMetal1", xa, ya, xb, yb)
        low, high = min(sign * ya, sign * yb), max(sign * ya, sign * yb)
        top_vias(canvas, xa, low, xb, high)

    # land on the load resistor's outer strip
    box("Metal1", x1, outer, x2, outer + PAD)
    low, high = sorted((sign * outer, sign * (outer + PAD)))
    lift(canvas, x1, low, x2, high)

    # rise to the bus along the outer edge
    stacked(x1, outer, x2, EDGE - BUS)
    left = min(top_plate_x, bottom_plate_x) + CT_SIDE / 2 - NECK / 2
    stacked(left, EDGE - BUS, x2, EDGE)

    # lead from one half's top plate and the other's bottom plate
    plate_edge = CT_SIDE / 2 - CT_PLATE
    centre = top_plate_x + CT_SIDE / 2
    box("TopMetal1", centre - NECK / 2, plate_edge - 0.5, centre + NECK / 2, EDGE - BUS)
    centre = bottom_plate_x + CT_SIDE / 2
    box("Metal5", centre - NECK / 2, CT_SIDE / 2 + ENCLOSURE - 0.5, centre + NECK / 2, EDGE - BUS)


def draw_wiring(canvas):
    x1, x2 = LOAD_X + STRIP_X[0], LOAD_X + STRIP_X[1]
    inner = LOAD_GAP + LOWER_STRIP[1]

    # join the pair's inner strips at mid and lift mid to Cmid's top plate
    canvas.box("Metal1", x1, -inner, x2, inner)
    lift(canvas, x1, -inner, x2, inner, top="TopMetal1")
    canvas.box("TopMetal1", x1, -inner, MID_X + MID_PLATE + 1.0, inner)

    # draw outp above the axis and outn as its mirror
    draw_output(canvas, 1, CTA_X, CTB_X)
    draw_output(canvas, -1, CTB_X, CTA_X)

    # tie the substrate to Cmid's bottom plate, which is vss
    tie_x1, tie_x2 = TIE_X + 0.08, TIE_X + 0.92
    tie_y = TIE_LENGTH / 2 - 0.5
    lift(canvas, tie_x1, -tie_y, tie_x2, tie_y)
    canvas.box("Metal5", tie_x1, -tie_y, MID_X, tie_y)


def build(path):
    layout, cell, canvas = new_layout("lunba_tank")

    print("lunba_tank: drawing devices")
    draw_devices(canvas, layout)
    flatten(layout, cell)

    print("lunba_tank: routing")
    draw_wiring(canvas)

    print("lunba_tank: labelling ports")
    x1, x2 = LOAD_X + STRIP_X[0], LOAD_X + STRIP_X[1]
    canvas.pin("TopMetal1", "outp", x1, EDGE - 1.0, x2, EDGE)
    canvas.pin("TopMetal1", "outn", x1, -EDGE, x2, -EDGE + 1.0)
    right = MID_X + MID_SIDE + ENCLOSURE
    canvas.pin("Metal5", "vss", right - 1.0, -1.0, right, 1.0)

    write(layout, cell, path)


if __name__ == "__main__":
    main(build)
