# Mirror symmetry of the drawn attenuator

import ast
import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "lunba_attenuator.gds"
SCRIPT = ROOT / "layout" / "lunba_attenuator.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

PIN_LAYERS = {30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}
NEAR_AXIS_UM = 5.0

# drawn shapes and pins, run in KLayout's Python
PROBE = r"""
import json
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
feed_x = float(sys.argv[2])
top = layout.top_cell()
dbu = layout.dbu
bounds = top.bbox()
arms = db.Region(db.Box(bounds.left, bounds.bottom, round(feed_x / dbu), bounds.top))

# compare every drawn layer left of the feed column with its mirror about y = 0
layers = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 0:
        continue
    drawn = db.Region(top.begin_shapes_rec(index)).merged() & arms
    if drawn.is_empty():
        continue
    mismatch = drawn ^ drawn.transformed(db.Trans(db.Trans.M0))
    places = [[round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top)]
              for box in (polygon.bbox() for polygon in mismatch.each())][:5]
    layers.append({"layer": "%d/%d" % (info.layer, info.datatype), "area_um2": drawn.area() * dbu * dbu,
                   "mismatch_um2": mismatch.area() * dbu * dbu, "places": places})

# pin boxes under each label
pins = {}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 2:
        continue
    boxes = [shape.box for shape in top.shapes(index).each() if shape.is_box()]
    for shape in top.shapes(index).each():
        if shape.is_text():
            point = shape.text.trans.disp
            for box in boxes:
                if box.contains(point):
                    pins.setdefault(shape.text.string, []).append(
                        {"layer": info.layer, "box": [box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu]})
outline = [bounds.left * dbu, bounds.bottom * dbu, bounds.right * dbu, bounds.top * dbu]
print(json.dumps({"layers": layers, "pins": pins, "outline": outline}))
"""


def layout_tables():
    # read the drawing's plain tables without KLayout
    tables = {}
    for node in ast.parse(SCRIPT.read_text()).body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            try:
                tables[node.targets[0].id] = ast.literal_eval(node.value)
            except ValueError:
                pass
    return tables


@pytest.fixture(scope="module")
def measured():
    assert GDS.exists(), "%s is missing: run make layout first" % GDS
    feed_x = layout_tables()["FEED_X"]
    print("comparing %s with its mirror left of x = %g um in %s" % (GDS.name, feed_x, PYTHON_EXE))
    result = subprocess.run([PYTHON_EXE, "-c", PROBE, str(GDS), str(feed_x)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def test_arms_are_mirror_images(measured):
    # Only the feed column, right of FEED_X, may differ: it holds the gate
    # feeds, the pull-down's terminals and the pins of gain_lo, pd and vss.
    print("%-8s %12s %14s" % ("layer", "area um2", "mismatch um2"))
    misses = []
    for item in measured["layers"]:
        print("%-8s %12.2f %14.4f" % (item["layer"], item["area_um2"], item["mismatch_um2"]))
        if item["mismatch_um2"] > 0:
            misses.append("%s: %.4f um2 differs from its mirror, first at %s"
                          % (item["layer"], item["mismatch_um2"], item["places"]))
    assert not misses, "\n".join(misses)


def test_every_arm_layer_was_compared(measured):
    # switch, resistors, buses, coupler plates and gate lines
    compared = {item["layer"] for item in measured["layers"]}
    print("compared layers: %s" % " ".join(sorted(compared)))
    for layer in ("1/0", "5/0", "6/0", "8/0", "10/0", "30/0", "50/0", "67/0", "36/0", "126/0"):
        assert layer in compared, layer


def test_rf_pins_are_mirrored(measured):
    pins = measured["pins"]
    left, bottom, right, top = measured["outline"]
    print("outline %.2f x %.2f um" % (right - left, top - bottom))
    for upper, lower in (("gp", "gn"), ("outp", "outn")):
        assert len(pins[upper]) == 1 and len(pins[lower]) == 1, (upper, lower)
        a, b = pins[upper][0], pins[lower][0]
        print("%s %s %s, %s %s" % (upper, PIN_LAYERS[a["layer"]], a["box"], lower, b["box"]))
        assert a["layer"] == b["layer"]
        x1, y1, x2, y2 = a["box"]
        assert b["box"] == pytest.approx([x1, -y2, x2, -y1], abs=1e-3)
        assert y2 == pytest.approx(top, abs=1e-3)
    middle = (left + right) / 2
    assert sum(pins["gp"][0]["box"][0::2]) / 2 < middle < sum(pins["outp"][0]["box"][0::2]) / 2


def test_control_pins_on_the_right_edge(measured):
    pins = measured["pins"]
    right = measured["outline"][2]
    for name in ("gain_lo", "pd", "vss"):
        assert len(pins[name]) == 1, name
        pin = pins[name][0]
        x1, y1, x2, y2 = pin["box"]
        print("%s %s %s" % (name, PIN_LAYERS[pin["layer"]], pin["box"]))
        assert x2 == pytest.approx(right, abs=1e-3)
        assert pin["layer"] in (30, 50, 67)
        assert -NEAR_AXIS_UM <= y1 and y2 <= NEAR_AXIS_UM
