# Merge of extracted fingers into drawn cells

import json
import subprocess
import sys
from pathlib import Path

import pytest

from lunba import extracted
from lunba.extracted import MergeError

ROOT = Path(__file__).resolve().parents[1]

# two 3-finger cells that share every net, one 2-finger cascode and a dummy
CELLS = [
    {"name": "XA1", "model": "sg13_lv_nmos", "nets": ["d", "g", "s", "vss"], "w_um": 6.0, "l_um": 0.13,
     "ng": 3, "rfmode": 1},
    {"name": "XA2", "model": "sg13_lv_nmos", "nets": ["d", "g", "s", "vss"], "w_um": 6.0, "l_um": 0.13,
     "ng": 3, "rfmode": 1},
    {"name": "XB", "model": "sg13_lv_nmos", "nets": ["out", "vdd", "d", "vss"], "w_um": 4.0, "l_um": 0.13,
     "ng": 2, "rfmode": 0},
    {"name": "XD1", "model": "sg13_lv_nmos", "nets": ["vss"] * 4, "w_um": 2.0, "l_um": 0.13,
     "ng": 1, "rfmode": None},
]

MAGIC = """* cell, extracted by Magic
.subckt cell g s out vdd
+ vss
X0 d g s vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.7p ps=5.4u w=2u l=0.13u pre_layout=0 rfmode=1
X1 s g d vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0 rfmode=1
X2 d g s vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0 rfmode=1
X3 out vdd d vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.7p ps=5.4u w=2u l=0.13u pre_layout=0
X4 s g d vss sg13_lv_nmos ad=0.7p pd=5.4u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0 rfmode=1
X5 d vdd out vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X6 d g s vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u
+ l=0.13u pre_layout=0 rfmode=1
X7 vss vss vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0 ps=0 w=2u l=0.13u pre_layout=0
X8 s g d vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.7p ps=5.4u w=2u l=0.13u pre_layout=0 rfmode=1
Cw0 d g 1.5e-15
Cw1 d out 2.25f
Cw2 s vss 0.5e-15
.ends cell
"""

MERGED = """* cell, extracted by Magic, one device per drawn cell
.subckt cell g s out vdd vss
XA1 d g s vss sg13_lv_nmos w=6u l=0.13u ng=3 pre_layout=0 rfmode=1
XA2 d g s vss sg13_lv_nmos w=6u l=0.13u ng=3 pre_layout=0 rfmode=1
XB out vdd d vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=0
Cw0 d g 1.5e-15
Cw1 d out 2.25f
Cw2 s vss 0.5e-15
.ends cell
"""


def drop_finger(text, name):
    return "".join(line for line in text.splitlines(True) if not line.startswith(name + " "))


def test_merge_gives_one_device_per_cell():
    print("merging 9 synthetic fingers into 3 drawn cells and a dummy")
    text, counts = extracted.merge(MAGIC, CELLS)
    assert text == MERGED
    assert counts == {"fingers": 9, "devices": 3, "dummies": 1, "capacitors": 3}
    assert extracted.wiring_farads(text) == pytest.approx(4.25e-15)


def test_missing_finger_is_refused():
    print("dropping one finger of the shared cells")
    with pytest.raises(MergeError, match="5 fingers extracted, 6 drawn"):
        extracted.merge(drop_finger(MAGIC, "X4"), CELLS)


def test_extra_finger_is_refused():
    print("adding a finger on nets that no drawn cell has")
    text = MAGIC.replace("Cw0", "X9 d g out vss sg13_lv_nmos w=2u l=0.13u rfmode=1\nCw0")
    with pytest.raises(MergeError, match="1 fingers extracted, 0 drawn"):
        extracted.merge(text, CELLS)


def test_wrong_finger_width_is_refused():
    print("widening one finger of the cascode")
    text = MAGIC.replace("X5 d vdd out vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u",
                         "X5 d vdd out vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2.5u")
    with pytest.raises(MergeError, match="fingers do not add up"):
        extracted.merge(text, CELLS)


def test_wrong_length_and_model_are_refused():
    print("changing one finger's length, then another's model")
    with pytest.raises(MergeError, match="fingers do not add up"):
        extracted.merge(MAGIC.replace("w=2u l=0.13u pre_layout=0 rfmode=1\nX2", "w=2u l=0.26u rfmode=1\nX2"), CELLS)
    with pytest.raises(MergeError, match="fingers do not add up"):
        extracted.merge(MAGIC.replace("X2 d g s vss sg13_lv_nmos", "X2 d g s vss sg13_lv_pmos"), CELLS)


def test_lost_rf_flag_is_refused():
    print("dropping the RF flag from the shared cells' fingers")
    with pytest.raises(MergeError, match="rfmode"):
        extracted.merge(MAGIC.replace(" rfmode=1", ""), CELLS)


def test_unread_line_is_refused():
    print("adding a resistor, which the merge does not expect")
    with pytest.raises(MergeError, match="unexpected line"):
        extracted.merge(MAGIC.replace("Cw0", "R1 d s 10\nCw0"), CELLS)


def test_command_line_exit_status(tmp_path):
    print("running the merge as a command, with and without a lost finger")
    cells = tmp_path / "cells.json"
    cells.write_text(json.dumps({"cell": "cell", "devices": CELLS}))
    good = tmp_path / "good.spice"
    good.write_text(MAGIC)
    bad = tmp_path / "bad.spice"
    bad.write_text(drop_finger(MAGIC, "X0"))
    out = tmp_path / "merged.spice"

    run = [sys.executable, "-m", "lunba.extracted"]
    result = subprocess.run(run + [str(good), str(cells), str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == MERGED

    out.unlink()
    result = subprocess.run(run + [str(bad), str(cells), str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "fingers do not add up" in result.stderr
    assert not out.exists()
