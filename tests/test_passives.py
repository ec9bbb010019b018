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

from lunba import mixedmode
from lunba.passives import cli as passives
from lunba.passives import geometry, inductance, lumped, process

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
    branch = lumped.Branch("x", "a", "b", rdc_top=2.0, rdc_crossing=0.0, rf=0.8, f0=5e9)
    passive = lumped.Model("x", geometry.build("interleaved", 200, 10, 2, {"l": 2}, 1),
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
            # Shield (Metal1) and silicon resistors do not follow the top metals
            if line.startswith("Rsh"):
                assert re.fullmatch(r"Rsh\d+ sh\d+ sub [0-9.e+-]+ tc1=0\.0034", line), line
            elif line.startswith("Rsi"):
                assert re.fullmatch(r"Rsi\d+ si\d+ sub [0-9.e+-]+", line), line
            else:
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


def test_touchstone_reads_back(emitted):
    # Read both three-ports back and compare the loss at 2.45 GHz with the figures
    passive = passives.load_geometry(ROOT / "passives" / "lunba_balun.toml")
    numbers = passives.figures(passive)
    for name, key in (("lunba_balun.s3p", "il_min_db_27c"), ("lunba_balun_85c.s3p", "il_min_db_85c")):
        network = mixedmode.load(emitted / name)
        index = np.flatnonzero(network.f == lumped.FREQUENCY)
        assert len(index) == 1, f"{name} has no point at exactly 2.45 GHz"
        assert network.f[0] == pytest.approx(0.1e9) and network.f[-1] == pytest.approx(10e9)
        loss = float(mixedmode.il_min_db(network.s[index])[0])
        print(f"{name}: {loss:.4f} dB at 2.45 GHz, figures {numbers[key]:.4f} dB")
        assert loss == pytest.approx(numbers[key], abs=0.01)


def committed_layout():
    return geometry.build("interleaved", 590, 8, 2, {"p": 2, "s": 3}, 2)


def test_no_resistance_gives_hard_tie():
    # Zero resistance under the capacitors must give back the plain capacitors
    frequencies = [1e9, 2.45e9, 6e9]
    grounded = ("ref", "sub", "ct")
    hard = lumped.build("hard", committed_layout(), "balun", None)
    bare = lumped.build("bare", committed_layout(), "balun", "bare", resistivity=0.0)
    np.testing.assert_allclose(bare.s_parameters(frequencies, grounded),
                               hard.s_parameters(frequencies, grounded), rtol=0, atol=1e-12)

    shield = lumped.build("shield", committed_layout(), "balun", "shield", shield_scale=0.0)
    tied = lumped.Model("tied", shield.layout, shield.branches, shield.inductance, shield.capacitors,
                       shield.ports)
    np.testing.assert_allclose(shield.s_parameters(frequencies, grounded),
                               tied.s_parameters(frequencies, grounded), rtol=0, atol=1e-12)
    print("bare at 0 ohm m and shield at 0 ohm match the hard tie")


def shunt_model(under):
    branch = lumped.Branch("x", "a", "b", rdc_top=1.0, rdc_crossing=0.0, rf=0.1, f0=5e9)
    return lumped.Model("x", geometry.build("interleaved", 200, 10, 2, {"l": 2}, 1), [branch],
                       np.array([[1e-9]]), [("b", "sub", 1e-12)], ("a", "b"), under)


def test_shunt_branch_matches_closed_form():
    # Drive b against sub with a open: only the shunt branch carries current
    omega = 2 * math.pi * 2.45e9
    c, r, csi = 1e-12, 200.0, 0.3e-12
    bare = shunt_model(lumped.Underlay("bare", 1e-12, silicon_ohm=r, silicon_capacitance=csi))
    z = bare.impedance("b", "sub", (), 2.45e9)
    real = r / (1 + (omega * r * csi) ** 2)
    imaginary = -1 / (omega * c) - omega * r * r * csi / (1 + (omega * r * csi) ** 2)
    print(f"bare: Z {z:.4f}, closed form {real:.4f} {imaginary:+.4f}j ohm")
    assert z.real == pytest.approx(real, rel=1e-9)
    assert z.imag == pytest.approx(imaginary, rel=1e-9)

    # Shield alone, then at 85 C through its tc1
    shield = shunt_model(lumped.Underlay("shield", 1e-12, shield_ohm=10.0, shield_tc1=3.4e-3))
    y = 1 / shield.impedance("b", "sub", (), 2.45e9, temperature=85.0)
    hot = 10.0 * (1 + 3.4e-3 * 58)
    conductance = (omega * c) ** 2 * hot / (1 + (omega * c * hot) ** 2)
    print(f"shield at 85 C: G {y.real * 1e6:.4f} uS, closed form {conductance * 1e6:.4f} uS")
    assert y.real == pytest.approx(conductance, rel=1e-9)

    # The shield's own capacitance to the silicon adds a second path
    strip = shunt_model(lumped.Underlay("shield", 1e-12, shield_ohm=10.0, strip_capacitance=5e-12,
                                       silicon_ohm=r, silicon_capacitance=csi))
    z = strip.impedance("b", "sub", (), 2.45e9)
    below = 1 / (1 / 10.0 + 1 / (1 / (1j * omega * 5e-12) + r / (1 + 1j * omega * r * csi)))
    print(f"shield and strips: Re Z {z.real:.5f}, closed form {below.real:.5f} ohm")
    assert z == pytest.approx(1 / (1j * omega * c) + below, rel=1e-9)


def test_loss_follows_shield_and_resistivity():
    grounded = ("ref", "sub", "ct")
    losses = {}
    for label, arguments in (("shield", {"shield_scale": 1.0}), ("shield x2", {"shield_scale": 2.0}),
                             ("bare", {"substrate": "bare"}),
                             ("bare x2", {"substrate": "bare", "resistivity": 2 * process.SUBSTRATE_OHM_M})):
        passive = lumped.build(label, committed_layout(), "balun", **arguments)
        s = passive.s_parameters([2.45e9], grounded)
        losses[label] = (float(mixedmode.il_min_db(s)[0]), passive.port_q("prim", "ref", ("ref", "sub")))
        print(f"{label}: il_min {losses[label][0]:.4f} dB, primary Q {losses[label][1]:.3f}")

    # The shield sits far below the capacitors' reactance, so more resistance is more loss
    assert losses["shield x2"][0] > losses["shield"][0]
    assert losses["shield x2"][1] < losses["shield"][1]

    # The silicon sits far above the oxide's reactance, so more resistivity is less loss
    bare = lumped.build("bare", committed_layout(), "balun", "bare")
    assert bare.under.silicon_ohm * 2 * math.pi * 2.45e9 * bare.under.capacitance > 3
    assert losses["bare x2"][0] < losses["bare"][0]
    assert losses["bare x2"][1] > losses["bare"][1]


def test_geometry_needs_substrate(tmp_path):
    text = (ROOT / "passives" / "lunba_ldeg.toml").read_text()
    missing = tmp_path / "missing.toml"
    missing.write_text(text.replace('substrate = "shield"\n', ""))
    wrong = tmp_path / "wrong.toml"
    wrong.write_text(text.replace('substrate = "shield"', 'substrate = "glass"'))
    for path, message in ((missing, "missing substrate"), (wrong, "substrate must be one of")):
        with pytest.raises(ValueError, match=message) as error:
            passives.load_geometry(path)
        print(path.name, "->", error.value)


def port_impedance_deck(folder, name, instance, plus, minus):
    voltage = f"v({plus})" if minus == "0" else f"v({plus})-v({minus})"
    return f"""* {name} one-port impedance
.lib {CAP_LIB} cap_typ
.include {folder / f'{name}.spice'}
.param metal_rsh=1.32
.temp 85
{instance}
I1 {minus} {plus} dc 0 ac 1
.control
set num_threads=1
ac lin 1 2.45e9 2.45e9
let zr = real({voltage})
let zi = imag({voltage})
echo "z = $&zr $&zi"
.endc
.end
"""


@pytest.mark.parametrize("name, instance, plus, minus, grounded", [
    ("lunba_balun", "X1 prim 0 sp sn ct 0 lunba_balun", "prim", "0", ("ref", "sub")),
    ("lunba_balun", "X1 prim 0 sp sn ct 0 lunba_balun", "sp", "sn", ("ref", "sub")),
    ("lunba_ldeg", "X1 a b ct 0 lunba_ldeg", "a", "b", ("sub",)),
    ("lunba_lload", "X1 a b ct 0 lunba_lload", "a", "b", ("sub",)),
    ("lunba_obalun", "X1 dp dn ct rfout 0 0 lunba_obalun", "dp", "dn", ("ref", "sub")),
    ("lunba_obalun", "X1 dp dn ct rfout 0 0 lunba_obalun", "rfout", "0", ("ref", "sub")),
    ("lunba_lgate", "X1 a b ct 0 lunba_lgate", "a", "b", ("sub",)),
    ("lunba_ltrap", "X1 a b ct 0 lunba_ltrap", "a", "b", ("sub",)),
])
def test_emitted_port_impedance_matches_model(emitted, tmp_path, name, instance, plus, minus, grounded):
    # The Q in the header comes from this impedance, with the shield in the path
    output = run_ngspice(tmp_path, port_impedance_deck(emitted, name, instance, plus, minus))
    match = re.search(r"^z = (\S+) (\S+)$", output, re.MULTILINE)
    assert match, output
    spice = complex(float(match.group(1)), float(match.group(2)))
    passive = passives.load_geometry(ROOT / "passives" / f"{name}.toml")

    # Take the model's node behind each named port
    nodes = dict(passives.PORT_MAPS.get(name, ()))
    python = passive.impedance(nodes.get(plus, plus), "ref" if minus == "0" else nodes.get(minus, minus),
                               grounded, 2.45e9, metal_rsh=1.32, temperature=85.0)
    print(f"{name} {plus}-{minus}: ngspice {spice:.4f}, python {python:.4f} ohm, "
          f"Q {spice.imag / spice.real:.3f} and {python.imag / python.real:.3f}")
    assert spice.real == pytest.approx(python.real, rel=1e-3)
    assert spice.imag == pytest.approx(python.imag, rel=1e-3)
