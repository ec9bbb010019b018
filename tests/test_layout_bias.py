# Tail and replica resistors in the drawn bias block

import ast
import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "lunba_bias.gds"
SCRIPT = ROOT / "layout" / "lunba_bias.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# SG13G2 Process Specification Rev. 1.2, section 2.15, as in tests/test_layout.py:
# 2 mA/um on Metal3 to Metal5 for lines wider than 0.3 um and 0.4 mA a Via3
# or Via4. Via1 and Via2 are held to the same 0.4 mA, because every cut here
# is the same 0.19 um square.
DENSITY_MA_PER_UM = 2.0
WIDE_UM = 0.3
VIA_MA = 0.4

# Both halves' current through the tail at ff_cold, 9.418 mA from the power
# bench (tests/test_layout.py), less the 0.1 mA reference. The replica carries
# the reference, and so does the clamp on nb while pd is high.
TAIL_MA = 9.4
REFERENCE_MA = 0.1

# nets of every poly resistor's contacts and the tail path's geometry, run in KLayout's Python
PROBE = r"""
import json
import sys

import klayout.db as db

CONDUCTORS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
POLY_RESISTOR = (128, 0)

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
dbu = layout.dbu
request = json.load(sys.stdin)


def region(spec):
    index = layout.find_layer(*spec)
    return db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def box(x1, y1, x2, y2):
    return db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))


def um(value):
    return round(value * dbu, 4)


# trace the metal from every port label
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
metals = [l2n.make_polygon_layer(layout.layer(*spec), "metal%d" % index) for index, spec in enumerate(CONDUCTORS)]
cuts = [l2n.make_polygon_layer(layout.layer(*spec), "cut%d" % index) for index, spec in enumerate(CUTS)]
for index, cut in enumerate(cuts):
    l2n.connect(metals[index])
    l2n.connect(metals[index], cut)
    l2n.connect(cut, metals[index + 1])
l2n.connect(metals[-1])
l2n.extract_netlist()

ports, pins = {}, {}
for metal, (number, _) in zip(metals, CONDUCTORS):
    index = layout.find_layer(number, 25)
    if index is None:
        continue
    boxes = [shape.bbox() for shape in top.shapes(layout.find_layer(number, 2)).each() if not shape.is_text()]
    for shape in top.shapes(index).each():
        if shape.is_text():
            point = shape.text.trans.disp.to_p()
            net = l2n.probe_net(metal, point.to_dtype(dbu))
            ports[net.cluster_id if net else None] = shape.text.string
            for bounds in boxes:
                if bounds.contains(point):
                    pins[shape.text.string] = [um(bounds.left), um(bounds.bottom), um(bounds.right), um(bounds.top)]


def port_at(x, y):
    net = l2n.probe_net(metals[0], db.DPoint(x, y))
    return ports.get(net.cluster_id) if net else None


# each resistor body with the port on the Metal1 contact at either end
contacts = region((8, 0))
bodies = []
for polygon in region(POLY_RESISTOR).each():
    bounds = polygon.bbox()
    x1, y1, x2, y2 = um(bounds.left), um(bounds.bottom), um(bounds.right), um(bounds.top)
    ends = {}
    for side, probe in (("below", box(x1, y1 - 0.5, x2, y1)), ("above", box(x1, y2, x2, y2 + 0.5)),
                        ("left", box(x1 - 0.5, y1, x1, y2)), ("right", box(x2, y1, x2 + 0.5, y2))):
        piece = contacts & probe
        if not piece.is_empty():
            centre = piece.bbox().center()
            ends[side] = port_at(um(centre.x), um(centre.y))
    bodies.append({"box": [x1, y1, x2, y2], "ends": ends})


def cross_sections(probe):
    # width of the metal on the band's centre line, at every change along the run
    metal = region(tuple(probe["layer"]))
    (low, high), (start, end) = probe["band"], probe["run"]
    centre, reach = (low + high) / 2, 40.0
    along_x = probe["axis"] == "x"
    if along_x:
        area = box(start, centre - reach, end, centre + reach)
    else:
        area = box(centre - reach, start, centre + reach, end)
    metal = metal & area
    marks = {start, end}
    for polygon in metal.each():
        for point in polygon.each_point_hull():
            value = um(point.x if along_x else point.y)
            if start < value < end:
                marks.add(value)
    marks = sorted(marks)
    widths = []
    for a, b in zip(marks, marks[1:]):
        where = (a + b) / 2
        cut = box(where - 0.001, centre - reach, where + 0.001, centre + reach) if along_x else \
            box(centre - reach, where - 0.001, centre + reach, where + 0.001)
        width = 0.0
        for polygon in (metal & cut).each():
            bounds = polygon.bbox()
            lower, upper = (bounds.bottom, bounds.top) if along_x else (bounds.left, bounds.right)
            if um(lower) <= centre <= um(upper):
                width = um(upper - lower)
        widths.append([where, width])
    return widths


result = {"bodies": bodies, "pins": pins, "widths": [], "vias": []}
for probe in request["widths"]:
    result["widths"].append(dict(probe, sections=cross_sections(probe)))
for item in request["vias"]:
    found = region(tuple(item["layer"])) & box(*item["box"])
    result["vias"].append(dict(item, count=found.count()))
print(json.dumps(result))
"""


