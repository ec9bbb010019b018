"""Lunba match layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from lunba_parts import device, flatten, main, new_layout, place, write  # noqa: E402

# PCell and its parameters
SIDE = 25.0
EXTENSION_CAP = ("cmim", {"w": "%gu" % SIDE, "l": "%gu" % SIDE})

# placement in um, the axis at y = 0
# XCexp sits above the axis and XCexn is its mirror image below. Each top
# plate is the gate side and each bottom plate the source side.
ENCLOSURE = 0.6           # Metal5 around a MIM (MIM.c)
GAP = 1.0                 # axis to each bottom plate
EDGE = GAP + SIDE + 2 * ENCLOSURE
SOURCE_PIN_X = (1.0, 9.0)
GATE_PIN_LEFT = 15.0


def build(path):
    layout, cell, canvas = new_layout("lunba_match")

    print("lunba_match: drawing devices")
    cap = device(layout, *EXTENSION_CAP)

    # The PCell insets its top plate by an amount that depends on the side.
    plate = cap.dbbox_per_layer(canvas.layer("TopMetal1")).left
    gate_pin_x = (GATE_PIN_LEFT, SIDE + ENCLOSURE - plate)
    place(canvas, cap, ENCLOSURE, GAP + ENCLOSURE)
    place(canvas, cap, ENCLOSURE, -GAP - ENCLOSURE, mirror=True)
    flatten(layout, cell)

    print("lunba_match: routing")

    # lead each top plate out over its bottom plate's edge
    plate_edge = EDGE - ENCLOSURE - plate
    canvas.box("TopMetal1", gate_pin_x[0], plate_edge - 0.5, gate_pin_x[1], EDGE)
    canvas.box("TopMetal1", gate_pin_x[0], -EDGE, gate_pin_x[1], -plate_edge + 0.5)

    print("lunba_match: labelling ports")
    canvas.pin("TopMetal1", "gp", gate_pin_x[0], EDGE - 1.0, gate_pin_x[1], EDGE)
    canvas.pin("TopMetal1", "gn", gate_pin_x[0], -EDGE, gate_pin_x[1], -EDGE + 1.0)
    canvas.pin("Metal5", "sp", SOURCE_PIN_X[0], EDGE - 1.0, SOURCE_PIN_X[1], EDGE)
    canvas.pin("Metal5", "sn", SOURCE_PIN_X[0], -EDGE, SOURCE_PIN_X[1], -EDGE + 1.0)

    write(layout, cell, path)


if __name__ == "__main__":
    main(build)
