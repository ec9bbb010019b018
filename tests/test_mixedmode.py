# Mixed-mode conversion tests

import math
from pathlib import Path

import numpy as np
import pytest

from lunba import mixedmode

import synthetic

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


def textbook_mixed_mode(s, pairs):
    # Rows for the single-ended ports, then (plus - minus) and (plus + minus) over root two
    nports = s.shape[1]
    used = [port for pair in pairs for port in pair]
    rows = [np.eye(nports)[port - 1] for port in range(1, nports + 1) if port not in used]
    for sign in (-1.0, 1.0):
        for plus, minus in pairs:
            row = np.zeros(nports)
            row[plus - 1] = 1 / math.sqrt(2)
            row[minus - 1] = sign / math.sqrt(2)
            rows.append(row)
    matrix = np.array(rows)
    return matrix @ s @ matrix.T


@pytest.mark.parametrize("nports, pairs", [
    (3, None),
    (3, ((3, 1),)),
    (4, None),
    (4, ((4, 1), (2, 3))),
    (5, ((4, 2), (1, 5))),
    (6, ((1, 2), (3, 4), (5, 6))),
])
def test_mixed_mode_matches_textbook_matrix(nports, pairs):
    rng = np.random.default_rng(19 + nports)
    s = rng.normal(size=(4, nports, nports)) + 1j * rng.normal(size=(4, nports, nports))
    result = mixedmode.mixed_mode(s, pairs)
    if pairs is None:
        pairs = ((2, 3),) if nports == 3 else ((1, 2), (3, 4))
    expected = textbook_mixed_mode(s, pairs)
    singles = nports - 2 * len(pairs)
    npairs = len(pairs)
    d = slice(singles, singles + npairs)
    c = slice(singles + npairs, singles + 2 * npairs)
    error = np.max(np.abs(result["smm"] - expected))
    print(f"{nports}-port, pairs {pairs}: modes {result['modes']}, largest error {error:.3e}")
    np.testing.assert_allclose(result["smm"], expected, rtol=0, atol=1e-12)
    np.testing.assert_allclose(result["sdd"], expected[:, d, d], rtol=0, atol=1e-12)
    np.testing.assert_allclose(result["scc"], expected[:, c, c], rtol=0, atol=1e-12)
    np.testing.assert_allclose(result["sdc"], expected[:, d, c], rtol=0, atol=1e-12)
    np.testing.assert_allclose(result["scd"], expected[:, c, d], rtol=0, atol=1e-12)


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


def tight_transformer_three_port(l1, l2, resistance, frequency=2.45e9, z0=50.0):
    # Port 1 on a winding of l1, ports 2 and 3 on the ends of a centre-tapped winding
    # of l2 with k = 1, and resistance / 2 in series with each end
    omega = 2 * math.pi * frequency
    m = math.sqrt(l1 * l2)
    z = np.array([[1j * omega * l1, 1j * omega * m / 2, -1j * omega * m / 2],
                  [1j * omega * m / 2, resistance / 2 + 1j * omega * l2 / 4, -1j * omega * l2 / 4],
                  [-1j * omega * m / 2, -1j * omega * l2 / 4, resistance / 2 + 1j * omega * l2 / 4]])
    eye = np.eye(3)
    return ((z - z0 * eye) @ np.linalg.inv(z + z0 * eye))[np.newaxis]


@pytest.mark.parametrize("l1, l2, resistance", [(2e-9, 4e-9, 5.0), (1e-6, 2.2e-6, 8.0), (3e-9, 1.5e-9, 1.0)])
def test_il_connected_matches_closed_form(l1, l2, resistance):
    # The pair sees its resistance in series with 50 ohm, reflected by l2 / l1, across the
    # winding's own reactance, and only the reflected load's share of the power arrives
    s = tight_transformer_three_port(l1, l2, resistance)
    reflected = 50.0 * l2 / l1
    reactance = 2 * math.pi * 2.45e9 * l2
    load = reflected * reactance**2 / (reflected**2 + reactance**2)
    expected = 10 * math.log10(1 + resistance / load)
    result = mixedmode.il_connected_db(s)[0]
    print(f"l1 {l1 * 1e9:g} nH, l2 {l2 * 1e9:g} nH, {resistance:g} ohm: {result:.5f} dB, "
          f"closed form {expected:.5f} dB")
    assert result == pytest.approx(expected, rel=1e-9)


