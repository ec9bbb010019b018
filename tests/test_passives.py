# Passive generator tests

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lunba import geometry, inductance, mixedmode, model, passives

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).parent / "fixtures"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CAP_LIB = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"


def run_ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not CAP_LIB.is_file():
        pytest.fail(f"kit library {CAP_LIB} is missing")
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0 or "error" in result.stdout.lower():
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    return result.stdout


def test_ladder_limits():
    branch = model.Branch("x", "a", "b", rdc_top=2.0, rdc_crossing=0.0, rf=0.8, f0=5e9)
    passive = model.Model("x", geometry.build("interleaved", 200, 10, 2, {"l": 2}, 1),
                          [branch], np.array([[1e-9]]), [], ("a", "b"))
    low = passive.branch_impedance(1e6)[0, 0].real
    high = passive.branch_impedance(1e12)[0, 0].real
    corner = passive.branch_impedance(5e9)[0, 0].real
    print(f"R at 1 MHz {low:.4f}, at f0 {corner:.4f}, at 1 THz {high:.4f} ohm")
    assert low == pytest.approx(2.0, rel=1e-4)
    assert high == pytest.approx(2.8, rel=1e-4)
    assert corner == pytest.approx(2.4, rel=1e-6)


def test_parallel_filaments_match_grover():
    # Two 100 um filaments 5 um apart, summed as Greenhouse does and in closed form
    length, distance = 100e-6, 5e-6
    summed = inductance.filament_mutual(0.0, length, 0.0, length, distance)
    closed = inductance.grover_parallel(length, distance)
    ratio = length / distance
    textbook = 2e-7 * length * (math.log(ratio + math.sqrt(1 + ratio**2))
                                - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)
    print(f"mutual {summed * 1e12:.4f} pH, Grover {closed * 1e12:.4f} pH, hand {textbook * 1e12:.4f} pH")
    assert summed == pytest.approx(textbook, rel=1e-9)
    assert closed == pytest.approx(textbook, rel=1e-9)
    assert textbook == pytest.approx(54.765e-12, rel=1e-4)


def test_offset_filaments_match_neumann_integral():
    # Offset filaments of unequal length against a direct Neumann integral
    from scipy import integrate
    a1, a2, b1, b2, distance = 0.0, 80e-6, 30e-6, 150e-6, 12e-6
    summed = inductance.filament_mutual(a1, a2, b1, b2, distance)
    integral, _ = integrate.dblquad(lambda y, x: 1e-7 / math.hypot(x - y, distance), a1, a2, b1, b2,
                                    epsabs=1e-20, epsrel=1e-10)
    print(f"segment sum {summed * 1e12:.5f} pH, Neumann integral {integral * 1e12:.5f} pH")
    assert summed == pytest.approx(integral, rel=1e-6)


def test_antiparallel_pieces_subtract():
    pieces = np.array([[0, 0, 100, 0, 10, 0], [100, 20, 0, 20, 10, 1]], dtype=float)
    matrix = inductance.piece_matrix(pieces, 3.0)
    print("partial matrix (pH)", matrix * 1e12)
    assert matrix[0, 1] < 0
    assert matrix[0, 0] > abs(matrix[0, 1])


def load_table():
    return tomllib.loads((FIXTURES / "gan_table_3_3.toml").read_text())["transformer"]


def measured_case(name):
    entry = load_table()[name]
    passive = passives.make(f"table_{name}", "interleaved", entry["outer_um"], entry["width_um"],
                            entry["spacing_um"], "1:1", entry["segments"])
    lp, ls, _, k = passives.transformer_inductance(passive)
    return entry, lp * 1e9, ls * 1e9, k


@pytest.mark.parametrize("name", ["A", "C"])
def test_thesis_table_3_3(name):
    entry, lp, ls, k = measured_case(name)
    print(f"{name}: Lp {lp:.3f} nH (measured {entry['lp_nh']}), Ls {ls:.3f} nH "
          f"(measured {entry['ls_nh']}), k {k:.3f} (measured {entry['k']})")
    assert lp == pytest.approx(entry["lp_nh"], rel=0.15)
    assert ls == pytest.approx(entry["ls_nh"], rel=0.15)
    assert k == pytest.approx(entry["k"], abs=0.08)


