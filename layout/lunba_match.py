"""Lunba match layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from lunba_parts import device, flatten, main, new_layout, place, write  # noqa: E402

# PCell and its parameters
EXTENSION_CAP = ("cmim", {"w": "26u", "l": "26u"})

# placement in um, the axis at y = 0
# XCexp sits above the axis and XCexn is its mirror image below. Each top
# plate is the gate side and each bottom plate the source side.
ENCLOSURE = 0.6           # Metal5 around a MIM (MIM.c)
SIDE = 26.0
PLATE = 0.4               # top plate inside the MIM
GAP = 1.0                 # axis to each bottom plate
EDGE = GAP + SIDE + 2 * ENCLOSURE
SOURCE_PIN_X = (1.0, 9.0)
GATE_PIN_X = (15.0, 26.2)


def build(path):
    layout, cell, canvas = new_layout("lunba_match")

    print("lunba_match: drawing devices")
    cap = device(layout, *EXTENSION_CAP)
    place(canvas, cap, ENCLOSURE, GAP + ENCLOSURE)
    place(canvas, cap, ENCLOSURE, -GAP - ENCLOSURE, mirror=True)
    flatten(layout, cell)

    print("lunba_match: routing")

    # lead each top plate out over its bottom plate's edge
    plate_edge = EDGE - ENCLOSURE - PLATE
    canvas.box("TopMetal1", GATE_PIN_X[0], plate_edge - 0.5, GATE_PIN_X[1], EDGE)
    canvas.box("TopMetal1", GATE_PIN_X[0], -EDGE, GATE_PIN_X[1], -plate_edge + 0.5)

    print("lunba_match: labelling ports")
    canvas.pin("TopMetal1", "gp", GATE_PIN_X[0], EDGE - 1.0, GATE_PIN_X[1], EDGE)
    canvas.pin("TopMetal1", "gn", GATE_PIN_X[0], -EDGE, GATE_PIN_X[1], -EDGE + 1.0)
    canvas.pin("Metal5", "sp", SOURCE_PIN_X[0], EDGE - 1.0, SOURCE_PIN_X[1], EDGE)
    canvas.pin("Metal5", "sn", SOURCE_PIN_X[0], -EDGE, SOURCE_PIN_X[1], -EDGE + 1.0)

    write(layout, cell, path)


if __name__ == "__main__":
    main(build)
