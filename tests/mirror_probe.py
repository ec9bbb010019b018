# Mirror measurements of a drawn block

import json
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# GDS layers as (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "PolyRes": (128, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# run in KLayout's Python: shapes, their mirror about y = 0 and the pins
SCRIPT = r"""
import json
import sys

import klayout.db as db

layers = json.loads(sys.argv[2])
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
dbu = layout.dbu
mirror = db.Trans(db.Trans.M0)


def region(spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def asymmetry(shapes):
    return (shapes ^ shapes.transformed(mirror)).area() * dbu * dbu


def boxes(shapes):
    return [[round(value * dbu, 4) for value in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)]
            + [p.is_box()] for p in shapes.each()]


result = {"cell": top.name, "layers": {}}
bounds = top.dbbox()
result["bbox"] = [bounds.left, bounds.bottom, bounds.right, bounds.top]
for name, spec in layers.items():
    shapes = region(spec)
    result["layers"][name] = {"polygons": boxes(shapes), "asymmetric_um2": asymmetry(shapes)}
upper = region(layers["Metal5"]) + region(layers["TopMetal1"])
result["upper_metals_asymmetric_um2"] = asymmetry(upper.merged())

# pair every port text with the pin box under it
result["pins"] = {}
for name, (number, _) in layers.items():
    texts = layout.find_layer(number, 25)
    pins = layout.find_layer(number, 2)
    if texts is None or pins is None:
        continue
    for text in top.shapes(texts).each():
        if not text.is_text():
            continue
        point = text.text.trans.disp
        for pin in top.shapes(pins).each():
            if pin.is_box() and pin.box.contains(point):
                box = pin.dbox
                result["pins"].setdefault(text.text.string, []).append(
                    {"layer": name, "box": [box.left, box.bottom, box.right, box.top]})
print(json.dumps(result))
"""


def measure(gds):
    assert gds.exists(), "%s is missing: run make layout first" % gds
    print("measuring %s and its mirror about y = 0" % gds.name)
    run = subprocess.run([PYTHON_EXE, "-c", SCRIPT, str(gds), json.dumps(LAYERS)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return json.loads(run.stdout)


def mirror_box(box):
    x1, y1, x2, y2 = box
    return [x1, -y2, x2, -y1]


def on_edge(box, bbox, edge):
    index = {"left": 0, "bottom": 1, "right": 2, "top": 3}[edge]
    return abs(box[index] - bbox[index]) < 1e-6


def schematic_size(block, instance):
    """Width and length in um of one device of a block's schematic."""
    for line in (ROOT / "circuits" / f"{block}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] == instance:
            sizes = dict(word.split("=") for word in words if "=" in word)
            return float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u"))
    raise AssertionError(f"{block} has no {instance}")
