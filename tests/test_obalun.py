# Output balun tests

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lunba import mixedmode
from lunba.passives import cli as passives
from lunba.passives import geometry, lumped

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CAP_LIB = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
GEOMETRY = ROOT / "passives" / "lunba_obalun.toml"

# SG13G2 Process Specification Rev. 1.2: sheet resistance of TopMetal2 and
# TopMetal1 (section 2.13), ohm a TopVia2 (section 2.14), the TopVia2 size,
# space and enclosure (rules TV2.a to TV2.d), and the current density of
# TopMetal1 and Metal5 for 11 years at 105 C (section 2.15)
SHEET_OHM = {"TopMetal2": 0.011, "TopMetal1": 0.018}
TOPVIA2_OHM = 1.1
TOPVIA2_SIZE, TOPVIA2_SPACE, TOPVIA2_ENCLOSURE = 0.90, 1.06, 0.50
TOPMETAL1_MA_PER_UM = 15.0
METAL5_MA_PER_UM = 2.0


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


@pytest.fixture(scope="module")
def emitted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    passives.build(folder)
    return folder


@pytest.fixture(scope="module")
def balun():
    return passives.load_geometry(GEOMETRY)


def header(emitted):
    return [line for line in (emitted / "lunba_obalun.spice").read_text().splitlines() if line.startswith("*")]


def via_array_ohm(width):
    def fit(side):
        return math.floor((side - 2 * TOPVIA2_ENCLOSURE + TOPVIA2_SPACE) / (TOPVIA2_SIZE + TOPVIA2_SPACE))
    return TOPVIA2_OHM / (fit(width) * fit(2 * width))


def hand_ohm(layout, conductor):
    # Sheet resistance times squares of every piece, and a via array at every change of layer
    ohm = sum(SHEET_OHM[piece.layer] * piece.length / piece.width for piece in conductor.pieces)
    changes = sum(1 for a, b in zip(conductor.pieces, conductor.pieces[1:]) if a.layer != b.layer)
    return ohm + changes * via_array_ohm(layout.width)


def test_ports_in_order(emitted):
    lines = (emitted / "lunba_obalun.spice").read_text().splitlines()
    subckt = [line for line in lines if line.startswith(".subckt")]
    print(subckt)
    assert subckt == [".subckt lunba_obalun dp dn ct rfout vss sub"]
    assert lines[-1] == ".ends lunba_obalun"

    # No generator port name is left on an element line
    for line in lines:
        if line[:1] in ("L", "R", "C"):
            nodes = line.split()[1:3]
            assert not set(nodes) & {"prim", "ref", "sp", "sn"}, line


def test_not_drawn(tmp_path):
    print("drawing every passive, lunba_obalun left out")
    written = passives.draw_all(tmp_path)
    assert "lunba_obalun" not in passives.DRAWN
    assert not (tmp_path / "lunba_obalun.gds").exists()
    assert [path.stem for path in written] == list(passives.DRAWN)


def test_primary_dc_resistance_matches_hand_sum(emitted, balun, tmp_path):
    # Sum the segment paths of each half in parallel and the halves in series
    layout = balun.layout
    expected = 0.0
    for half in (1, 2):
        expected += 1 / sum(1 / hand_ohm(layout, conductor) for conductor in layout.group("s", half))

    deck = f"""* obalun primary dc resistance
.lib {CAP_LIB} cap_typ
.include {emitted / 'lunba_obalun.spice'}
.param metal_rsh=1
.temp 27
X1 dp 0 ct 0 0 0 lunba_obalun
I1 0 dp dc 1m
.control
set num_threads=1
op
echo "drop = $&v(dp)"
.endc
.end
"""
    output = run_ngspice(tmp_path, deck)
    match = re.search(r"^drop = (\S+)$", output, re.MULTILINE)
    assert match, output
    measured = float(match.group(1)) / 1e-3
    print(f"dp to dn: ngspice {measured:.5f} ohm, hand sum {expected:.5f} ohm")
    assert measured == pytest.approx(expected, rel=1e-5)


def sp_deck(emitted, folder, instance):
    return f"""* obalun s-parameters
.lib {CAP_LIB} cap_typ
.include {emitted / 'lunba_obalun.spice'}
.param metal_rsh=1
.temp 27
{instance}
V1 rfout 0 dc 0 ac 1 portnum 1 z0 50
V2 dp 0 dc 0 ac 1 portnum 2 z0 50
V3 dn 0 dc 0 ac 1 portnum 3 z0 50
.control
set num_threads=1
sp lin 1 2.45e9 2.45e9
set wr_vecnames
set wr_singlescale
wrdata {folder / 's.txt'} S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
"""


def test_swapped_primary_flips_imbalance(emitted, balun, tmp_path):
    results = {}
    for label, instance in (("straight", "X1 dp dn 0 rfout 0 0 lunba_obalun"),
                            ("swapped", "X1 dn dp 0 rfout 0 0 lunba_obalun")):
        folder = tmp_path / label
        folder.mkdir()
        run_ngspice(folder, sp_deck(emitted, folder, instance))
        _, s = mixedmode.read_wrdata(folder / "s.txt")
        amplitude, phase = mixedmode.imbalance(s)
        results[label] = (amplitude[0], phase[0])
        print(f"{label}: {amplitude[0]:+.4f} dB, {phase[0]:+.4f} deg")

    # The straight run is the model's, ports rfout, dp and dn
    model = balun.s_parameters([lumped.FREQUENCY], passives.GROUNDED)
    amplitude, phase = mixedmode.imbalance(model)
    print(f"model: {amplitude[0]:+.4f} dB, {phase[0]:+.4f} deg")
    assert results["straight"][0] == pytest.approx(amplitude[0], abs=1e-3)
    assert results["straight"][1] == pytest.approx(phase[0], abs=1e-2)
    assert abs(results["straight"][0]) > 0.05 and abs(results["straight"][1]) > 0.05
    assert results["swapped"][0] == pytest.approx(-results["straight"][0], abs=1e-9)
    assert results["swapped"][1] == pytest.approx(-results["straight"][1], abs=1e-9)


