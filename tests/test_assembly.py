# Wires of the assembled LNA

import glob
import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from lunba.wide_metal import INDUCTOR, close_pairs

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "lunba_lna.gds"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# Current of each DC-carrying wire at ff_cold: a whole half in each source and
# output wire, both halves in the tail (the power bench gives 9.418 mA at
# 1.32 V on the extracted core, as tests/test_layout.py notes).
CURRENT_MA = {"sp": 4.66, "sn": 4.66, "outp": 4.66, "outn": 4.66, "tail": 9.42}

# SG13G2 Process Specification Rev. 1.2, section 2.15: 2 mA/um for Metal3 to
# Metal5. The top metals allow more, and are held to the same figure here.
DENSITY_MA_PER_UM = 2.0

PAIRS = [("gp", "gn"), ("sp", "sn"), ("outp", "outn")]

COILS = ("lunba_balun", "lunba_ldeg", "lunba_lload")

# Depth to which a route may land on a coil's lead inside its marker
LANDING_UM = 10.0

# traced nets, run in KLayout's Python
PROBE = r"""
import json
import sys

sys.path.insert(0, sys.argv[1])
import klayout.db as db
from lunba_lna_nets import check

problems, routed = check(sys.argv[2], sys.argv[3], sys.argv[4:])
layout = db.Layout()
layout.read(sys.argv[2])
dbu = layout.dbu
pairs = {"gp": "gn", "sp": "sn", "outp": "outn"}
currents = json.loads(sys.stdin.read())
report = {"problems": problems, "narrow": {}, "asymmetric": {}}

# narrowest wire of each DC net, in um
for net, milliamps in currents.items():
    need = milliamps / 2.0
    for layer, region in routed.get(net, {}).items():
        narrow = region.merged().width_check(round(need / dbu))
        if not narrow.is_empty():
            report["narrow"].setdefault(net, []).append(layer)

# each p-side wire against its n-side mirror about the axis, where the core sits
top = layout.top_cell()
axis = [inst.dcplx_trans.disp.y for inst in top.each_inst() if inst.cell.name == "lunba_core"][0]
for p, n in pairs.items():
    for layer in sorted(set(routed.get(p, {})) | set(routed.get(n, {}))):
        upper = routed.get(p, {}).get(layer, db.Region())
        lower = routed.get(n, {}).get(layer, db.Region())
        flip = db.Trans(db.Trans.M0, db.Vector(0, round(2 * axis / dbu)))
        differ = (upper.transformed(flip) ^ lower).merged()
        if not differ.is_empty():
            report["asymmetric"].setdefault(p + "/" + n, []).append(
                [layer, round(differ.area() * dbu * dbu, 2)])
print(json.dumps(report))
"""


@pytest.fixture(scope="module")
def report():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing: run make layout")
    netlists = sorted(glob.glob(str(ROOT / "circuits" / "*.spice"))) + \
        sorted(glob.glob(str(ROOT / "build" / "passives" / "*.spice")))
    print("tracing the assembly's nets")
    result = subprocess.run(
        [PYTHON_EXE, "-c", PROBE, str(ROOT / "layout"), str(GDS), str(ROOT / "circuits" / "lunba_lna.spice")]
        + netlists, input=json.dumps(CURRENT_MA), capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout.strip().splitlines()[-1])


def test_nets_match_the_schematic(report):
    # every wire joins exactly the block pins of one net of lunba_lna
    assert report["problems"] == []


@pytest.mark.parametrize("net", sorted(CURRENT_MA))
def test_dc_wires_are_wide_enough(report, net):
    assert report["narrow"].get(net, []) == []


@pytest.mark.parametrize("pair", ["/".join(pair) for pair in PAIRS])
def test_pairs_are_mirror_images(report, pair):
    assert report["asymmetric"].get(pair, []) == []


@pytest.fixture(scope="module")
def assembly():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing: run make layout")
    layout = db.Layout()
    layout.read(str(GDS))
    return layout


def test_wide_lines_keep_their_space(assembly):
    found = close_pairs(assembly)
    print(f"{len(found)} gaps under 5 um beside a wide TopMetal2 line outside the coils' markers")
    assert found == []


def test_coil_markers_hold_no_route(assembly):
    # every other cell's metal stays out of the markers, but for its landings on the leads
    layout = assembly
    top = layout.top_cell()
    marker = db.Region(top.begin_shapes_rec(layout.layer(*INDUCTOR))).merged()
    assert marker.count() == len(COILS)
    deep = marker.sized(-round(LANDING_UM / layout.dbu))
    found = []
    for instance in top.each_inst():
        if instance.cell.name in COILS:
            continue
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if (info.layer, info.datatype) == INDUCTOR or info.datatype != 0:
                continue
            metal = db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.cplx_trans)
            inside = metal & deep
            if not inside.is_empty():
                found.append((instance.cell.name, info.layer, str(inside.bbox().to_dtype(layout.dbu))))
    print("metal deep in a marker:", found)
    assert found == []
