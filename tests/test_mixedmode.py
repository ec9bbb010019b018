# Mixed-mode conversion tests

import math
from pathlib import Path

import numpy as np
import pytest

from lunba import mixedmode

CASES = Path(__file__).parent / "cases"


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * math.radians(degrees))


def balun_three_port(s21, s31):
    s = np.zeros((1, 3, 3), dtype=complex)
    s[0, 1, 0] = s[0, 0, 1] = s21
    s[0, 2, 0] = s[0, 0, 2] = s31
    return s


def transformer_three_port(lp, ls, k, qp, qs, frequency=2.45e9, z0=50.0):
    # Primary from port 1 to ground, floating secondary from port 2 to port 3
    omega = 2 * math.pi * frequency
    zp = omega * lp / qp + 1j * omega * lp
    zs = omega * ls / qs + 1j * omega * ls
    zm = 1j * omega * k * math.sqrt(lp * ls)
    z = np.array([[zp, zm, -zm], [zm, zs, -zs], [-zm, -zs, zs]])
    eye = np.eye(3)
    return ((z - z0 * eye) @ np.linalg.inv(z + z0 * eye))[np.newaxis]


def test_imbalance_known_values():
    s = balun_three_port(polar(1.1, -85.0), polar(0.9, 100.0))
    amplitude, phase = mixedmode.imbalance(s)
    print(f"amplitude {amplitude[0]:.4f} dB, phase {phase[0]:.4f} deg")
    assert amplitude[0] == pytest.approx(20 * math.log10(1.1 / 0.9), abs=1e-9)
    assert phase[0] == pytest.approx(-5.0, abs=1e-9)


def test_imbalance_swapped_ports_flip_sign():
    forward = balun_three_port(polar(1.1, -85.0), polar(0.9, 100.0))
    swapped = balun_three_port(polar(0.9, 100.0), polar(1.1, -85.0))
    amplitude_f, phase_f = mixedmode.imbalance(forward)
    amplitude_s, phase_s = mixedmode.imbalance(swapped)
    print(f"forward {amplitude_f[0]:.3f} dB {phase_f[0]:.3f} deg, "
          f"swapped {amplitude_s[0]:.3f} dB {phase_s[0]:.3f} deg")
    assert amplitude_s[0] == pytest.approx(-amplitude_f[0], abs=1e-9)
    assert phase_s[0] == pytest.approx(-phase_f[0], abs=1e-9)
    assert phase_f[0] < 0 < phase_s[0]


def test_imbalance_wraps_to_half_open_range():
    s = balun_three_port(polar(1.0, 0.0), polar(1.0, 0.0))
    _, phase = mixedmode.imbalance(s)
    print(f"in-phase outputs give {phase[0]} deg")
    assert phase[0] == pytest.approx(180.0)


def test_three_port_terms():
    rng = np.random.default_rng(7)
    s = 0.3 * (rng.normal(size=(3, 3, 3)) + 1j * rng.normal(size=(3, 3, 3)))
    result = mixedmode.mixed_mode(s, [(2, 3)])
    print("modes", result["modes"])
    assert result["modes"] == ["s1", "d23", "c23"]
    np.testing.assert_allclose(result["ss11"], s[:, 0, 0])
    np.testing.assert_allclose(result["sds21"], (s[:, 1, 0] - s[:, 2, 0]) / math.sqrt(2))
    np.testing.assert_allclose(result["scs21"], (s[:, 1, 0] + s[:, 2, 0]) / math.sqrt(2))
    sdd = (s[:, 1, 1] - s[:, 1, 2] - s[:, 2, 1] + s[:, 2, 2]) / 2
    np.testing.assert_allclose(result["sdd22"], sdd)


def test_four_port_terms():
    rng = np.random.default_rng(11)
    s = 0.3 * (rng.normal(size=(2, 4, 4)) + 1j * rng.normal(size=(2, 4, 4)))
    result = mixedmode.mixed_mode(s)
    sdd21 = (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1]) / 2
    scc21 = (s[:, 2, 0] + s[:, 2, 1] + s[:, 3, 0] + s[:, 3, 1]) / 2
    sdc21 = (s[:, 2, 0] + s[:, 2, 1] - s[:, 3, 0] - s[:, 3, 1]) / 2
    print("four-port sdd21", sdd21[0])
    np.testing.assert_allclose(result["sdd"][:, 1, 0], sdd21)
    np.testing.assert_allclose(result["scc"][:, 1, 0], scc21)
    np.testing.assert_allclose(result["sdc"][:, 1, 0], sdc21)