def test_loss_as_connected_not_below_minimum(emitted):
    for name in ("lunba_obalun.s3p", "lunba_obalun_85c.s3p"):
        network = mixedmode.load(emitted / name)
        connected = mixedmode.il_connected_db(network)
        minimum = mixedmode.il_min_db(network)
        gap = connected - minimum
        print(f"{name}: {len(network.f)} points, as connected less minimum {gap.min():.4f} "
              f"to {gap.max():.4f} dB")
        assert network.f[0] == pytest.approx(0.1e9) and network.f[-1] == pytest.approx(10e9)
        assert np.all(gap >= -1e-9)


def test_header_figures_read_back(emitted):
    # The loss and imbalance lines against the Touchstone files at 2.45 GHz
    lines = header(emitted)
    loss = next(line for line in lines if line.startswith("* loss as connected"))
    imbalance = next(line for line in lines if line.startswith("* imbalance of dp against dn"))
    order = next(line for line in lines if ".s3p at 27 C" in line)
    print(loss, imbalance, order, sep="\n")
    assert "port 1 rfout, port 2 dp, port 3 dn" in order
    stated_loss = [float(value) for value in re.findall(r"([0-9.]+) dB at", loss)]
    stated_imbalance = re.findall(r"(-?[0-9.]+) dB and (-?[0-9.]+) deg", imbalance)
    assert len(stated_loss) == 2 and len(stated_imbalance) == 2

    for k, name in enumerate(("lunba_obalun.s3p", "lunba_obalun_85c.s3p")):
        network = mixedmode.load(emitted / name)
        index = np.flatnonzero(network.f == lumped.FREQUENCY)
        assert len(index) == 1, f"{name} has no point at exactly 2.45 GHz"
        s = network.s[index]
        connected = float(mixedmode.il_connected_db(s)[0])
        amplitude, phase = mixedmode.imbalance(s)
        print(f"{name}: {connected:.4f} dB as connected, {amplitude[0]:.4f} dB, {phase[0]:.4f} deg")
        assert connected == pytest.approx(stated_loss[k], abs=0.006)
        assert amplitude[0] == pytest.approx(float(stated_imbalance[k][0]), abs=0.006)
        assert phase[0] == pytest.approx(float(stated_imbalance[k][1]), abs=0.006)


def test_tuning_capacitor_makes_primary_real(balun):
    # The stated capacitor across dp-dn leaves a real differential input
    s = balun.s_parameters([lumped.FREQUENCY], passives.GROUNDED)
    capacitance, resistance = passives.tuning(s)
    omega = 2 * math.pi * lumped.FREQUENCY
    sdd = mixedmode.mixed_mode(s, ((2, 3),))["balun"][0, 1, 1]
    impedance = 100 * (1 + sdd) / (1 - sdd)
    tuned = 1 / (1 / impedance + 1j * omega * capacitance[0])
    print(f"{capacitance[0] * 1e12:.4f} pF gives {tuned:.3f} ohm, stated {resistance[0]:.3f} ohm")
    assert capacitance[0] > 0
    assert tuned.imag == pytest.approx(0.0, abs=1e-9)
    assert tuned.real == pytest.approx(resistance[0], rel=1e-9)


def test_current_of_drawn_geometry(balun, emitted):
    # One segment a half, so the narrowest metal of the path sets the current
    layout = balun.layout
    for winding in ("s", "p"):
        current, cause = passives.winding_current(layout, winding)
        print(f"{winding} winding: {current:.1f} mA, set by {cause}")
        assert current == pytest.approx(TOPMETAL1_MA_PER_UM * layout.width)
        assert cause == f"{layout.width:g} um of TopMetal1"
    current, cause = passives.tap_current(layout)
    print(f"centre-tap lead: {current:.1f} mA, set by {cause}")
    assert current == pytest.approx(METAL5_MA_PER_UM * layout.width)
    line = next(line for line in header(emitted) if line.startswith("* the centre-tap lead"))
    assert "does not carry" in line


def test_current_divides_among_segments():
    # Two segment paths a half: the one of lower resistance takes the larger share
    layout = geometry.build("interleaved", 450, 6, 2, {"p": 2, "s": 3}, 2)
    current, cause = passives.winding_current(layout, "s")
    shares = []
    for half in (1, 2):
        conductance = [1 / hand_ohm(layout, conductor) for conductor in layout.group("s", half)]
        shares.append(max(conductance) / sum(conductance))
    expected = TOPMETAL1_MA_PER_UM * layout.width / max(shares)
    print(f"two segments of 6 um: {current:.2f} mA ({cause}), largest shares {shares}, hand {expected:.2f} mA")
    assert all(0.5 < share < 0.6 for share in shares)
    assert current == pytest.approx(expected, rel=1e-9)