def test_impossible_geometry_exits_nonzero():
    cases = [
        ["--outer", "100", "--width", "10", "--spacing", "2", "--turns", "2:3"],
        ["--outer", "450", "--width", "-10", "--spacing", "2", "--turns", "2:3"],
        ["--outer", "450", "--width", "10", "--spacing", "2", "--turns", "two"],
        ["--outer", "450", "--width", "10", "--spacing", "2", "--turns", "2:3", "--style", "bifilar"],
    ]
    for arguments in cases:
        result = subprocess.run([sys.executable, "-m", "lunba.passives", "describe", *arguments],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        print(" ".join(arguments), "->", result.returncode, result.stderr.strip())
        assert result.returncode != 0
        assert "error:" in result.stderr
        assert "lp_nh" not in result.stdout


def test_describe_prints_every_figure():
    result = subprocess.run([sys.executable, "-m", "lunba.passives", "describe", "--style", "interleaved",
                             "--outer", "450", "--width", "10", "--spacing", "2", "--turns", "2:3",
                             "--segments", "2"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    for key in ("lp_nh", "ls_nh", "m_nh", "k", "q_p_2g45", "q_s_2g45", "il_min_db_27c", "il_min_db_85c"):
        assert key in values
        assert math.isfinite(float(values[key]))
    assert float(values["il_min_db_85c"]) > float(values["il_min_db_27c"]) > 0
    assert 0 < float(values["k"]) < 1


@pytest.fixture(scope="module")
def emitted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    passives.build(folder)
    return folder


def test_emitted_lines_scale(emitted):
    for name in passives.GEOMETRIES:
        text = (emitted / f"{name}.spice").read_text()
        assert text.startswith(f"* {name}: generated by `python3 -m lunba.passives build`")
        resistors = [line for line in text.splitlines() if line.startswith("R")]
        capacitors = [line for line in text.splitlines() if line.startswith("C")]
        print(f"{name}: {len(resistors)} resistors, {len(capacitors)} capacitors")
        assert resistors and capacitors
        for line in resistors:
            assert re.fullmatch(r"R\w+ \w+ \w+ \{[0-9.e+-]+\*metal_rsh\} tc1=0\.003[78]", line), line
        for line in capacitors:
            assert re.fullmatch(r"C\w+ \w+ \w+ \{[0-9.e+-]+\*cap_cpara\}", line), line


def dc_resistance(passive, metal_rsh, temperature):
    total = 0.0
    for branch in passive.branches:
        total += branch.rdc_top * metal_rsh * (1 + 3.8e-3 * (temperature - 27))
        total += branch.rdc_crossing * metal_rsh * (1 + 3.7e-3 * (temperature - 27))
    return total


@pytest.mark.parametrize("metal_rsh, temperature", [(1.0, 27.0), (1.32, 85.0), (1.32, 27.0), (1.0, 85.0)])
def test_emitted_resistor_follows_corner(emitted, tmp_path, metal_rsh, temperature):
    # Drive 1 mA from a to b of the degeneration inductor and read the drop
    passive = passives.load_geometry(ROOT / "passives" / "lunba_ldeg.toml")
    deck = f"""* ldeg dc resistance
.lib {CAP_LIB} cap_typ
.include {emitted / 'lunba_ldeg.spice'}
.param metal_rsh={metal_rsh}
.temp {temperature}
X1 a 0 ct 0 lunba_ldeg
I1 0 a dc 1m
.control
set num_threads=1
op
echo "drop = $&v(a)"
.endc
.end
"""
    output = run_ngspice(tmp_path, deck)
    match = re.search(r"^drop = (\S+)$", output, re.MULTILINE)
    assert match, output
    measured = float(match.group(1)) / 1e-3
    expected = dc_resistance(passive, metal_rsh, temperature)
    print(f"metal_rsh {metal_rsh}, {temperature} C: {measured:.5f} ohm, expected {expected:.5f} ohm")
    assert measured == pytest.approx(expected, rel=1e-4)


def test_emitted_balun_matches_model(emitted, tmp_path):
    # Compare the ngspice S-parameters of the emitted balun with the Python model
    deck = f"""* balun s-parameters
.lib {CAP_LIB} cap_typ
.include {emitted / 'lunba_balun.spice'}
.param metal_rsh=1.32
.temp 85
X1 prim 0 sp sn 0 0 lunba_balun
V1 prim 0 dc 0 ac 1 portnum 1 z0 50
V2 sp 0 dc 0 ac 1 portnum 2 z0 50
V3 sn 0 dc 0 ac 1 portnum 3 z0 50
.control
set num_threads=1
sp lin 3 1.45e9 3.45e9
set wr_vecnames
set wr_singlescale
wrdata {tmp_path / 's.txt'} S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
"""
    run_ngspice(tmp_path, deck)
    frequency, spice = mixedmode.read_wrdata(tmp_path / "s.txt")
    passive = passives.load_geometry(ROOT / "passives" / "lunba_balun.toml")
    python = passive.s_parameters(frequency, ("ref", "sub", "ct"), metal_rsh=1.32, temperature=85.0)
    loss_spice = mixedmode.il_min_db(spice)
    loss_python = mixedmode.il_min_db(python)
    print("il_min ngspice", loss_spice, "python", loss_python)
    np.testing.assert_allclose(spice, python, atol=2e-4)
    np.testing.assert_allclose(loss_spice, loss_python, atol=2e-3)
