"""Lunba LNA assembly"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from lunba_core import LAYERS, Canvas, snap  # noqa: E402
from lunba_parts import cut_array, main, write  # noqa: E402

LAYERS.update({"TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)})
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# size, space and enclosure of the top vias (SG13G2 layout rules TV1 and TV2)
TOP_VIAS = {"TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.90, 1.06, 0.50)}

BUILD = "build"

# blocks: GDS, cell, orientation and origin in um
# The differential axis of the IP is y = 0, and every differential block is
# placed with its own axis on it. Each coil is turned so that its leads face
# the core, so its p lead lands above the axis.
BLOCKS = {
    "balun": ("passives/lunba_balun.gds", "lunba_balun", db.DTrans.R90, 0.0, 0.0),
    "ldeg": ("passives/lunba_ldeg.gds", "lunba_ldeg", db.DTrans.R90, 500.0, 0.0),
    "match": ("layout/lunba_match.gds", "lunba_match", db.DTrans.R0, 660.0, 0.0),
    "core": ("layout/lunba_core.gds", "lunba_core", db.DTrans.R0, 790.0, 0.0),
    "attenuator": ("layout/lunba_attenuator.gds", "lunba_attenuator", db.DTrans.R0, 855.0, 0.0),
    "tank": ("layout/lunba_tank.gds", "lunba_tank", db.DTrans.R0, 1075.0, 0.0),
    "lload": ("passives/lunba_lload.gds", "lunba_lload", db.DTrans.M45, 1340.0, 0.0),
    "bias": ("layout/lunba_bias.gds", "lunba_bias", db.DTrans.R0, 437.5, -384.0),
}


class Routes(Canvas):
    """Wires of the routes cell, each labelled with its net."""

    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.nets = {}

    def wire(self, net, name, points, width):
        # draw a Manhattan path as boxes, square ends reaching half a width past each point
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{net}: segment ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
            self.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        self.label(net, name, points[0], half)

    def label(self, net, name, point, half):
        x, y = point
        number, _ = LAYERS[name]
        box = db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half))
        self.cell.shapes(self.layout.layer(number, 2)).insert(box)
        text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
        self.cell.shapes(self.layout.layer(number, 2)).insert(text)
        self.cell.shapes(self.layout.layer(number, 25)).insert(text)
        self.nets.setdefault(net, []).append(name)

    def via_stack(self, bottom, top, x1, y1, x2, y2):
        # join the metals bottom..top through one rectangle
        lower, upper = METALS.index(bottom), METALS.index(top)
        for index in range(lower, upper + 1):
            self.box(METALS[index], x1, y1, x2, y2)
        for index in range(lower, upper):
            via = VIAS[index]
            if via in TOP_VIAS:
                cut_array(self, via, x1, y1, x2, y2, *TOP_VIAS[via])
            else:
                self.vias(via, x1, y1, x2, y2)


def mirror(points):
    return [(x, -y) for x, y in points]


def load(layout, path, name):
    # copy a drawn block into the assembly, with its hierarchy under fresh names
    source = db.Layout()
    source.read(path)
    if not source.has_cell(name):
        raise SystemExit(f"lunba_lna: {path} holds no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(source.cell(name))
    return target


def block_pins(layout, cell, trans):
    """Pin texts of a placed block: net -> list of (metal, point) in the assembly."""
    pins = {}
    numbers = {number: name for name, (number, _) in LAYERS.items()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25 or info.layer not in numbers:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = trans * db.DPoint(shape.dtext.x, shape.dtext.y)
                pins.setdefault(shape.dtext.string, []).append((numbers[info.layer], point))
    return pins



def pair(routes, nets, name, points, width):
    # draw a p-side wire and its mirror on the n side
    routes.wire(nets[0], name, points, width)
    routes.wire(nets[1], name, mirror(points), width)


def pair_stack(routes, bottom, top, x1, y1, x2, y2):
    routes.via_stack(bottom, top, x1, y1, x2, y2)
    routes.via_stack(bottom, top, x1, -y2, x2, -y1)


def route_balun(routes):
    # take each secondary bus out past the balun's leads
    pair(routes, ("gp", "gn"), "TopMetal2", [(325, 30), (GATE_X, 30), (GATE_X, GATE_Y), (DROP_X, GATE_Y)], GATE_WIDTH)

    # take rfin from the primary bus to the top edge, under the gate route
    # The primary's return on ref takes the mirror path to the bottom edge, so
    # gp and gn each cross one pad lead.
    pair(routes, ("rfin", "vss"), "TopMetal1", [(315, 10), (PAD_X, 10), (PAD_X, GATE_Y + 20)], 8)
    pair_stack(routes, "TopMetal1", "TopMetal2", PAD_X - 4, GATE_Y + 12, PAD_X + 4, GATE_Y + 24)
    routes.wire("rfin", "TopMetal2", [(PAD_X, GATE_Y + 18), (PAD_X, TOP - 4)], 8)
    routes.wire("vss", "TopMetal2", [(PAD_X, -GATE_Y - 18), (PAD_X, BUS[0] + 4)], 8)

    # tie the balun's shield to its ref lead
    routes.wire("vss", "Metal1", [(322, 0), (334, 0), (334, -10)], 8)
    routes.via_stack("Metal1", "TopMetal1", 330, -14, 338, -6)


def route_core(routes, pins):
    # land the gate and source wires on the core's trunks
    # A trunk's pin is too narrow for the top vias, so each wire lands on a
    # Metal4 pad beside the core and reaches the trunk through a neck.
    left = CORE_X - 49.0
    pair(routes, ("gp", "gn"), "Metal4", [(left - 12, 13.1), (left + 0.8, 13.1)], 1.2)
    pair_stack(routes, "Metal4", "TopMetal2", left - 15, 10.6, left - 7, 15.6)
    pair(routes, ("sp", "sn"), "Metal4", [(left - 12, 4.8), (left + 0.8, 4.8)], 2.6)
    pair_stack(routes, "Metal4", "TopMetal2", left - 15, 2.4, left - 7, 7.8)

    # feed the match from the gate drop and the source wire
    # The match's gate plate covers its source pin on TopMetal1, so the source
    # wire comes up beside it and reaches the pin on Metal5.
    _, x, y = pin_point(pins, "match", "gp")
    pair(routes, ("gp", "gn"), "TopMetal1", [(x, y - 0.5), (x, y + 5), (DROP_X, y + 5)], 3)
    pair_stack(routes, "TopMetal1", "TopMetal2", DROP_X - 3, y + 2, DROP_X + 3, y + 8)
    _, x, y = pin_point(pins, "match", "sp")
    pair(routes, ("sp", "sn"), "TopMetal2", [(x, 14), (x, y + 6)], 5.4)
    pair_stack(routes, "Metal5", "TopMetal2", x - 4, y + 2.3, x + 4, y + 9.3)
    pair(routes, ("sp", "sn"), "Metal5", [(x, y - 0.5), (x, y + 3)], 8)

    # drop each gate wire beside the core
    pair(routes, ("gp", "gn"), "TopMetal2", [(DROP_X, GATE_Y), (DROP_X, 13.1), (left - 11, 13.1)], GATE_WIDTH)

    # run each source wire from the coil's lead under the gate drop
    pair(routes, ("sp", "sn"), "TopMetal2", [(LDEG_X + 141, 14), (SOURCE_JOG_X, 14), (SOURCE_JOG_X, 5.1),
                                           (left - 11, 5.1)], 5.4)

    # take nb and nr from the core's left edge down past the match
    routes.wire("ibias", "Metal4", [(left + 0.4, 0), (NB_X, 0), (NB_X, BIAS_TOP + 5)], 0.6)
    routes.wire("nr", "Metal3", [(left + 0.4, 0), (NR_X, 0), (NR_X, BIAS_TOP + 3)], 0.72)

    # take the degeneration coil's centre tap down to the tail resistor
    routes.via_stack("TopMetal1", "TopMetal2", LDEG_X + 132, -4, LDEG_X + 140, 4)
    routes.wire("tail", "TopMetal1", [(LDEG_X + 136, 0), (LDEG_X + 136, BIAS_TOP + 5)], 6)

    # tie the coil's shield to the core's ring along the axis
    routes.wire("vss", "Metal1", [(LDEG_X + 135, 0), (left + 0.5, 0)], 2)


def route_outputs(routes, pins):
    # lift each drain exit to the output wire
    pin_x = CORE_X + 2.25
    pair(routes, ("outp", "outn"), "Metal3", [(pin_x, 22.6), (pin_x, 30)], 3)
    pair_stack(routes, "Metal3", "TopMetal2", pin_x - 4, 26, pin_x + 4, 34)

    # run each output over the attenuator and tank to the load coil's lead
    lead = LLOAD_X - 132.5
    pair(routes, ("outp", "outn"), "TopMetal2", [(pin_x, 30), (pin_x, OUT_Y), (lead - 15, OUT_Y), (lead - 15, 6),
                                               (lead + 3, 6)], OUT_WIDTH)

    # take each output to the right edge, past the load coil
    pair(routes, ("outp", "outn"), "TopMetal2", [(lead - 15, OUT_Y), (lead - 15, PIN_Y), (RIGHT - OUT_WIDTH / 2, PIN_Y)], OUT_WIDTH)

    # tap the outputs down to the tank
    _, x, y = pin_point(pins, "tank", "outp")
    pair(routes, ("outp", "outn"), "TopMetal2", [(x, OUT_Y), (x, y + 4)], OUT_WIDTH)
    pair_stack(routes, "TopMetal1", "TopMetal2", x - 3, y - 0.5, x + 3, y + 8)

    # feed the load coil's centre tap from the vdd pin on the right edge
    tap = LLOAD_X + 132.5
    routes.via_stack("Metal5", "TopMetal1", tap - 14, -5, tap, 5)
    routes.wire("vdd", "TopMetal1", [(tap - 7, 0), (RIGHT - 5, 0)], 10)

    # drop vdd to the supply bus along the right edge
    # The strap starts as far above the axis as it ends below it, so that it
    # crosses outp as it crosses outn.
    routes.wire("vdd", "TopMetal1", [(RIGHT - 8, PIN_Y + 10), (RIGHT - 8, BUS[0] + 2)], 10)

    # tie the load coil's shield to the axis line
    _, x, y = pin_point(pins, "tank", "vss")
    routes.wire("vss", "Metal1", [(lead - 2, 0), (x - 3, 0)], 2)
    routes.via_stack("Metal1", "Metal5", x - 4, -1, x + 2, 1)



def pin_point(pins, key, net):
    metal, point = pins[key][net][0]
    return metal, point.x, point.y


def route_attenuator(routes, pins):
    # reach the input arm from the gate wires, under the output wire
    _, x, y = pin_point(pins, "attenuator", "gp")
    pair_stack(routes, "TopMetal1", "TopMetal2", DROP_X - 3, ARM_Y - 3, DROP_X + 3, ARM_Y + 3)
    pair(routes, ("gp", "gn"), "TopMetal1", [(DROP_X, ARM_Y), (x, ARM_Y), (x, y + 0.5)], 3)

    # tap the output wire down to the output arm
    _, x, y = pin_point(pins, "attenuator", "outp")
    pair(routes, ("outp", "outn"), "TopMetal2", [(x, OUT_Y), (x, y + 5)], OUT_WIDTH)
    pair_stack(routes, "TopMetal1", "TopMetal2", x - 3, y - 0.5, x + 3, y + 8)

    # take gain_lo and pd down to the bottom edge, and pd on to the bias
    _, x, y = pin_point(pins, "attenuator", "gain_lo")
    routes.wire("gain_lo", "Metal3", [(x - 0.5, y), (x + 3, y), (x + 3, BOTTOM + 0.5)], 1)
    _, x, y = pin_point(pins, "attenuator", "pd")
    _, bias_x, bias_y = pin_point(pins, "bias", "pd")
    routes.wire("pd", "Metal5", [(x - 0.5, y), (x + 7, y), (x + 7, BOTTOM + 0.5)], 1)
    routes.via_stack("Metal4", "Metal5", x + 6, bias_y - 1, x + 8, bias_y + 1)
    routes.wire("pd", "Metal4", [(x + 7, bias_y), (bias_x - 1, bias_y)], 1)
    routes.via_stack("Metal3", "Metal4", bias_x - 1.5, bias_y - 0.5, bias_x, bias_y + 0.5)

    # take the arm's vss to the bus
    _, x, y = pin_point(pins, "attenuator", "vss")
    routes.wire("vss", "Metal4", [(x - 0.5, y), (x + 12, y), (x + 12, BUS[1] + 14)], 2)
    routes.via_stack("Metal4", "TopMetal2", x + 10, BUS[1] + 8, x + 14, BUS[1] + 20)
    routes.wire("vss", "TopMetal2", [(x + 12, BUS[1] + 14), (x + 12, BUS[1] - 2)], 4)


def route_bias(routes, pins):
    # take the centre tap's feed from the degeneration coil to the tail resistor
    _, x, y = pin_point(pins, "bias", "tail")
    routes.wire("tail", "TopMetal1", [(LDEG_X + 136, BIAS_TOP + 5), (x, BIAS_TOP + 5), (x, y)], 6)
    routes.via_stack("Metal3", "TopMetal1", x - 3, y - 0.5, x + 3, y + 5)

    # land nb and nr on the bias, and take ibias on to the bottom edge
    _, x, y = pin_point(pins, "bias", "nb")
    routes.wire("ibias", "Metal4", [(NB_X, BIAS_TOP + 5), (x, BIAS_TOP + 5), (x, y)], 0.6)
    routes.via_stack("Metal3", "Metal4", x - 0.6, y - 0.5, x + 0.6, y + 1)
    routes.wire("ibias", "Metal4", [(NB_X, BIAS_TOP + 7), (IBIAS_X, BIAS_TOP + 7), (IBIAS_X, BOTTOM + 0.5)], 1)
    _, x, y = pin_point(pins, "bias", "nr")
    routes.wire("nr", "Metal3", [(NR_X, BIAS_TOP + 3), (x, BIAS_TOP + 3), (x, y)], 0.72)

    # take the cascode line from the core's right edge down to the bias
    _, x, y = pin_point(pins, "bias", "cg")
    right = CORE_X + 49.0
    routes.wire("cg", "Metal4", [(right - 0.4, 0), (CG_X, 0), (CG_X, BIAS_TOP + 10), (x, BIAS_TOP + 10), (x, y)], 1.2)

    # run the centre tap from the bias round the left of the balun to its tap
    _, x, y = pin_point(pins, "bias", "ct")
    routes.via_stack("Metal2", "Metal4", x - 1, CT_Y - 1, x + 1, CT_Y + 1)
    routes.wire("ct", "Metal4", [(x, y), (x, CT_Y)], 1)
    routes.wire("ct", "Metal2", [(x, CT_Y), (LEFT + 1, CT_Y), (LEFT + 1, 0), (-316, 0)], 2)
    routes.via_stack("Metal2", "Metal5", -324, -4, -316, 4)

    # tie the bias's supply pins to the buses
    _, x, y = pin_point(pins, "bias", "vdd")
    routes.wire("vdd", "TopMetal1", [(x, y), (x - 14, y), (x - 14, BUS[0] + 2)], 8)
    _, x, y = pin_point(pins, "bias", "vss")
    routes.wire("vss", "Metal5", [(x, y + 0.5), (x, BUS[1] + 12)], 8)
    routes.via_stack("Metal5", "TopMetal2", x - 4, BUS[1] + 8, x + 4, BUS[1] + 16)
    routes.wire("vss", "TopMetal2", [(x, BUS[1] + 12), (x, BUS[1] - 2)], 8)


def route_supplies(routes):
    # lay the vss bus on TopMetal2 over the vdd bus on TopMetal1 along the bottom
    routes.wire("vss", "TopMetal2", [(PAD_X - 4, (BUS[0] + BUS[1]) / 2), (RIGHT - 8, (BUS[0] + BUS[1]) / 2)],
                BUS[1] - BUS[0])
    routes.wire("vdd", "TopMetal1", [(BUS_LEFT, (BUS[0] + BUS[1]) / 2), (RIGHT - 16, (BUS[0] + BUS[1]) / 2)],
                BUS[1] - BUS[0])

    # strap the core's vdd bar down to the bus on Metal5, under the gate feeds
    # The strap reaches as far above the axis as below it to the outputs, so
    # that it crosses outp as it crosses outn.
    bar = CORE_X + 46.1
    routes.wire("vdd", "Metal5", [(bar, OUT_Y + 6), (bar, BUS[1] + 10)], 4)
    routes.via_stack("Metal5", "TopMetal1", bar - 4, BUS[0] + 2, bar + 4, BUS[1] + 12)

    # tie the core's ring to the vss bus
    # A tap under the tie holds the substrate below the wires at vss.
    ring = CORE_X + 30.0
    routes.vias("Via1", ring - 1, -22.5, ring + 1, -21.7)
    routes.wire("vss", "Metal2", [(ring, -22.1), (ring, BUS[1] + 14)], 2)
    tap = routes.layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "%gu" % TAP_LENGTH})
    routes.place(tap, ring - 0.5, TAP_Y)
    routes.vias("Via1", ring - 0.4, TAP_Y + 0.3, ring + 0.4, TAP_Y + TAP_LENGTH - 0.3)
    routes.via_stack("Metal2", "TopMetal2", ring - 4, BUS[1] + 10, ring + 4, BUS[1] + 20)
    routes.wire("vss", "TopMetal2", [(ring, BUS[1] + 14), (ring, BUS[1] - 2)], 8)

    # tie the tank's and load coil's axis line to the vss bus
    x = TANK_X + 100.0
    routes.via_stack("Metal1", "Metal2", x - 1, -1, x + 1, 1)
    routes.wire("vss", "Metal2", [(x, 0), (x, BUS[1] + 14)], 2)
    routes.via_stack("Metal2", "TopMetal2", x - 4, BUS[1] + 10, x + 4, BUS[1] + 20)
    routes.wire("vss", "TopMetal2", [(x, BUS[1] + 14), (x, BUS[1] - 2)], 8)


# floorplan in um
CORE_X = BLOCKS["core"][3]
LDEG_X = BLOCKS["ldeg"][3]
LLOAD_X = BLOCKS["lload"][3]
MATCH_X = BLOCKS["match"][3]
TANK_X = BLOCKS["tank"][3]
GATE_X = 344.0          # gate wires rise beside the balun's leads
GATE_Y = 144.0          # and pass over the degeneration coil
PAD_X = 356.0
DROP_X = 716.0
SOURCE_JOG_X = 705.0
NB_X = LDEG_X + 152.0
NR_X = LDEG_X + 150.0
OUT_Y = 62.0           # output wires over the attenuator and tank
ARM_Y = 72.0           # and the attenuator's gate feeds under them
GATE_WIDTH = 3.0
OUT_WIDTH = 3.0
PIN_Y = 130.0           # outputs leave by the right edge, clear of the load coil
BIAS_TOP = BLOCKS["bias"][4] + 214.0
CG_X = CORE_X + 56.0
IBIAS_X = 425.0
BUS = (-420.0, -404.0)  # supply buses along the bottom
BUS_LEFT = 400.0
CT_Y = -428.0
TAP_Y = -300.0
TAP_LENGTH = 40.0
TOP = 320.0
BOTTOM = -432.0
LEFT = -332.0
RIGHT = LLOAD_X + 145.0


def build(path):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    top_cell = layout.create_cell("lunba_lna")

    print("lunba_lna: placing blocks")
    placed = {}
    for key, (gds, name, rotation, x, y) in BLOCKS.items():
        cell = load(layout, os.path.join(BUILD, gds), name)
        trans = db.DTrans(rotation, db.DVector(x, y))
        top_cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        placed[key] = (cell, trans)

    print("lunba_lna: routing")
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    routes_layout = db.Layout()
    routes_layout.technology_name = "sg13g2"
    routes_cell = routes_layout.create_cell("lunba_lna_routes")
    routes = Routes(routes_layout, routes_cell)
    pins = {key: block_pins(layout, cell, trans) for key, (cell, trans) in placed.items()}
    route_balun(routes)
    route_core(routes, pins)
    route_outputs(routes, pins)
    route_attenuator(routes, pins)
    route_bias(routes, pins)
    route_supplies(routes)

    # flatten the tap, and drop its own texts, which Magic would take for net names
    routes_cell.flatten(-1, True)
    for index in routes_layout.layer_indexes():
        info = routes_layout.get_info(index)
        shapes = routes_cell.shapes(index)
        if (info.layer, info.datatype) == (63, 0):
            shapes.clear()
        for text in [shape for shape in shapes.each() if shape.is_text() and shape.text.string not in routes.nets]:
            shapes.erase(text)
    routes_layout.cleanup()
    routes_path = os.path.join(os.path.dirname(path), "lunba_lna_routes.gds")
    write(routes_layout, routes_cell, routes_path)
    cell = load(layout, routes_path, "lunba_lna_routes")
    top_cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))

    print("lunba_lna: labelling pins")
    top = Canvas(layout, top_cell)
    for net, (name, _, _, (x1, y1, x2, y2)) in ip_pins(pins).items():
        top.pin(name, net, x1, y1, x2, y2)

    # move the lower left corner to the origin, as the LEF has it
    top_cell.transform(db.DTrans(db.DVector(-LEFT, -BOTTOM)))
    box = top_cell.dbbox()
    if (box.left, box.bottom, box.right, box.top) != (0, 0, RIGHT - LEFT, TOP - BOTTOM):
        raise SystemExit(f"lunba_lna: the drawing reaches {box}, past the edges")

    write(layout, top_cell, path)
    lef = {net: (name, direction, use, [db.DBox(x1 - LEFT, y1 - BOTTOM, x2 - LEFT, y2 - BOTTOM)])
           for net, (name, direction, use, (x1, y1, x2, y2)) in ip_pins(pins).items()}
    write_lef(layout, top_cell, lef, os.path.splitext(path)[0] + ".lef")


def ip_pins(pins):
    """Layer, direction, use and box of every pin of the IP, each on an edge."""
    _, gain_lo_x, _ = pin_point(pins, "attenuator", "gain_lo")
    _, pd_x, _ = pin_point(pins, "attenuator", "pd")
    return {
        "rfin": ("TopMetal2", "INPUT", "SIGNAL", (PAD_X - 4, TOP - 1, PAD_X + 4, TOP)),
        "outp": ("TopMetal2", "OUTPUT", "SIGNAL", (RIGHT - 1, PIN_Y - OUT_WIDTH / 2, RIGHT, PIN_Y + OUT_WIDTH / 2)),
        "outn": ("TopMetal2", "OUTPUT", "SIGNAL", (RIGHT - 1, -PIN_Y - OUT_WIDTH / 2, RIGHT, -PIN_Y + OUT_WIDTH / 2)),
        "vdd": ("TopMetal1", "INOUT", "POWER", (RIGHT - 1, -5, RIGHT, 5)),
        "vss": ("TopMetal2", "INOUT", "GROUND", (RIGHT - 1, BUS[0], RIGHT, BUS[1])),
        "ibias": ("Metal4", "INPUT", "SIGNAL", (IBIAS_X - 0.5, BOTTOM, IBIAS_X + 0.5, BOTTOM + 1)),
        "gain_lo": ("Metal3", "INPUT", "SIGNAL", (gain_lo_x + 2.5, BOTTOM, gain_lo_x + 3.5, BOTTOM + 1)),
        "pd": ("Metal5", "INPUT", "SIGNAL", (pd_x + 6.5, BOTTOM, pd_x + 7.5, BOTTOM + 1)),
    }


def write_lef(layout, top_cell, pins, path):
    # size, every pin on its layer, and each used metal obstructed but for its pins
    # Every pin lies on the edge, so a router reaches it from outside.
    box = top_cell.dbbox()
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO %s" % top_cell.name, "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             "  FOREIGN %s 0 0 ;" % top_cell.name,
             "  SIZE %.3f BY %.3f ;" % (box.width(), box.height()), "  SYMMETRY X Y ;"]
    for net, (name, direction, use, rects) in sorted(pins.items()):
        lines += ["  PIN %s" % net, "    DIRECTION %s ;" % direction, "    USE %s ;" % use, "    PORT",
                  "      LAYER %s ;" % name]
        lines += ["        RECT %.3f %.3f %.3f %.3f ;" % (r.left, r.bottom, r.right, r.top) for r in rects]
        lines += ["    END", "  END %s" % net]
    lines.append("  OBS")
    for name in METALS:
        number, datatype = LAYERS[name]
        used = db.Region(top_cell.begin_shapes_rec(layout.layer(number, datatype)))
        if used.is_empty():
            continue
        blocked = db.Region(db.Box(0, 0, round(box.width() / layout.dbu), round(box.height() / layout.dbu)))
        for net, (pin_layer, _, _, rects) in pins.items():
            if pin_layer == name:
                for rect in rects:
                    blocked -= db.Region(rect.to_itype(layout.dbu))
        lines.append("    LAYER %s ;" % name)
        for polygon in blocked.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            rect = polygon.bbox().to_dtype(layout.dbu)
            lines.append("      RECT %.3f %.3f %.3f %.3f ;" % (rect.left, rect.bottom, rect.right, rect.top))
    lines += ["  END", "END %s" % top_cell.name, "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    print("lunba_lna: wrote %s, %d pins" % (path, len(pins)))



if __name__ == "__main__":
    main(build, (1000, 420))
