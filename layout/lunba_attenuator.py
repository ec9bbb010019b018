"""Lunba attenuator layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from lunba_core import LAYERS, Canvas  # noqa: E402
from lunba_parts import flatten, main, write  # noqa: E402

import klayout.db as db  # noqa: E402

LAYERS.update({"TopVia1": (125, 0), "TopMetal1": (126, 0)})

# cell outline in um, the differential axis at y = 0
WIDTH = 206.0
HALF_HEIGHT = 53.0
RING_INSET = 0.03        # the ptap1 implant overhangs its active area by this much

# switch row on the axis: device, gate net, left end, number of segments
# Every switch is a chain of single-finger segments whose gate lies on the
# axis, so its drain strip is above the axis and its source strip is the
# mirror below. Each arm's p side is then the mirror of its n side, and the
# gate sits on the arm's differential ground. The segments share one poly
# line. Magic lumps each device at its corner, so a chain of short segments
# lets the extracted bus resistance follow the drawn one.
SWITCHES = [
    ("XMipd", "swpd", 3.0, 2),
    ("Mi", "sw", 34.5, 4),
    ("Mo", "sw", 98.0, 4),
    ("XMopd", "swpd", 160.5, 2),
]
SEGMENT = 15.0
SEGMENT_GAP = 0.5
HEAD_OFFSET = 0.45      # gate contact centre beyond the end of the active area
PAD = 0.42              # square landing of every gate stack, above Mn.d area

# gate heads: device, end of the finger and the net's top metal
# sw stops on Metal3 and swpd runs on to Metal4, so the swpd line can pass
# over the sw heads.
HEADS = [
    ("XMipd", "left", "Metal4"),
    ("Mi", "right", "Metal3"),
    ("Mo", "left", "Metal3"),
    ("XMopd", "right", "Metal4"),
]

# arms, upper half: switch span, bus and resistors
# The lower half is the mirror, with p and n exchanged.
ARMS = {
    "in": {"span": (3.0, 96.0), "series": (63.25, 4.0), "hold": (12.8, "left"), "tie": (1.03, 96.0),
           "cap_x": 63.25, "lead": (64.0, 70.0)},
    "out": {"span": (98.0, 191.0), "series": (125.75, 6.0), "hold": (190.5, "right"), "tie": (98.0, 191.5),
            "cap_x": 125.75, "lead": (126.5, 132.5)},
}
STRIP_M1 = (0.175, 0.90)        # drain strip widened for Via1
BUS = (0.57, 3.0)               # Metal2 drain bus
SERIES_Y = 2.93                 # bottom of the rppd body
HOLD_Y = 2.6                    # bottom of the rhigh body, under the bus
RING_M1 = (0.11, WIDTH - 0.11)  # inner reach of the side pieces' Metal1
TIE_Y = (1.3, 1.9)              # ptap1 strip under the bus (LU.b)
SERIES_STACK = (4.0, 5.9)       # Metal1 to Metal5 up to the coupler's lower plate
CAP_Y = 6.5
CAP_SIZE = 45.0

# sw lines on Metal3 over the output arm, from the middle heads to the feeds
# The swpd line holds the axis on Metal4, so sw runs as a mirrored pair.
SW_LINE = (1.2, 2.2)
SW_STUB_X = (96.24, 97.76)
SW_LINE_END = 193.4
SWPD_LINE = (-0.3, 0.3)

# pull-down halves, one above and one below the axis, under the couplers
PULL_Y = 45.0
PULL_X = 203.35                 # right end of the rotated PCell

# gate feed column on the right, outside the mirrored arms
# Every shape with its left edge at or beyond FEED_X is left out of the
# symmetry test: the gate feeds, the pull-down's terminals and the pins.
FEED_X = 192.5
FEED_RESISTOR_X = 194.0
FEED_RESISTOR_Y = 2.3           # bottom terminal's rppd origin above the axis
PD_LEAD_X = 195.6
GAIN_LEAD_X = 197.2
LINK_X = 198.8
VSS_LEAD_X = 200.4
LEAD_WIDTH = 0.5
VSS_BAR = (205.0, 3.5)

# PCells and their parameters
DEVICES = {
    "switch": ("nmos", {"l": "0.13u", "ng": "1"}),
    "series_in": ("rppd", {"w": "4u", "l": "0.5u"}),
    "series_out": ("rppd", {"w": "6u", "l": "0.5u"}),
    "hold": ("rhigh", {"w": "0.5u", "l": "10u"}),
    "feed": ("rppd", {"w": "0.5u", "l": "19u"}),
    "pull": ("rhigh", {"w": "0.5u", "l": "200u", "b": "7"}),
    "cap": ("cmim", {"w": "45u", "l": "45u"}),
}

# pins: net, layer and box
PINS = [
    ("gp", "TopMetal1", (64.0, HALF_HEIGHT - 1.0, 70.0, HALF_HEIGHT)),
    ("gn", "TopMetal1", (64.0, -HALF_HEIGHT, 70.0, -HALF_HEIGHT + 1.0)),
    ("outp", "TopMetal1", (126.5, HALF_HEIGHT - 1.0, 132.5, HALF_HEIGHT)),
    ("outn", "TopMetal1", (126.5, -HALF_HEIGHT, 132.5, -HALF_HEIGHT + 1.0)),
    ("gain_lo", "Metal3", (WIDTH - 1.0, -0.5, WIDTH, 0.5)),
    ("pd", "Metal5", (WIDTH - 1.0, -0.5, WIDTH, 0.5)),
    ("vss", "Metal4", (WIDTH - 1.0, -1.0, WIDTH, 1.0)),
]


def pcell(layout, key, **extra):
    name, parameters = DEVICES[key]
    return layout.create_cell(name, "SG13_dev", dict(parameters, **extra))


def place(canvas, cell, trans):
    canvas.cell.insert(db.DCellInstArray(cell.cell_index(), trans))


def square(canvas, name, x, y, half=PAD / 2):
    canvas.box(name, x - half, y - half, x + half, y + half)


def gate_stack(canvas, x, top):
    # contact the poly head and climb to the net's metal
    canvas.box("GatPoly", x - 0.15, -0.15, x + 0.15, 0.15)
    canvas.box("Cont", x - 0.08, -0.08, x + 0.08, 0.08)
    order = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
    for name in order[:order.index(top) + 1]:
        if name.startswith("Via"):
            square(canvas, name, x, 0.0, 0.095)
        else:
            square(canvas, name, x, 0.0)


def draw_switches(top, layout):
    spans = {}
    device = pcell(layout, "switch", w="%gu" % SEGMENT)
    for name, net, left, count in SWITCHES:
        starts = [left + index * (SEGMENT + SEGMENT_GAP) for index in range(count)]
        # turn each finger onto the axis, active area from x to x + SEGMENT
        for x in starts:
            place(top, device, db.DTrans(db.DTrans.R90, db.DVector(x + SEGMENT, -0.405)))
        spans[name] = (left, starts[-1] + SEGMENT)

        # carry the gate across the gaps
        top.box("GatPoly", left, -0.065, starts[-1] + SEGMENT, 0.065)

    for name, end, metal in HEADS:
        left, right = spans[name]
        if end == "left":
            x = left - HEAD_OFFSET
            top.box("GatPoly", x, -0.065, left, 0.065)
        else:
            x = right + HEAD_OFFSET
            top.box("GatPoly", right, -0.065, x, 0.065)
        gate_stack(top, x, metal)
    return spans


def draw_gate_lines(top, spans):
    # join the middle sw heads and cross the axis to the sw pair
    middle_left = spans["Mi"][1] + HEAD_OFFSET
    middle_right = spans["Mo"][0] - HEAD_OFFSET
    top.box("Metal1", middle_left - PAD / 2, -PAD / 2, middle_right + PAD / 2, PAD / 2)
    top.box("Metal2", middle_left - PAD / 2, -PAD / 2, middle_right + PAD / 2, PAD / 2)
    top.box("Metal3", SW_STUB_X[0], -SW_LINE[1], SW_STUB_X[1], SW_LINE[1])

    # run swpd along the axis from the far left head into the feed column
    left = spans["XMipd"][0] - HEAD_OFFSET - PAD / 2
    top.box("Metal4", left, SWPD_LINE[0], FEED_RESISTOR_X + 0.55, SWPD_LINE[1])


def draw_arm(half, layout, spans, arm, devices):
    left, right = arm["span"]

    # widen the drain strips and strap them to the bus
    for name in devices:
        x1, x2 = spans[name]
        half.box("Metal1", x1, STRIP_M1[0], x2, STRIP_M1[1])
        half.vias("Via1", x1, BUS[0], x2, STRIP_M1[1])
    half.box("Metal2", left, BUS[0], right, BUS[1])

    # series rppd from the bus up to the coupler
    x, width = arm["series"]
    series = pcell(layout, "series_in" if width == 4.0 else "series_out")
    place(half, series, db.DTrans(db.DVector(x, SERIES_Y)))
    bottom = (SERIES_Y - 0.43, SERIES_Y - 0.13)
    top = (SERIES_Y + 0.63, SERIES_Y + 0.93)
    half.box("Metal1", x, TIE_Y[1] + 0.15, x + width, bottom[1])
    half.box("Metal2", x, BUS[1] - 0.5, x + width, bottom[1] + 0.05)
    half.vias("Via1", x, TIE_Y[1] + 0.15, x + width, bottom[1], margin=0.055)
    half.box("Metal1", x, top[0], x + width, SERIES_STACK[1])
    half.stack("Metal1", "Metal5", x, SERIES_STACK[0], x + width, SERIES_STACK[1])
    half.box("Metal5", x, SERIES_STACK[0], x + width, CAP_Y)

    # rhigh channel hold under the bus, its outer end on Metal1 to the ring
    hold_x, ring_side = arm["hold"]
    hold = pcell(layout, "hold")
    place(half, hold, db.DTrans(db.DTrans.R90, db.DVector(hold_x, HOLD_Y)))
    terminals = {"left": (hold_x - 10.41, hold_x - 10.15), "right": (hold_x + 0.15, hold_x + 0.41)}
    bus_end = terminals["right" if ring_side == "left" else "left"]
    ring_end = terminals[ring_side]
    half.vias("Via1", bus_end[0], HOLD_Y + 0.02, bus_end[1], HOLD_Y + 0.48, margin=0.035, margin_y=0.135)
    if ring_side == "left":
        half.box("Metal1", RING_M1[0], HOLD_Y + 0.02, ring_end[1], HOLD_Y + 0.48)
    else:
        half.box("Metal1", ring_end[0], HOLD_Y + 0.02, RING_M1[1], HOLD_Y + 0.48)

    # substrate tie along the switches, joined to the hold's vss end
    tie_x1, tie_x2 = arm["tie"]
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % (tie_x2 - tie_x1), "l": "%gu" % (TIE_Y[1] - TIE_Y[0])})
    place(half, tie, db.DTrans(db.DVector(tie_x1, TIE_Y[0])))
    metal = (TIE_Y[0] + 0.08, TIE_Y[1] - 0.08)
    if ring_side == "left":
        half.box("Metal1", RING_M1[0], metal[0], tie_x1 + 0.5, metal[1])
    else:
        half.box("Metal1", tie_x2 - 0.5, metal[0], tie_x2, HOLD_Y + 0.48)

    # coupler and its top plate out to the edge
    cap = pcell(layout, "cap")
    place(half, cap, db.DTrans(db.DVector(arm["cap_x"], CAP_Y)))
    lead_x1, lead_x2 = arm["lead"]
    half.box("TopMetal1", lead_x1, CAP_Y + CAP_SIZE - 1.0, lead_x2, HALF_HEIGHT)


def draw_ring_half(half, layout):
    # ptap1 ring, upper half, its implant flush with the outline
    x2, y2 = WIDTH - RING_INSET, HALF_HEIGHT - RING_INSET
    x1 = RING_INSET
    side = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "%gu" % y2})
    edge = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % (x2 - x1 - 2.0), "l": "1u"})
    place(half, side, db.DTrans(db.DVector(x1, 0.0)))
    place(half, side, db.DTrans(db.DVector(x2 - 1.0, 0.0)))
    place(half, edge, db.DTrans(db.DVector(x1 + 1.0, y2 - 1.0)))

    # fill the corners and the joint on the axis, where the pieces' Metal1 stops short
    half.box("Metal1", x1 + 0.08, y2 - 0.89, x1 + 1.3, y2 - 0.11)
    half.box("Metal1", x2 - 1.3, y2 - 0.89, x2 - 0.08, y2 - 0.11)
    half.box("Metal1", x1 + 0.08, 0.0, x1 + 0.92, 0.5)
    half.box("Metal1", x2 - 0.92, 0.0, x2 - 0.08, 0.5)


def draw_pull_half(half, layout):
    # rhigh half of the gain_lo pull-down, turned so its terminals face right
    pull = pcell(layout, "pull")
    place(half, pull, db.DTrans(db.DTrans.R90, db.DVector(PULL_X, PULL_Y)))

    # take the outer terminal to the link that crosses the axis
    outer = (PULL_Y + 4.78, PULL_Y + 5.24)
    half.box("Metal1", LINK_X - 0.25, outer[0], PULL_X + 0.45, outer[1])
    half.vias("Via1", LINK_X - 0.25, outer[0], LINK_X + 0.25, outer[1], margin=0.05)
    half.box("Metal2", LINK_X - LEAD_WIDTH / 2, 0.0, LINK_X + LEAD_WIDTH / 2, outer[1])


def draw_half(layout, half_cell, spans):
    half = Canvas(layout, half_cell)
    draw_arm(half, layout, spans, ARMS["in"], ("XMipd", "Mi"))
    draw_arm(half, layout, spans, ARMS["out"], ("Mo", "XMopd"))
    half.box("Metal3", SW_STUB_X[0], SW_LINE[0], SW_LINE_END, SW_LINE[1])
    draw_ring_half(half, layout)
    draw_pull_half(half, layout)


def draw_feeds(top, layout):
    # gate feeds: rppd above the axis to sw, its mirror below to swpd
    feed = pcell(layout, "feed")
    x, y = FEED_RESISTOR_X, FEED_RESISTOR_Y
    place(top, feed, db.DTrans(db.DVector(x, y)))
    place(top, feed, db.DTrans(db.DTrans.M0, db.DVector(x, -y)))
    inner = (y - 0.43, y - 0.13)
    outer = (y + 19.13, y + 19.43)

    # sw: the upper line runs on to the feed's inner terminal
    top.box("Metal1", x - 0.05, inner[0] - 0.06, x + 0.55, inner[1] + 0.06)
    top.box("Metal2", x - 0.05, inner[0] - 0.06, x + 0.55, inner[1] + 0.06)
    top.vias("Via1", x - 0.05, inner[0] - 0.06, x + 0.55, inner[1] + 0.06)
    top.vias("Via2", x - 0.05, inner[0] - 0.06, x + 0.55, inner[1] + 0.06)
    top.box("Metal3", SW_LINE_END - 0.1, SW_LINE[0], x + 0.55, inner[1] + 0.06)

    # swpd: drop from the axis line to the lower feed's inner terminal
    low = (-inner[1] - 0.06, -inner[0] + 0.06)
    top.box("Metal1", x - 0.05, low[0], x + 0.55, low[1])
    top.stack("Metal1", "Metal4", x - 0.05, low[0], x + 0.55, low[1])
    top.box("Metal4", x - 0.05, low[0], x + 0.55, SWPD_LINE[1])

    # gain_lo: upper feed's outer terminal and the pull-down's inner one
    top.box("Metal1", x + 0.02, outer[0], GAIN_LEAD_X + 0.25, outer[1])
    top.vias("Via1", GAIN_LEAD_X - 0.25, outer[0], GAIN_LEAD_X + 0.25, outer[1], margin=0.05)
    pull_inner = (PULL_Y + 0.02, PULL_Y + 0.48)
    top.box("Metal1", GAIN_LEAD_X - 0.25, pull_inner[0], PULL_X + 0.41, pull_inner[1])
    top.vias("Via1", GAIN_LEAD_X - 0.25, pull_inner[0], GAIN_LEAD_X + 0.25, pull_inner[1], margin=0.05)
    top.box("Metal2", GAIN_LEAD_X - LEAD_WIDTH / 2, -0.5, GAIN_LEAD_X + LEAD_WIDTH / 2, pull_inner[1])
    top.vias("Via2", GAIN_LEAD_X - 0.25, -0.5, GAIN_LEAD_X + 0.25, 0.5, margin=0.05)
    top.box("Metal3", GAIN_LEAD_X - 0.25, -0.5, WIDTH, 0.5)

    # pd: lower feed's outer terminal up to the axis, then Metal5 to the edge
    top.box("Metal1", x + 0.02, -outer[1], PD_LEAD_X + 0.25, -outer[0])
    top.vias("Via1", PD_LEAD_X - 0.25, -outer[1], PD_LEAD_X + 0.25, -outer[0], margin=0.05)
    top.box("Metal2", PD_LEAD_X - LEAD_WIDTH / 2, -outer[1], PD_LEAD_X + LEAD_WIDTH / 2, 0.5)
    top.stack("Metal2", "Metal5", PD_LEAD_X - 0.25, -0.5, PD_LEAD_X + 0.25, 0.5)
    top.box("Metal5", PD_LEAD_X - 0.25, -0.5, WIDTH, 0.5)

    # vss: lower pull-down half's inner terminal down to the ring
    low_inner = (-PULL_Y - 0.48, -PULL_Y - 0.02)
    top.box("Metal1", VSS_LEAD_X - 0.25, low_inner[0], PULL_X + 0.41, low_inner[1])
    top.vias("Via1", VSS_LEAD_X - 0.25, low_inner[0], VSS_LEAD_X + 0.25, low_inner[1], margin=0.05)
    ring = (-HALF_HEIGHT + 0.11, -HALF_HEIGHT + 0.89)
    top.box("Metal2", VSS_LEAD_X - LEAD_WIDTH / 2, ring[0], VSS_LEAD_X + LEAD_WIDTH / 2, low_inner[1])
    top.vias("Via1", VSS_LEAD_X - 0.25, ring[0], VSS_LEAD_X + 0.25, ring[1], margin=0.05)

    # vss: ring up to the Metal4 bar of the pin
    bar_x, bar_y = VSS_BAR
    for sign in (1, -1):
        y1, y2 = sorted((sign * (bar_y - 1.0), sign * bar_y))
        top.stack("Metal1", "Metal4", bar_x + 0.11, y1, WIDTH - 0.11, y2)
    top.box("Metal4", bar_x, -bar_y, WIDTH, bar_y)


def build(path):
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    top_cell = layout.create_cell("lunba_attenuator")
    half_cell = layout.create_cell("lunba_attenuator_half")
    top = Canvas(layout, top_cell)

    print("lunba_attenuator: drawing the switch row")
    spans = draw_switches(top, layout)
    draw_gate_lines(top, spans)

    print("lunba_attenuator: drawing the mirrored halves")
    draw_half(layout, half_cell, spans)
    top_cell.insert(db.DCellInstArray(half_cell.cell_index(), db.DTrans(db.DTrans.R0, db.DVector(0, 0))))
    top_cell.insert(db.DCellInstArray(half_cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, 0))))

    print("lunba_attenuator: drawing the gate feeds")
    draw_feeds(top, layout)

    flatten(layout, top_cell)

    print("lunba_attenuator: labelling ports")
    for net, name, (x1, y1, x2, y2) in PINS:
        top.pin(name, net, x1, y1, x2, y2)

    write(layout, top_cell, path)



if __name__ == "__main__":
    main(build, (900, 540))