def test_il_connected_of_ideal_transformer():
    # With l1 and l2 far above 50 ohm, only the turns ratio and the resistor remain
    s = tight_transformer_three_port(1e-3, 2.2e-3, 10.0)
    expected = 10 * math.log10(1 + 10.0 / (50.0 * 2.2))
    result = mixedmode.il_connected_db(s)[0]
    print(f"ideal 1:sqrt(2.2) with 10 ohm: {result:.6f} dB, closed form {expected:.6f} dB")
    assert result == pytest.approx(expected, rel=1e-6)


def lossy_three_port(seed, z0=50.0):
    # Reciprocal and passive: symmetric admittance with a positive definite real part
    rng = np.random.default_rng(seed)
    a = rng.normal(size=(3, 3)) * 0.01
    b = rng.normal(size=(3, 3)) * 0.02
    y = a @ a.T + 1e-4 * np.eye(3) + 1j * (b + b.T) / 2
    eye = np.eye(3)
    return ((eye - z0 * y) @ np.linalg.inv(eye + z0 * y))[np.newaxis]


def across_pair(s, capacitance, frequency=2.45e9, z0=50.0):
    # Add a capacitor between ports 2 and 3 through the admittance matrix
    eye = np.eye(3)
    y = (eye - s[0]) @ np.linalg.inv(eye + s[0]) / z0
    y = y + 2j * math.pi * frequency * capacitance * np.array([[0, 0, 0], [0, 1, -1], [0, -1, 1]])
    return ((eye - z0 * y) @ np.linalg.inv(eye + z0 * y))[np.newaxis]


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5, 6])
def test_il_connected_not_below_il_min(seed):
    s = lossy_three_port(seed)
    connected = mixedmode.il_connected_db(s)[0]
    minimum = mixedmode.il_min_db(s)[0]
    print(f"seed {seed}: as connected {connected:.4f} dB, minimum {minimum:.4f} dB")
    assert connected >= minimum - 1e-9


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_il_connected_ignores_lossless_tuning(seed):
    s = lossy_three_port(seed)
    plain = mixedmode.il_connected_db(s)[0]
    for capacitance in (0.2e-12, 1.4e-12, 5e-12):
        tuned = mixedmode.il_connected_db(across_pair(s, capacitance))[0]
        print(f"seed {seed}: {plain:.6f} dB, with {capacitance * 1e12:g} pF across the pair {tuned:.6f} dB")
        assert tuned == pytest.approx(plain, abs=1e-9)


def test_il_connected_rejects_gain():
    s = balun_three_port(2.0, -2.0)
    with pytest.raises(ValueError, match="not passive"):
        mixedmode.il_connected_db(s)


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


@pytest.mark.parametrize("nports", [1, 2, 3, 4, 5])
def test_touchstone_round_trip(tmp_path, nports):
    rng = np.random.default_rng(29 + nports)
    frequency = np.geomspace(0.1e9, 10e9, 9)
    s = rng.normal(size=(9, nports, nports)) + 1j * rng.normal(size=(9, nports, nports))
    target = mixedmode.write_touchstone(tmp_path / f"trip.s{nports}p", frequency, s)
    network = mixedmode.load(target)
    error = np.max(np.abs(network.s - s))
    print(f"{nports}-port written and read back, largest error {error:.3e}")
    np.testing.assert_allclose(network.f, frequency, rtol=1e-12, atol=0)
    np.testing.assert_allclose(network.s, s, rtol=0, atol=1e-12)
    np.testing.assert_allclose(network.z0, 50.0)