def test_rollett_known_values():
    attenuator = np.array([[0, 0.5], [0.5, 0]], dtype=complex)
    active = np.array([[0.5, 0.1], [5.0, 0.5]], dtype=complex)
    k, mu = mixedmode.rollett(np.stack([attenuator, active]))
    print(f"K {k}, mu {mu}")
    np.testing.assert_allclose(k, [2.125, 0.5625])
    np.testing.assert_allclose(mu, [4.0, 0.75 / 1.125])


def test_common_mode_stability_takes_scc():
    sdd = np.array([[0, 0.5], [0.5, 0]], dtype=complex)
    scc = np.array([[0.5, 0.1], [5.0, 0.5]], dtype=complex)
    smm = np.zeros((4, 4), dtype=complex)
    smm[:2, :2] = sdd
    smm[2:, 2:] = scc
    matrix = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)
    single_ended = matrix.T @ smm @ matrix
    k, mu = mixedmode.common_mode_stability(single_ended[np.newaxis])
    print(f"common-mode K {k[0]:.4f}, mu {mu[0]:.4f}")
    assert k[0] == pytest.approx(0.5625)
    assert mu[0] == pytest.approx(0.75 / 1.125)


@pytest.mark.parametrize("qp, qs", [(10.0, 20.0), (20.0, 10.0)])
def test_il_min_matches_closed_form(qp, qs):
    s = transformer_three_port(3.5e-9, 8e-9, 0.85, qp, qs)
    x = 1 / (0.85**2 * qp * qs)
    expected = -10 * math.log10(1 + 2 * (x - math.sqrt(x * x + x)))
    result = mixedmode.il_min_db(s)[0]
    print(f"Qp {qp} Qs {qs}: il_min {result:.4f} dB, closed form {expected:.4f} dB")
    assert result == pytest.approx(expected, rel=1e-6)


def test_il_min_rejects_gain():
    s = balun_three_port(2.0, -2.0)
    with pytest.raises(ValueError, match="not passive"):
        mixedmode.il_min_db(s)


def test_load_good_file():
    network = mixedmode.load(CASES / "good.s2p")
    print("good.s2p", network.f, network.s[:, 1, 0])
    np.testing.assert_allclose(network.f, [1e9, 2e9])
    np.testing.assert_allclose(network.s[:, 1, 0], [0.5, 0.5])


@pytest.mark.parametrize("name, message", [
    ("truncated.s2p", "truncated"),
    ("garbled.s2p", "not a number"),
    ("nonmonotonic.s2p", "monotonically"),
    ("notfinite.s2p", "not finite"),
    ("wrongports.s3p", "3 ports"),
    ("nooption.s2p", "option line"),
    ("absent.s2p", "no such file"),
])
def test_load_bad_file(name, message):
    print("loading", name)
    with pytest.raises(ValueError, match=message):
        mixedmode.load(CASES / name)


def test_wrdata_round_trip(tmp_path):
    target = mixedmode.wrdata_to_touchstone(CASES / "good_wrdata.txt", tmp_path / "out.s2p")
    network = mixedmode.load(target)
    print("converted", network.s[:, 1, 0])
    np.testing.assert_allclose(network.f, [1e9, 2e9])
    np.testing.assert_allclose(network.s[:, 1, 0], [0.7 - 0.15j, 0.6 - 0.25j])
    np.testing.assert_allclose(network.s[:, 0, 0], [0.1 - 0.2j, 0.15 - 0.3j])


@pytest.mark.parametrize("name, message", [
    ("missing_wrdata.txt", "missing S_1_2"),
    ("short_wrdata.txt", "unequal"),
])
def test_wrdata_malformed(tmp_path, name, message):
    print("converting", name)
    with pytest.raises(ValueError, match=message):
        mixedmode.wrdata_to_touchstone(CASES / name, tmp_path / "out.s2p")