def layout_tables():
    # read the drawing's tables without KLayout
    tables = {}
    for node in ast.parse(SCRIPT.read_text()).body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            try:
                tables[node.targets[0].id] = ast.literal_eval(node.value)
            except ValueError:
                pass
    return tables


def requests(tables):
    tail_x = (tables["TAIL_BODY"][0], tables["TAIL_BODY"][0] + 45.0)
    body_y = (tables["TAIL_BODY"][1], tables["TAIL_BODY"][1] + 1.0)
    pin_x = tables["TAIL_PIN_X"]
    plate_y = [body_y[1] + 0.13, tables["TAIL_PAD_TOP"]]
    spine_right = tables["COLUMN_X"][1] + tables["BIG_PLATE"][0]
    height = tables["HEIGHT"]

    # The plate spreads the tail's current along the resistor's width, so each
    # side of the pin strip carries its share.
    widths = [
        {"name": "tail strip to the pin", "layer": [30, 0], "axis": "y", "band": list(pin_x),
         "run": [tables["TAIL_PAD_TOP"], height], "current_ma": TAIL_MA},
        {"name": "tail plate left of the strip", "layer": [30, 0], "axis": "x", "band": plate_y,
         "run": [tail_x[0] + 0.1, pin_x[0]], "current_ma": TAIL_MA * (pin_x[0] - tail_x[0]) / 45.0},
        {"name": "tail plate right of the strip", "layer": [30, 0], "axis": "x", "band": plate_y,
         "run": [pin_x[1], tail_x[1] - 0.1], "current_ma": TAIL_MA * (tail_x[1] - pin_x[1]) / 45.0},
        {"name": "vss strap to the spine", "layer": [67, 0], "axis": "x", "band": list(tables["VSS_STRAP_Y"]),
         "run": [spine_right, tail_x[0]], "current_ma": TAIL_MA},
        {"name": "nr line", "layer": [30, 0], "axis": "y", "band": list(tables["NR_LINE_X"]),
         "run": [body_y[1] + 1.2, height], "current_ma": REFERENCE_MA},
        {"name": "nb line", "layer": [30, 0], "axis": "y", "band": list(tables["NB_LINE_X"]),
         "run": [tables["CLAMP_XY"][1], height], "current_ma": REFERENCE_MA},
    ]

    # vias of the tail path, and the replica's own
    pad = [tail_x[0], tables["VSS_PAD_BOTTOM"], tail_x[1], tables["VSS_STRAP_Y"][1]]
    nr_x = tables["NR_LINE_X"]
    vias = [
        {"name": "Via1 on the tail contact", "layer": [19, 0],
         "box": [tail_x[0], body_y[1], tail_x[1], body_y[1] + 0.5]},
        {"name": "Via2 under the tail plate", "layer": [29, 0],
         "box": [tail_x[0], body_y[1], tail_x[1], plate_y[1]]},
        {"name": "Via1 on the vss contact", "layer": [19, 0],
         "box": [tail_x[0], body_y[0] - 0.5, tail_x[1], body_y[0]]},
    ] + [{"name": "%s on the vss pad" % name, "layer": [number, 0], "box": pad}
         for name, number in (("Via2", 29), ("Via3", 49), ("Via4", 66))]
    for item in vias:
        item["current_ma"] = TAIL_MA
    vias += [{"name": "%s on the replica contact" % name, "layer": [number, 0], "current_ma": REFERENCE_MA,
              "box": [nr_x[0], body_y[1], nr_x[1], body_y[1] + 1.2]} for name, number in (("Via1", 19), ("Via2", 29))]
    return {"widths": widths, "vias": vias}