@pytest.mark.parametrize("name, frequency, value, message", [
    ("wrong.s3p", [1e9, 2e9], 0.5, "name does not match"),
    ("falling.s2p", [2e9, 1e9], 0.5, "monotonically"),
    ("nan.s2p", [1e9, 2e9], math.nan, "not finite"),
    ("inf.s2p", [1e9, math.inf], 0.5, "not finite"),
])
def test_write_touchstone_refuses(tmp_path, name, frequency, value, message):
    print("writing", name)
    s = np.full((2, 2, 2), value, dtype=complex)
    with pytest.raises(ValueError, match=message):
        mixedmode.write_touchstone(tmp_path / name, frequency, s)
    assert not (tmp_path / name).exists()


@pytest.mark.parametrize("name, message", [
    ("missing_wrdata.txt", "missing S_1_2"),
    ("short_wrdata.txt", "unequal"),
])
def test_wrdata_malformed(tmp_path, name, message):
    print("converting", name)
    with pytest.raises(ValueError, match=message):
        mixedmode.wrdata_to_touchstone(CASES / name, tmp_path / "out.s2p")


# termination and floating ports
def series_two_port(frequency, impedance, z0=50.0):
    impedance = np.broadcast_to(np.asarray(impedance, dtype=complex), (len(frequency),))
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = impedance / (impedance + 2 * z0)
    s[:, 0, 1] = s[:, 1, 0] = 2 * z0 / (impedance + 2 * z0)
    return mixedmode.network(frequency, s, z0)


def nodal_ports(admittance, keep, shorted=(), loads=None):
    # Load nodes by their impedances, ground the shorted ones, leave the rest open
    admittance = admittance.copy()
    for node, impedance in (loads or {}).items():
        admittance[:, node, node] += 1 / impedance
    alive = [node for node in range(admittance.shape[1]) if node not in shorted]
    impedance = np.linalg.inv(admittance[:, alive][:, :, alive])
    index = [alive.index(node) for node in keep]
    return impedance[:, index][:, :, index]


@pytest.mark.parametrize("load, expected", [
    (50.0, 30 / 130),
    (math.inf, 1.0),
    (0.0, -0.25),
    (20.0, 0.0),
])
def test_terminate_series_resistor(load, expected):
    print(f"30 ohm in series, far port in {load} ohm")
    frequency = np.array([1e9, 2e9])
    result = mixedmode.terminate(series_two_port(frequency, 30.0), {2: load})
    assert result.nports == 1
    np.testing.assert_allclose(result.s[:, 0, 0], expected, atol=1e-12)


def test_terminate_inductor_per_frequency():
    print("30 ohm in series, far port in 1 nH, reflection at each frequency")
    frequency = np.array([0.5e9, 2.45e9, 10e9])
    load = 2j * np.pi * frequency * 1e-9
    result = mixedmode.terminate(series_two_port(frequency, 30.0), {2: load})
    np.testing.assert_allclose(result.s[:, 0, 0], (30 + load - 50) / (30 + load + 50), atol=1e-12)


def test_terminate_lossless_stays_lossless():
    print("series inductor closed by a capacitor reflects all power")
    frequency = np.geomspace(0.1e9, 40e9, 9)
    omega = 2 * np.pi * frequency
    result = mixedmode.terminate(series_two_port(frequency, 1j * omega * 2e-9), {2: 1 / (1j * omega * 1e-12)})
    np.testing.assert_allclose(np.abs(result.s[:, 0, 0]), 1.0, atol=1e-12)


def test_terminate_port_swap():
    print("terminating port 1 equals terminating port 3 of the swapped network")
    frequency = np.array([1e9, 3e9])
    ports = mixedmode.network(frequency, synthetic.ports_s(
        np.linalg.inv(synthetic.nodal_admittance(frequency, 3, 4)), [50, 50, 50]))
    swapped = ports.copy()
    swapped.renumber([0, 2], [2, 0])
    load = np.array([30 + 20j, 75 - 5j])
    direct = mixedmode.terminate(ports, {1: load})
    other = mixedmode.terminate(swapped, {3: load})
    np.testing.assert_allclose(direct.s, other.s[:, ::-1, ::-1], atol=1e-12)


