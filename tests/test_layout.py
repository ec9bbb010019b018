# Current density in the drawn core

import ast
import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "lunba_core.gds"
SCRIPT = ROOT / "layout" / "lunba_core.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# SG13G2 Process Specification Rev. 1.2, section 2.15, for 11 years at 105 C:
# JMAXM3 to JMAXM5 for lines wider than 0.3 um, and JMAXVIA3 and JMAXVIA4.
DENSITY_MA_PER_UM = {"Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0}
WIDE_UM = 0.3
VIA_MA = {"Via3": 0.4, "Via4": 0.4}

# Each half's current at ff_cold. `signoff sim signoff/lunba.toml power
# --corner ff_cold --samples 0` on the extracted core gives 12.431 mW at
# 1.32 V, which is 9.418 mA, and less the 0.1 mA reference each half draws
# 4.66 mA.
HALF_MA = 4.66

# GDS measurements, run in KLayout's Python
PROBE = r"""
import json
import sys

import klayout.db as db

LAYERS = {"Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0)}
TEXTS = {"Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
dbu = layout.dbu
cache = {}


def region(name):
    if name not in cache:
        index = layout.find_layer(*LAYERS[name])
        cache[name] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    return cache[name]


def box(x1, y1, x2, y2):
    return db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))


def narrowest(probe):
    # slice the metal across the run between every pair of vertices
    # The shapes are Manhattan, so the cross-section is constant in between.
    (low, high), (start, end) = probe["band"], probe["run"]
    centre = (low + high) / 2
    along_x = probe["axis"] == "x"
    reach = 30.0
    if along_x:
        metal = region(probe["layer"]) & box(start, centre - reach, end, centre + reach)
    else:
        metal = region(probe["layer"]) & box(centre - reach, start, centre + reach, end)
    cuts = {start, end}
    for polygon in metal.each():
        for point in polygon.each_point_hull():
            value = (point.x if along_x else point.y) * dbu
            if start < value < end:
                cuts.add(value)
    cuts = sorted(cuts)
    worst = None
    for a, b in zip(cuts, cuts[1:]):
        where = (a + b) / 2
        if along_x:
            piece = metal & box(where - dbu, centre - reach, where + dbu, centre + reach)
        else:
            piece = metal & box(centre - reach, where - dbu, centre + reach, where + dbu)
        width = 0.0
        for polygon in piece.each():
            bounds = polygon.bbox()
            lower, upper = (bounds.bottom, bounds.top) if along_x else (bounds.left, bounds.right)
            if lower * dbu <= centre <= upper * dbu:
                width = (upper - lower) * dbu
        if worst is None or width < worst[0]:
            worst = (width, where)
    return worst


def labels(probe):
    (low, high), (start, end) = probe["band"], probe["run"]
    if probe["axis"] == "x":
        area = db.Box(round(start / dbu), round(low / dbu), round(end / dbu), round(high / dbu))
    else:
        area = db.Box(round(low / dbu), round(start / dbu), round(high / dbu), round(end / dbu))
    found = []
    index = layout.find_layer(*TEXTS[probe["layer"]])
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text() and area.contains(shape.text.trans.disp.to_p()):
                found.append(shape.text.string)
    return sorted(found)


def vias(landing):
    x1, y1, x2, y2 = landing["box"]
    cuts = region(landing["layer"]) & box(x1, y1, x2, y2)
    return cuts.count(), sorted({round(polygon.bbox().center().x * dbu, 3) for polygon in cuts.each()})


request = json.load(sys.stdin)
result = {"widths": [], "landings": []}
for probe in request["widths"]:
    width, where = narrowest(probe)
    result["widths"].append(dict(probe, width_um=width, at_um=where, labels=labels(probe)))
for landing in request["landings"]:
    count, columns = vias(landing)
    result["landings"].append(dict(landing, count=count, columns=columns))
print(json.dumps(result))
"""

# metal connectivity from each port label, run in KLayout's Python
NETS = r"""
import json
import sys

import klayout.db as db

CONDUCTORS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0)]

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
metals = [l2n.make_polygon_layer(layout.layer(*spec), "metal%d" % (index + 1))
          for index, spec in enumerate(CONDUCTORS)]
cuts = [l2n.make_polygon_layer(layout.layer(*spec), "via%d" % (index + 1)) for index, spec in enumerate(CUTS)]

# join each metal to the next through its vias
for index, cut in enumerate(cuts):
    l2n.connect(metals[index])
    l2n.connect(metals[index], cut)
    l2n.connect(cut, metals[index + 1])
l2n.connect(metals[-1])
l2n.extract_netlist()

# find the net under each port label
ports = {}
for metal, (number, _) in zip(metals, CONDUCTORS):
    index = layout.find_layer(number, 25)
    if index is None:
        continue
    for shape in top.shapes(index).each():
        if shape.is_text():
            net = l2n.probe_net(metal, shape.text.trans.disp.to_p().to_dtype(layout.dbu))
            ports.setdefault(shape.text.string, []).append(None if net is None else net.cluster_id)
print(json.dumps(ports))
"""
PORTS = ["gp", "gn", "sp", "sn", "outp", "outn", "nb", "nr", "cg", "vdd", "vss"]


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


def mirrored(net):
    return net[:-1] + {"p": "n", "n": "p"}[net[-1]]


def flip(band):
    return (-band[1], -band[0])


def requests(tables):
    # The gate trunks carry no DC, and nb and nr only the 0.1 mA reference.
    trunks, jumpers = tables["TRUNKS"], tables["JUMPERS"]
    x0, y0 = tables["CASCODE_X"], tables["CASCODE_Y"]
    run = (tables["TRUNK_LEFT"], tables["TRUNK_RIGHT"])
    widths, landings = [], []

    # source and drain trunks, upper as drawn and lower as the mirror
    for net in ("sp", "sn", "dp", "dn"):
        for row, name, band in (("upper", net, trunks[net]), ("lower", mirrored(net), flip(trunks[net]))):
            widths.append({"name": "%s trunk of the %s row" % (name, row), "net": name, "layer": "Metal4",
                           "axis": "x", "band": band, "run": run, "kind": "trunk"})

    # source and drain jumpers, the n-side ones turned by 180 degrees
    strap = (y0 + tables["CASCODE_SOURCE_BAR"][0], y0 + tables["CASCODE_SOURCE_BAR"][1])
    for net, top, share in (("sp", trunks["sp"][1], "row"), ("dp", strap[1], "half")):
        bottom = -trunks[mirrored(net)][1]
        for name, turn in ((net, 1), (mirrored(net), -1)):
            band = tuple(sorted((turn * jumpers[net][0], turn * jumpers[net][1])))
            span = tuple(sorted((turn * bottom, turn * top)))
            widths.append({"name": "%s jumper" % name, "net": name, "layer": "Metal5", "axis": "y",
                           "band": band, "run": span, "share": share, "kind": "jumper"})

            # landings: lower trunk, upper trunk and, for the drains, the cascode
            places = [(flip(trunks[mirrored(net)]), "Via4", "row"), (trunks[net], "Via4", "row")]
            if net == "dp":
                places += [(strap, "Via4", "half"), (strap, "Via3", "half")]
            for rows, layer, carried in places:
                rows = tuple(sorted((turn * rows[0], turn * rows[1])))
                landings.append({"name": "%s jumper, %s at y %.2f" % (name, layer, rows[0]), "layer": layer,
                                 "box": [band[0], rows[0], band[1], rows[1]], "share": carried})

    # cascode bars and output exits, the lower half mirrored
    bars_x = (x0 + tables["CASCODE_BARS_X"][0], x0 + tables["CASCODE_BARS_X"][1])
    exit_x = (x0 + tables["CASCODE_EXIT"][0], x0 + tables["CASCODE_EXIT"][1])
    # The lower cascode is fed by the n-side drain jumper, which is turned.
    for side, sign in (("p", 1), ("n", -1)):
        strap_x = tuple(sorted((sign * jumpers["dp"][0], sign * jumpers["dp"][1])))
        for bar, feed, kind in (("CASCODE_SOURCE_BAR", strap_x, "source"),
                                ("CASCODE_DRAIN_BAR", exit_x, "drain")):
            rows = (y0 + tables[bar][0], y0 + tables[bar][1])
            band = rows if sign > 0 else flip(rows)
            widths.append({"name": "cascode %s bar, %s side" % (kind, side), "net": kind, "layer": "Metal3",
                           "axis": "x", "band": band, "run": bars_x, "feed": feed, "kind": "bar"})
            landings.append({"name": "cascode %s strips, %s side" % (kind, side), "layer": "Via2",
                             "box": [bars_x[0], band[0], bars_x[1], band[1]], "share": "none"})
        drains_top = y0 + tables["CASCODE_DRAIN_BAR"][1]
        span = (drains_top, tables["RING"][3]) if sign > 0 else flip((drains_top, tables["RING"][3]))
        widths.append({"name": "out%s exit" % side, "net": "out" + side, "layer": "Metal3", "axis": "y",
                       "band": exit_x, "run": span, "share": "half", "kind": "exit"})
    return {"widths": widths, "landings": landings}


@pytest.fixture(scope="module")
def measured():
    assert GDS.exists(), "%s is missing: run make layout first" % GDS
    tables = layout_tables()
    print("measuring the trunks of %s in %s" % (GDS.name, PYTHON_EXE))
    result = subprocess.run([PYTHON_EXE, "-c", PROBE, str(GDS)], input=json.dumps(requests(tables)),
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return tables, json.loads(result.stdout)


def devices_on(tables, net):
    # input devices of one half whose source or drain lands on this trunk
    row = tables["UPPER_ROW"]
    upper = sum(1 for _, gate, source, drain in row if net in (source, drain))
    lower = sum(1 for _, gate, source, drain in row if net in (mirrored(source), mirrored(drain)))
    return upper, lower


def share_of_half(tables, item, bars):
    """Part of the half's current that the narrowest place of an item carries."""
    half_devices = sum(1 for _, gate, _, _ in tables["UPPER_ROW"] if gate == "gp") * 2
    if item["kind"] == "trunk":
        # A trunk with its net's label carries the whole half out; any other
        # carries only its own row's devices to a jumper.
        if item["net"] in item["labels"]:
            return 1.0
        upper, lower = devices_on(tables, item["net"])
        mine = upper if "upper" in item["name"] else lower
        return mine / half_devices
    if item["kind"] == "bar":
        # Each strip feeds at most two fingers, and the bar carries at most the
        # strips on one side of its feed.
        columns = bars[item["name"]]
        left = sum(1 for x in columns if x < item["feed"][0])
        right = sum(1 for x in columns if x > item["feed"][1])
        fingers = int(tables["CASCODE_DEVICE"][1]["ng"])
        return min(1.0, 2 * max(left, right) / fingers)
    return carried(tables, item["share"])


def carried(tables, share):
    # A jumper from a row's own trunk carries that row's devices.
    if share == "half":
        return 1.0
    half_devices = sum(1 for _, gate, _, _ in tables["UPPER_ROW"] if gate == "gp") * 2
    return max(max(devices_on(tables, net)) for net in ("sp", "sn", "dp", "dn")) / half_devices


def strip_columns(result):
    bars = {}
    for landing in result["landings"]:
        if landing["layer"] == "Via2":
            bars[landing["name"].replace("strips", "bar")] = landing["columns"]
    return bars


def test_trunks_within_current_density(measured):
    tables, result = measured
    bars = strip_columns(result)
    misses = []
    print("%-32s %-7s %9s %7s %10s %10s" % ("trunk", "layer", "width um", "share", "current mA", "limit mA"))
    for item in result["widths"]:
        share = share_of_half(tables, item, bars)
        current = share * HALF_MA
        width = item["width_um"]
        limit = width * DENSITY_MA_PER_UM[item["layer"]]
        print("%-32s %-7s %9.3f %7.2f %10.3f %10.3f" % (item["name"], item["layer"], width, share, current, limit))
        if width <= WIDE_UM or limit < current:
            misses.append("%s: %.3f um at %.2f carries %.3f mA, limit %.3f mA"
                          % (item["name"], width, item["at_um"], current, limit))
    assert not misses, "\n".join(misses)


def test_every_trunk_was_found(measured):
    tables, result = measured
    print("checking that every probe met its metal and that each label sits on its trunk")
    names = [item["name"] for item in result["widths"]]
    assert len(names) == 18
    for item in result["widths"]:
        assert item["width_um"] > 0, item["name"]
    labelled = sorted(item["name"] for item in result["widths"] if item["kind"] == "trunk" and item["labels"])
    assert labelled == ["sn trunk of the lower row", "sp trunk of the upper row"]


def test_cascode_bars_read_every_strip(measured):
    tables, result = measured
    fingers = int(tables["CASCODE_DEVICE"][1]["ng"])
    print("counting the cascode's strips under its bars")
    for side in ("p", "n"):
        sources = strip_columns(result)["cascode source bar, %s side" % side]
        drains = strip_columns(result)["cascode drain bar, %s side" % side]
        assert len(sources) + len(drains) == fingers + 1


def test_jumper_vias_within_rule(measured):
    tables, result = measured
    misses = []
    for landing in result["landings"]:
        if landing["layer"] == "Via2":
            continue
        current = carried(tables, landing["share"]) * HALF_MA
        limit = landing["count"] * VIA_MA[landing["layer"]]
        print("%-36s %3d vias, %.3f mA, limit %.3f mA" % (landing["name"], landing["count"], current, limit))
        if limit < current:
            misses.append("%s: %d vias for %.3f mA" % (landing["name"], landing["count"], current))
    assert not misses, "\n".join(misses)


def test_halves_are_mirror_images(measured):
    tables, result = measured
    print("comparing each upper trunk with its mirror")
    widths = {item["name"]: item["width_um"] for item in result["widths"]}
    for net in ("sp", "sn", "dp", "dn"):
        assert widths["%s trunk of the upper row" % net] == pytest.approx(
            widths["%s trunk of the lower row" % mirrored(net)], abs=1e-3)
    for net in ("sp", "dp"):
        assert widths["%s jumper" % net] == pytest.approx(widths["%s jumper" % mirrored(net)], abs=1e-3)


def test_every_port_has_its_own_net():
    assert GDS.exists(), "%s is missing: run make layout first" % GDS
    print("tracing the metal under each port label of %s" % GDS.name)
    result = subprocess.run([PYTHON_EXE, "-c", NETS, str(GDS)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    ports = json.loads(result.stdout)
    assert sorted(ports) == sorted(PORTS)

    # check that no two ports share metal, cg and vdd above all
    owners = {}
    for name in PORTS:
        assert len(ports[name]) == 1 and ports[name][0] is not None, "%s: %s" % (name, ports[name])
        net = ports[name][0]
        assert net not in owners, "%s is shorted to %s" % (name, owners[net])
        owners[net] = name
    print("%d ports on %d nets" % (len(PORTS), len(owners)))