@pytest.fixture(scope="module")
def measured():
    assert GDS.exists(), "%s is missing: run make layout first" % GDS
    tables = layout_tables()
    print("probing %s in %s" % (GDS.name, PYTHON_EXE))
    result = subprocess.run([PYTHON_EXE, "-c", PROBE, str(GDS)], input=json.dumps(requests(tables)),
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return tables, json.loads(result.stdout)


def body_on(result, port):
    # the one resistor body with this port on one end and vss on the other
    found = [body for body in result["bodies"] if sorted(map(str, body["ends"].values())) == sorted([port, "vss"])]
    assert len(found) == 1, "%s: %s" % (port, found)
    return found[0]


def direction(body, port):
    # side of the body where the current enters, from the port
    return [side for side, name in body["ends"].items() if name == port][0]


def test_replica_beside_tail(measured):
    tables, result = measured
    tail, replica = body_on(result, "tail"), body_on(result, "nr")
    print("tail body %s, replica body %s" % (tail["box"], replica["box"]))

    # current runs across the contacts, so the length is the span between them
    entry = direction(tail, "tail")
    assert entry == direction(replica, "nr"), "the replica's current runs the other way"
    assert entry in ("above", "below")
    tail_span, replica_span = (tail["box"][1], tail["box"][3]), (replica["box"][1], replica["box"][3])
    assert replica_span == pytest.approx(tail_span, abs=1e-3), "the replica is not the tail's length or row"

    # side by side in the same row, nothing wider than a resistor's margins between them
    gap = replica["box"][0] - tail["box"][2]
    print("segment length %.3f um, current entering from %s, gap %.3f um"
          % (tail_span[1] - tail_span[0], entry, gap))
    assert 0.0 < gap < 3.0

    # widths at 90 to 1, the mirror ratio of the core's halves to its replica, times two
    ratio = (tail["box"][2] - tail["box"][0]) / (replica["box"][2] - replica["box"][0])
    print("width ratio %.2f" % ratio)
    assert ratio == pytest.approx(90.0, abs=1e-3)


def test_dc_paths_within_current_density(measured):
    tables, result = measured
    misses = []
    print("%-30s %9s %10s %10s" % ("item", "width um", "current mA", "limit mA"))
    for item in result["widths"]:
        assert item["sections"], item["name"]
        where, width = min(item["sections"], key=lambda section: section[1])
        limit = width * DENSITY_MA_PER_UM
        print("%-30s %9.3f %10.3f %10.3f" % (item["name"], width, item["current_ma"], limit))
        if width <= WIDE_UM or limit < item["current_ma"]:
            misses.append("%s: %.3f um at %.2f carries %.1f mA" % (item["name"], width, where, item["current_ma"]))
    for item in result["vias"]:
        limit = item["count"] * VIA_MA
        print("%-30s %4d vias %10.3f %10.3f" % (item["name"], item["count"], item["current_ma"], limit))
        if limit < item["current_ma"]:
            misses.append("%s: %d vias for %.1f mA" % (item["name"], item["count"], item["current_ma"]))
    assert not misses, "\n".join(misses)


def test_tail_and_vss_pins_carry_the_tail(measured):
    tables, result = measured
    for name in ("tail", "vss"):
        x1, y1, x2, y2 = result["pins"][name]
        on_edge = min(x1, y1) == 0.0 or x2 == tables["WIDTH"] or y2 == tables["HEIGHT"]
        width = (x2 - x1) if y1 == 0.0 or y2 == tables["HEIGHT"] else (y2 - y1)
        print("%s pin %.2f um wide along the edge, limit %.1f mA" % (name, width, width * DENSITY_MA_PER_UM))
        assert on_edge
        assert width * DENSITY_MA_PER_UM >= TAIL_MA