def test_terminate_matches_nodal_algebra():
    print("open, short and 1 nH on three nodes of a random active five-node network")
    frequency = np.geomspace(0.1e9, 40e9, 7)
    admittance = synthetic.nodal_admittance(frequency, 5, 7)
    ports = mixedmode.network(frequency, synthetic.ports_s(np.linalg.inv(admittance), [50] * 5))
    wire = 2j * np.pi * frequency * 1e-9
    result = mixedmode.terminate(ports, {1: math.inf, 3: 0.0, 5: wire})
    expected = synthetic.ports_s(
        nodal_ports(admittance, [1, 3], shorted=[2], loads={4: wire}), [50, 50])
    np.testing.assert_allclose(result.s, expected, atol=1e-10)
    np.testing.assert_allclose(result.z0, 50)


def test_terminate_refuses_bad_ports():
    print("port 4 of a three-port, and every port at once")
    frequency = np.array([1e9])
    ports = mixedmode.network(frequency, np.zeros((1, 3, 3)))
    with pytest.raises(ValueError, match="outside"):
        mixedmode.terminate(ports, {4: 50.0})
    with pytest.raises(ValueError, match="leaves none"):
        mixedmode.terminate(ports, {1: 50.0, 2: 50.0, 3: 50.0})
    with pytest.raises(ValueError, match="not a number"):
        mixedmode.terminate(ports, {1: math.nan})


def test_float_pair_resistors():
    print("50 ohm from each node to ground and 100 ohm between them: 50 ohm floating")
    frequency = np.array([1e9])
    admittance = np.array([[[1 / 50 + 1 / 100, -1 / 100], [-1 / 100, 1 / 50 + 1 / 100]]])
    ports = mixedmode.network(frequency, synthetic.ports_s(np.linalg.inv(admittance), [50, 50]))
    result = mixedmode.float_pair(ports, 1, 2)
    assert result.nports == 1
    np.testing.assert_allclose(result.z0, 100)
    np.testing.assert_allclose(result.s[:, 0, 0], (50 - 100) / (50 + 100), atol=1e-12)


@pytest.mark.parametrize("plus, minus", [(2, 3), (3, 2), (1, 3), (3, 1)])
def test_float_pair_matches_nodal_algebra(plus, minus):
    print(f"floating port from {plus} to {minus} of a random active three-node network")
    frequency = np.geomspace(0.1e9, 40e9, 7)
    admittance = synthetic.nodal_admittance(frequency, 3, 11)
    ports = mixedmode.network(frequency, synthetic.ports_s(np.linalg.inv(admittance), [50] * 3))
    result = mixedmode.float_pair(ports, plus, minus)

    # Drive the pair with one current in at plus and out at minus
    single = ({1, 2, 3} - {plus, minus}).pop()
    rows = []
    for port in sorted({single, plus}):
        row = np.zeros(3)
        if port == single:
            row[single - 1] = 1
        else:
            row[plus - 1], row[minus - 1] = 1, -1
        rows.append(row)
    incidence = np.array(rows)
    reference = [50 if port == single else 100 for port in sorted({single, plus})]
    expected = synthetic.ports_s(incidence @ np.linalg.inv(admittance) @ incidence.T, reference)
    np.testing.assert_allclose(result.s, expected, atol=1e-10)
    np.testing.assert_allclose(result.z0[0], reference)


def test_write_wrdata_round_trip(tmp_path):
    print("seven-port written as wrdata and read back")
    frequency = np.array([1e9, 2e9, 4e9])
    rng = np.random.default_rng(3)
    s = rng.normal(size=(3, 7, 7)) + 1j * rng.normal(size=(3, 7, 7))
    mixedmode.write_wrdata(tmp_path / "sweep.txt", frequency, s)
    read_frequency, read_s = mixedmode.read_wrdata(tmp_path / "sweep.txt")
    np.testing.assert_allclose(read_frequency, frequency, rtol=1e-12)
    np.testing.assert_allclose(read_s, s, rtol=1e-12)
