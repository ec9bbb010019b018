# Bench measurement tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from lunba import measure, mixedmode
from lunba.measure import MeasureError

import synthetic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "measure"
TONE = 2.45e9
PERIOD = 1 / TONE


def jittered_time(stop, step, seed=1):
    return synthetic.jittered_time(stop, step, seed)


def write_table(path, columns):
    synthetic.write_table(path, columns, digits=8)


def write_setup(path, setup):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in setup.items()))


# synthetic tran run
GAIN_SMALL_DB = 20.0
COMPRESSION_DB = 0.5
LOW_GAIN_STEP = 4.0
MODE_TAU = 1e-9
RING_TAU = 2e-9
GAIN_WIRE_DB = 18.5


def tran_case(folder, ring_tau=RING_TAU):
    kick, tone, step, toggle = 0.3e-9, 20 * PERIOD, 60 * PERIOD, 100 * PERIOD
    stop = toggle + 12e-9
    time = jittered_time(stop, PERIOD / 40)

    # source EMF at -40 dBm, then -22 dBm
    small, large = 6.32e-3, 50.2e-3
    amplitude = np.where(time < tone, 0, np.where(time < step, small, large))
    source = amplitude * np.sin(2 * np.pi * TONE * (time - tone))

    # gain, compressed after the step, falling after the toggle
    gain_small = 10 ** (GAIN_SMALL_DB / 20)
    gain_large = gain_small * 10 ** (-COMPRESSION_DB / 20)
    gain_low = gain_large / LOW_GAIN_STEP
    after = np.clip(time - toggle, 0, None)
    gain = np.where(time < step, gain_small,
                    np.where(time < toggle, gain_large,
                             gain_low + (gain_large - gain_low) * np.exp(-after / MODE_TAU)))
    differential = gain * source / 2

    # common-mode ring at 1 GHz after the kick
    since = np.clip(time - kick, 0, None)
    common = 1.19 + 0.05 * np.exp(-since / ring_tau) * np.sin(2 * np.pi * 1e9 * since)

    write_table(folder / "tran.txt", {
        "time": time, "v(src)": source,
        "v(outp)": common + differential / 2, "v(outn)": common - differential / 2})
    write_setup(folder / "tran_setup.txt", {
        "tone_hz": TONE, "kick_s": kick, "tone_s": tone, "step_s": step, "toggle_s": toggle})


def wire_case(folder, ring_tau=RING_TAU):
    # -40 dBm through the input wire, lower gain
    time = jittered_time(40 * PERIOD, PERIOD / 40)
    source = 6.32e-3 * np.sin(2 * np.pi * TONE * time)
    output = 10 ** (GAIN_WIRE_DB / 20) * source / 2
    write_table(folder / "tran_wire.txt", {
        "time": time, "v(src)": source, "v(outp)": 1.19 + output / 2, "v(outn)": 1.19 - output / 2})

    # open input: the die bounces on its wires, the common mode rings against vss
    kick, stop = 0.3e-9, 8e-9
    time = jittered_time(stop, 5e-12)
    since = np.clip(time - kick, 0, None)
    bounce = 0.05 * np.sin(2 * np.pi * 0.8e9 * since)
    common = 1.3 + 0.02 * np.exp(-since / ring_tau) * np.sin(2 * np.pi * 1e9 * since)
    write_table(folder / "tran_open.txt", {
        "time": time, "v(outp)": common + bounce, "v(outn)": common + bounce, "v(xfix.vss)": bounce})
    write_setup(folder / "tran_wire_setup.txt", {
        "tone_hz": TONE, "tone_s": 0.0, "stop_s": 40 * PERIOD, "kick_s": kick, "open_stop_s": stop})


def stress_case(folder):
    toggle, stress, stop = 16 * PERIOD, 24 * PERIOD, 40 * PERIOD
    time = jittered_time(stop, PERIOD / 40)
    write_table(folder / "tran_stress.txt", stress_columns(time, toggle, stress))
    write_setup(folder / "tran_stress_setup.txt", {
        "tone_hz": TONE, "toggle_s": toggle, "stress_s": stress, "stop_s": stop})


# Stress case: ground bounce on vss, and each node's level over vss and share of
# the tone in either gain mode. High gain is worst at the mixer gates and the
# cascodes, with the oxide's peak across the cascode line's pMOS, low gain at
# the closed output switch's drain and at M1.
VSS = 0.05
STRESS_WAVES = {
    "vdd": (1.2, None, 0), "mid": (0.6, None, 0), "nb": (0.5, None, 0),
    "outp": (1.2, "out", 1), "outn": (1.2, "out", -1), "gp": (0.55, "gate", 1), "gn": (0.55, "gate", -1),
    "sp": (0.0, "source", 1), "sn": (0.0, "source", -1), "dp": (0.45, "drain", 1), "dn": (0.45, "drain", -1),
    "id": (0.0, "switch_in", 1), "is": (0.0, "switch_in", -1),
    "od": (0.0, "switch_drain", 1), "os": (0.0, "switch_source", -1),
    "pd": (0.0, None, 0), "cg": (1.1, None, 0), "pdc": (0.0, None, 0), "swpd": (0.0, None, 0),
}
STRESS_AMPLITUDE = {
    "hg": {"out": 0.5, "drain": 0.1, "gate": 0.2, "source": 0.05, "switch_in": 0.3,
           "switch_drain": 0.2, "switch_source": 0.2},
    "lg": {"out": 0.3, "drain": 0.3, "gate": 0.1, "source": -0.45, "switch_in": 0.1,
           "switch_drain": 0.35, "switch_source": 0.1},
}
STRESS_SWITCH_GATE = {"hg": 0.0, "lg": 1.2}
STRESS_EXPECTED = {
    "hg": {"out_peak_v": 1.7, "m2_vds_peak_v": 1.15, "mixer_vgs_peak_v": 1.1, "switch_low_v": -0.3,
           "junction_low_v": -0.3, "oxide_peak_v": 1.2, "vds_peak_v": 1.15},
    "lg": {"out_peak_v": 1.5, "m2_vds_peak_v": 0.75, "mixer_vgs_peak_v": 0.9, "switch_low_v": -0.35,
           "junction_low_v": -0.45, "oxide_peak_v": 1.55, "vds_peak_v": 1.2},
}
STRESS_DBM = {"hg": -10.0, "lg": 0.0}


def stress_columns(time, toggle, stress):
    # Switch modes a hair after the toggle, where the tone crosses zero.
    sine = np.sin(2 * np.pi * TONE * time)
    low_gain = time > toggle + 1e-15

    def by_mode(values):
        return np.where(low_gain, values["lg"], values["hg"])

    columns = {"time": time, measure.STRESS_NODES["vss"]: np.full_like(time, VSS)}
    for name, (level, swing, sign) in STRESS_WAVES.items():
        amplitude = by_mode({mode: table.get(swing, 0.0) for mode, table in STRESS_AMPLITUDE.items()})
        columns[measure.STRESS_NODES[name]] = VSS + level + sign * amplitude * sine
    columns[measure.STRESS_NODES["sw"]] = VSS + by_mode(STRESS_SWITCH_GATE)

    # source EMF of the stated level, low gain from the stress time
    emf = {mode: math.sqrt(0.4 * 10 ** (level / 10)) for mode, level in STRESS_DBM.items()}
    columns[measure.STRESS_NODES["src"]] = np.where(time < stress, emf["hg"], emf["lg"]) * sine
    return columns


def power_case(folder, tau=50e-9):
    ramp, stop = 100e-9, 1100e-9
    time = jittered_time(stop, 1e-9)
    after = np.clip(time - ramp, 0, None)
    current = np.where(time < ramp, -4e-3 * time / ramp, -8e-3 + 4e-3 * np.exp(-after / 20e-9))
    bias = np.where(time < ramp, 0.31 * time / ramp, 0.62 - 0.31 * np.exp(-after / tau))
    write_table(folder / "power.txt", {"time": time, "i(vsupply)": current, "v(xfix.ibias)": bias})
    write_setup(folder / "power_setup.txt", {"vdd_v": 1.2, "reference_a": 100e-6, "ramp_s": ramp})


# synthetic sp run: a random active network whose seven nodes are the bench's ports
# (rfin, gp, gn, outp, outn, supply wire, ground wire), one network a gain mode
SP_SEEDS = {"hg": 21, "lg": 22}
SP_OFF_SEED = 23
SP_WIDE = 0.1e9 * 10 ** (np.arange(105) / 40)
SP_BAND = np.linspace(2.40e9, 2.50e9, 11)


def sp_network(frequency, mode):
    return synthetic.nodal_admittance(frequency, 7, SP_SEEDS[mode])


def sp_case(folder):
    for mode in SP_SEEDS:
        for name, frequency in (("wide", SP_WIDE), ("band", SP_BAND)):
            s = synthetic.ports_s(np.linalg.inv(sp_network(frequency, mode)), [50] * 7)
            mixedmode.write_wrdata(folder / f"sp7_{mode}_{name}.txt", frequency, s)

    # the band with pd high
    off = synthetic.nodal_admittance(SP_BAND, 7, SP_OFF_SEED)
    mixedmode.write_wrdata(folder / "sp7_off_band.txt", SP_BAND, synthetic.ports_s(np.linalg.inv(off), [50] * 7))


def nodal_two_port(frequency, admittance):
    # gates open, 1 nH wires, a current into outp and out of outn for the floating port
    wire = 1 / (2j * np.pi * frequency * 1e-9)
    admittance = admittance.copy()
    admittance[:, 5, 5] += wire
    admittance[:, 6, 6] += wire
    incidence = np.array([[1, 0, 0, 0, 0, 0, 0], [0, 0, 0, 1, -1, 0, 0]])
    return synthetic.ports_s(incidence @ np.linalg.inv(admittance) @ incidence.T, [50, 100])


def nodal_four_port(frequency, admittance, input_siemens, vdd_h, vss_h):
    # input_siemens None grounds rfin
    omega = 2 * np.pi * frequency
    admittance = admittance.copy()
    admittance[:, 5, 5] += 1 / (1j * omega * vdd_h)
    admittance[:, 6, 6] += 1 / (1j * omega * vss_h)
    if input_siemens is None:
        impedance = np.linalg.inv(admittance[:, 1:, 1:])[:, :4, :4]
    else:
        admittance[:, 0, 0] += input_siemens
        impedance = np.linalg.inv(admittance)[:, 1:5, 1:5]
    return synthetic.ports_s(impedance, [50] * 4)


SP_INPUTS = {"r50": 1 / 50, "open": 0, "short": None,
             "wire": 1 / (50 + 2j * np.pi * SP_WIDE * 1e-9), "r300": 1 / 300}


def common_mode_cases():
    # every input case behind every wire pair, by plain nodal algebra
    cases = {}
    for mode in SP_SEEDS:
        admittance = sp_network(SP_WIDE, mode)
        for name, siemens in SP_INPUTS.items():
            for vdd_h, vss_h in measure.WIRE_PAIRS_H:
                cases[mode, name, vdd_h, vss_h] = mixedmode.common_mode_stability(
                    nodal_four_port(SP_WIDE, admittance, siemens, vdd_h, vss_h))
    return cases


def expected_sp_figures():
    band, wide = [], []
    two_wide = SP_WIDE[:81]
    for mode in SP_SEEDS:
        s11 = nodal_two_port(SP_BAND, sp_network(SP_BAND, mode))[:, 0, 0]
        band.append(np.max(20 * np.log10(np.abs(s11))))
        wide.append(mixedmode.rollett(nodal_two_port(two_wide, sp_network(two_wide, mode))))
    cases = common_mode_cases()
    lowest = min(cases.values(), key=lambda pair: np.min(pair[0]))
    expected = {
        "s11_max_db": max(band),
        "k_min": min(np.min(k) for k, mu in wide),
        "mu_min": min(np.min(mu) for k, mu in wide),
        "s11_off_max_db": np.max(20 * np.log10(np.abs(nodal_two_port(
            SP_BAND, synthetic.nodal_admittance(SP_BAND, 7, SP_OFF_SEED))[:, 0, 0]))),
        "k_cm_min": min(np.min(k) for k, mu in cases.values()),
        "mu_cm_min": min(np.min(mu) for k, mu in cases.values()),
        "k_cm_min_ghz": SP_WIDE[np.argmin(lowest[0])] / 1e9,
    }
    for name in SP_INPUTS:
        expected[f"k_cm_input_{name}"] = min(np.min(k) for key, (k, mu) in cases.items() if key[1] == name)
    return expected


# sp bench
def test_sp_figures_match_nodal_algebra(tmp_path):
    print("random seven-node network, every case terminated by plain nodal algebra")
    sp_case(tmp_path)
    figures = measure.sp_figures(tmp_path)
    expected = expected_sp_figures()
    print(figures)
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-9, abs=1e-9), name

    # every input case gives a figure of its own
    inputs = [figures[f"k_cm_input_{name}"] for name in measure.INPUT_CASES]
    assert len({round(value, 6) for value in inputs}) == len(inputs)


def test_sp_cm_gives_the_common_mode_figures_of_sp(tmp_path):
    print("the mismatch bench's wide sweeps alone give the same common-mode figures")
    sp_case(tmp_path)
    figures = measure.sp_figures(tmp_path)
    for mode in SP_SEEDS:
        (tmp_path / f"sp7_{mode}_band.txt").unlink()
    (tmp_path / "sp7_off_band.txt").unlink()
    common = measure.sp_cm_figures(tmp_path)
    assert common == {name: value for name, value in figures.items() if name.startswith(("k_cm", "mu_cm"))}


def test_sp_worst_common_mode_case_is_a_crossed_one(tmp_path, capsys):
    print("the network's lowest K_cm needs an input case and a wire pair that were never tried together")
    sp_case(tmp_path)
    figures = measure.sp_figures(tmp_path)
    cases = common_mode_cases()
    mode, name, vdd_h, vss_h = min(cases, key=lambda key: np.min(cases[key][0]))
    assert name != "r50" and (vdd_h, vss_h) != (1e-9, 1e-9)

    # the old search: wire pairs at 50 ohm, input cases behind 1 nH wires
    uncrossed = min(np.min(k) for key, (k, mu) in cases.items()
                    if key[1] == "r50" or key[2:] == (1e-9, 1e-9))
    assert figures["k_cm_min"] < uncrossed
    assert measure.case_name(mode, name, vdd_h, vss_h) in capsys.readouterr().err


def test_sp_unequal_wires_land_on_their_ports(tmp_path):
    print("2 nH supply and 0.5 nH ground wire on ports 6 and 7")
    sp_case(tmp_path)
    ports = measure.load_ports(tmp_path, "sp7_hg_wide", measure.WIDE_HZ, measure.WIDE_STEP)
    four = measure.sp_gates_outputs(measure.terminate_wires(ports, 2e-9, 0.5e-9), measure.INPUT_OHMS)
    expected = nodal_four_port(SP_WIDE, sp_network(SP_WIDE, "hg"), 1 / 50, 2e-9, 0.5e-9)
    np.testing.assert_allclose(four.s, expected, rtol=1e-9, atol=1e-12)
    swapped = nodal_four_port(SP_WIDE, sp_network(SP_WIDE, "hg"), 1 / 50, 0.5e-9, 2e-9)
    assert np.max(np.abs(four.s - swapped)) > 1e-3


def test_sp_two_port_stops_at_10_ghz(tmp_path):
    print("K of the two-port is taken to 10 GHz only, though the sweep goes on")
    sp_case(tmp_path)
    figures = measure.sp_figures(tmp_path)
    whole = min(np.min(mixedmode.rollett(nodal_two_port(SP_WIDE, sp_network(SP_WIDE, mode)))[0])
                for mode in SP_SEEDS)
    print(f"k_min {figures['k_min']:.6g}, to 40 GHz {whole:.6g}")
    assert whole < figures["k_min"] - 1e-3


def test_sp_writes_two_port_curves(tmp_path):
    print("two-port curves under the names that the datasheet reads")
    sp_case(tmp_path)
    measure.sp_figures(tmp_path)
    for mode in SP_SEEDS:
        for name, frequency in ((f"sp2_{mode}", SP_WIDE[:81]), (f"s11_{mode}", SP_BAND)):
            read_frequency, s = mixedmode.read_wrdata(tmp_path / f"{name}.txt")
            np.testing.assert_allclose(read_frequency, frequency, rtol=1e-12)
            np.testing.assert_allclose(s, nodal_two_port(frequency, sp_network(frequency, mode)),
                                       rtol=1e-9, atol=1e-12)


def rewrite_lines(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def replace_value(lines, row, column, text):
    words = lines[row].split()
    words[column] = text
    return lines[:row] + [" ".join(words)] + lines[row + 1:]


@pytest.mark.parametrize("fault, stem, change", [
    ("missing S_7_7", "sp7_lg_wide", lambda lines: [" ".join(line.split()[:-2]) for line in lines]),
    ("garbled number", "sp7_hg_wide", lambda lines: replace_value(lines, 40, 3, "0.1x2")),
    ("not finite", "sp7_lg_band", lambda lines: replace_value(lines, 5, 7, "nan")),
    ("infinite", "sp7_hg_band", lambda lines: replace_value(lines, 2, 1, "inf")),
    ("cut in a line", "sp7_hg_wide", lambda lines: lines[:-1] + [lines[-1][:200]]),
    ("cut at a line end", "sp7_lg_wide", lambda lines: lines[:-10]),
    ("band without its top", "sp7_hg_band", lambda lines: lines[:-1]),
    ("header only", "sp7_lg_band", lambda lines: lines[:1]),
])
def test_sp_bad_sweep_fails(tmp_path, fault, stem, change):
    print(f"{stem}: {fault}")
    sp_case(tmp_path)
    rewrite_lines(tmp_path / f"{stem}.txt", change)
    with pytest.raises(MeasureError):
        measure.sp_figures(tmp_path)


def test_sp_stale_sweep_fails(tmp_path):
    print("wide sweep written over by the band, as wrdata does after a failed analysis")
    sp_case(tmp_path)
    (tmp_path / "sp7_lg_wide.txt").write_text((tmp_path / "sp7_hg_band.txt").read_text())
    with pytest.raises(MeasureError, match="expected"):
        measure.sp_figures(tmp_path)
    sp_case(tmp_path)
    (tmp_path / "sp7_hg_band.txt").write_text((tmp_path / "sp7_hg_wide.txt").read_text())
    with pytest.raises(MeasureError, match="expected"):
        measure.sp_figures(tmp_path)


def test_sp_wrong_port_count_fails(tmp_path):
    print("six-port sweep in place of the seven-port")
    sp_case(tmp_path)
    s = synthetic.ports_s(np.linalg.inv(synthetic.nodal_admittance(SP_WIDE, 6, 5)), [50] * 6)
    mixedmode.write_wrdata(tmp_path / "sp7_hg_wide.txt", SP_WIDE, s)
    with pytest.raises(MeasureError, match="6 ports"):
        measure.sp_figures(tmp_path)


def test_sp_missing_file_fails(tmp_path):
    print("run without the low-gain band")
    sp_case(tmp_path)
    (tmp_path / "sp7_lg_band.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        measure.sp_figures(tmp_path)
    with pytest.raises(MeasureError):
        measure.sp_figures(tmp_path / "absent")


# fundamental by Fourier
def test_fundamental_amplitude_and_phase():
    print("sine of 0.3 V with offset and third harmonic on a jittered grid")
    time = jittered_time(20 * PERIOD, PERIOD / 30)
    omega = 2 * np.pi * TONE
    values = 0.5 + 0.3 * np.sin(omega * time) + 0.05 * np.sin(3 * omega * time)
    result = measure.fundamental(time, values, TONE, 5 * PERIOD, 10)
    assert abs(result) == pytest.approx(0.3, rel=1e-4)
    assert math.degrees(np.angle(result)) == pytest.approx(-90, abs=0.05)

    print("inverted sine flips the phase")
    result = measure.fundamental(time, -0.3 * np.sin(omega * time), TONE, 5 * PERIOD, 10)
    assert math.degrees(np.angle(result)) == pytest.approx(90, abs=0.05)


def test_fundamental_rejects_bad_windows():
    time = jittered_time(20 * PERIOD, PERIOD / 30)
    values = np.sin(2 * np.pi * TONE * time)
    print("window past the data")
    with pytest.raises(MeasureError):
        measure.fundamental(time, values, TONE, 15 * PERIOD, 10)
    print("fraction of a period")
    with pytest.raises(MeasureError):
        measure.fundamental(time, values, TONE, 0, 2.5)


# settling
def test_settle_time_of_exponential():
    print("rise with a 50 ns time constant settles to 1% in 50 ns * ln(100)")
    time = np.linspace(0, 1e-6, 5001)
    values = 0.6 * (1 - np.exp(-time / 50e-9))
    settle = measure.settle_time(time, values, 0.0, 0.01, 100e-9)
    assert settle == pytest.approx(50e-9 * math.log(100), rel=2e-3)


def test_settle_time_takes_last_excursion():
    print("glitch out of the band ends the settling at its trailing edge")
    time = np.linspace(0, 10e-9, 10001)
    values = np.where((time > 4e-9) & (time < 5e-9), 1.5, 1.0)
    assert measure.settle_time(time, values, 1e-9, 0.1, 1e-9) == pytest.approx(4e-9, abs=2e-12)


def test_settle_time_refuses_unsettled_run():
    print("a ramp still moving at the end is not settled")
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        measure.settle_time(time, 1 + time / 1e-9, 0.0, 0.01, 1e-9)


# common-mode ring
@pytest.mark.parametrize("tau, ratio", [(2e-9, math.exp(-2)), (-4e-9, math.exp(1))])
def test_ring_ratio(tau, ratio):
    print(f"ring with time constant {tau:g} s gives a ratio of {ratio:.4f}")
    time = np.linspace(0, 8e-9, 16001)
    values = 0.7 + 0.02 * np.exp(-time / tau) * np.sin(2 * np.pi * 1e9 * time)
    result = measure.ring_ratio(time, values, 0.7, (1e-9, 3e-9), (5e-9, 7e-9))
    assert result == pytest.approx(ratio, rel=1e-3)


def test_ring_ratio_needs_a_ring():
    print("a flat trace has no ring to compare")
    time = np.linspace(0, 8e-9, 1001)
    with pytest.raises(MeasureError):
        measure.ring_ratio(time, np.full_like(time, 0.7), 0.7, (1e-9, 3e-9), (5e-9, 7e-9))


# worst of several sweeps
def test_highest_in_band_both_orders():
    frequency = np.array([1.0e9, 2.40e9, 2.45e9, 2.50e9, 3.0e9])
    first = np.array([-2.0, -12.0, -9.0, -11.0, -1.0])
    second = np.array([-3.0, -14.0, -15.0, -13.0, -0.5])
    for sweeps in ([(frequency, first), (frequency, second)], [(frequency, second), (frequency, first)]):
        print("highest in band, sweeps in", "given" if sweeps[0][1] is first else "swapped", "order")
        assert measure.highest_in_band(sweeps, 2.40e9, 2.50e9) == -9.0


def test_worst_both_orders():
    low, high = np.array([1.4, 1.1, 1.6]), np.array([1.3, 1.2, 2.0])
    print("lowest and highest of two sweeps, both orders")
    assert measure.worst([low, high], min) == 1.1
    assert measure.worst([high, low], min) == 1.1
    assert measure.worst([low, high], max) == 2.0
    assert measure.worst([high, low], max) == 2.0
    with pytest.raises(MeasureError):
        measure.worst([low, np.array([np.nan])], min)


# tran bench
def test_tran_figures(tmp_path):
    print("synthetic tran run with known gain, compression, ring and settling")
    tran_case(tmp_path)
    figures = measure.tran_figures(tmp_path)
    print(figures)
    assert figures["gain_ss_db"] == pytest.approx(GAIN_SMALL_DB, abs=0.01)
    assert figures["gain_22_db"] == pytest.approx(GAIN_SMALL_DB - COMPRESSION_DB, abs=0.01)
    assert figures["compression_db"] == pytest.approx(COMPRESSION_DB, abs=0.01)
    assert figures["cm_ring_decay"] == pytest.approx(math.exp(-4e-9 / RING_TAU), rel=0.01)
    expected = MODE_TAU * math.log((LOW_GAIN_STEP - 1) / 0.1)
    assert figures["mode_settle_ns"] == pytest.approx(1e9 * expected, abs=0.1)


# tran_wire and tran_stress benches
def test_tran_wire_figures(tmp_path):
    print("synthetic wire case with an 18.5 dB gain")
    wire_case(tmp_path)
    figures = measure.tran_wire_figures(tmp_path)
    print(figures)
    assert figures["gain_wire_db"] == pytest.approx(GAIN_WIRE_DB, abs=0.01)
    assert figures["cm_ring_open"] == pytest.approx(math.exp(-4e-9 / RING_TAU), rel=0.01)


@pytest.mark.parametrize("tau, ratio", [(1e-9, math.exp(-4)), (-8e-9, math.exp(0.5))])
def test_tran_wire_open_ring_against_vss(tmp_path, tau, ratio):
    print(f"open-input ring with time constant {tau:g} s under a larger vss bounce")
    wire_case(tmp_path, ring_tau=tau)
    assert measure.tran_wire_figures(tmp_path)["cm_ring_open"] == pytest.approx(ratio, rel=0.01)


def test_tran_stress_figures(tmp_path):
    print("synthetic stress case with known peaks in each gain mode")
    stress_case(tmp_path)
    figures = measure.tran_stress_figures(tmp_path)
    print(figures)
    for mode, expected in STRESS_EXPECTED.items():
        assert figures[f"{mode}_in_dbm"] == pytest.approx(STRESS_DBM[mode], abs=0.02)
        for name, value in expected.items():
            assert figures[f"{mode}_{name}"] == pytest.approx(value, abs=0.005), f"{mode}_{name}"

    # worst of both modes, low gain here
    assert figures["oxide_peak_v"] == pytest.approx(1.55, abs=0.005)
    assert figures["vds_peak_v"] == pytest.approx(1.2, abs=0.005)
    assert figures["junction_low_v"] == pytest.approx(-0.45, abs=0.005)


def test_tran_stress_needs_dense_points(tmp_path):
    print("stress case sampled at 8 points a period")
    stress_case(tmp_path)
    table = measure.read_table(tmp_path / "tran_stress.txt")
    sparse = np.arange(0, len(table["time"]), 5)
    write_table(tmp_path / "tran_stress.txt", {name: values[sparse] for name, values in table.items()})
    with pytest.raises(MeasureError, match="too few points"):
        measure.tran_stress_figures(tmp_path)


@pytest.mark.parametrize("bench, name", [
    ("tran_wire", "tran_wire_setup.txt"), ("tran_wire", "tran_wire.txt"), ("tran_wire", "tran_open.txt"),
    ("tran_stress", "tran_stress_setup.txt"), ("tran_stress", "tran_stress.txt")])
def test_tran_wire_and_stress_need_every_file(tmp_path, bench, name):
    print(f"{bench} run without {name}")
    wire_case(tmp_path)
    stress_case(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        measure.BENCHES[bench](tmp_path)


def test_tran_stress_needs_every_node(tmp_path):
    print("stress table without the mixer's channel node")
    stress_case(tmp_path)
    path = tmp_path / "tran_stress.txt"
    path.write_text(path.read_text().replace(measure.STRESS_NODES["mid"], "v(xfix.xload.other)"))
    with pytest.raises(MeasureError, match="no column"):
        measure.tran_stress_figures(tmp_path)


def test_tran_stress_garbled_row(tmp_path):
    print("stress table with a garbled row")
    stress_case(tmp_path)
    path = tmp_path / "tran_stress.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unreadable"):
        measure.tran_stress_figures(tmp_path)


@pytest.mark.parametrize("bench, name", [("tran_wire", "tran_wire.txt"), ("tran_stress", "tran_stress.txt")])
def test_tran_wire_and_stress_refuse_aborted_run(tmp_path, bench, name):
    print(f"{bench} run that stops two periods early")
    wire_case(tmp_path)
    stress_case(tmp_path)
    table = measure.read_table(tmp_path / name)
    kept = table["time"] < table["time"][-1] - 2 * PERIOD
    write_table(tmp_path / name, {column: values[kept] for column, values in table.items()})
    with pytest.raises(MeasureError, match="not at its stop time"):
        measure.BENCHES[bench](tmp_path)


def test_tran_stress_level_inside_the_run(tmp_path):
    print("low-gain level set after the end of the run")
    stress_case(tmp_path)
    setup = measure.read_setup(tmp_path / "tran_stress_setup.txt", [])
    setup["stress_s"] = 1e-6
    write_setup(tmp_path / "tran_stress_setup.txt", setup)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.tran_stress_figures(tmp_path)


def test_tran_refuses_unsettled_tone(tmp_path):
    print("output still growing in the last windows before the step")
    tran_case(tmp_path)
    table = measure.read_table(tmp_path / "tran.txt")
    time = table["time"]
    growth = 1 + 0.05 * np.clip(time - 10 * PERIOD, 0, None) / (40 * PERIOD)
    columns = dict(table)
    columns["v(outp)"] = 1.19 + (table["v(outp)"] - 1.19) * growth
    columns["v(outn)"] = 1.19 + (table["v(outn)"] - 1.19) * growth
    write_table(tmp_path / "tran.txt", columns)
    with pytest.raises(MeasureError, match="not settled"):
        measure.tran_figures(tmp_path)


def tank_onset(q, periods):
    """Tone switched on at t = 0 into a 2.375 GHz resonator, output as a gain of 20 log |H|."""
    centre = 2 * np.pi * 2.375e9
    tank = signal.lti([centre / q, 0], [1, centre / q, centre ** 2])
    time = np.arange(0, periods * PERIOD, PERIOD / 80)
    source = np.sin(2 * np.pi * TONE * time)
    _, response, _ = signal.lsim(tank, source, time)
    steady_db = 20 * np.log10(abs(tank.freqresp([2 * np.pi * TONE])[1][0]))
    return time, source, response / 2, steady_db


def test_gain_windows_after_a_q9_onset():
    print("tone switched on into a Q = 9 tank, windows 10 periods and then SETTLE_PERIODS after it")
    time, source, output, steady_db = tank_onset(9, 60)

    # the old windows, opening 10 periods after the onset, see the ring
    with pytest.raises(MeasureError, match="not settled"):
        measure.window_gain("gain", time, source, output, TONE, 30 * PERIOD)

    # the new windows accept and read the steady gain
    stop = (measure.SETTLE_PERIODS + 2 * measure.GAIN_PERIODS) * PERIOD
    gain = measure.settled_gain("gain", time, source, output, TONE, 0.0, stop)
    print(f"settled gain {gain:.4f} dB against {steady_db:.4f} dB")
    assert gain == pytest.approx(steady_db, abs=0.01)


def test_tran_refuses_windows_before_the_tank_settles(tmp_path):
    print("step placed 30 periods after the tone, so its windows open 10 periods in")
    tran_case(tmp_path)
    setup = measure.read_setup(tmp_path / "tran_setup.txt", [])
    setup["step_s"] = setup["tone_s"] + 30 * PERIOD
    write_setup(tmp_path / "tran_setup.txt", setup)
    with pytest.raises(MeasureError, match="before the 20"):
        measure.tran_figures(tmp_path)


def test_tran_growing_ring(tmp_path):
    print("a growing common-mode ring gives a ratio above 1")
    tran_case(tmp_path, ring_tau=-8e-9)
    assert measure.tran_figures(tmp_path)["cm_ring_decay"] == pytest.approx(math.exp(0.5), rel=0.01)


# power bench
def test_power_figures(tmp_path):
    print("8 mA at 1.2 V plus the 100 uA reference, bias settling to 1%")
    power_case(tmp_path)
    figures = measure.power_figures(tmp_path)
    print(figures)
    assert figures["power_mw"] == pytest.approx(1.2 * 8.1, rel=1e-4)
    assert figures["supply_ma"] == pytest.approx(8.0, rel=1e-4)
    assert figures["nb_v"] == pytest.approx(0.62, rel=1e-4)
    assert figures["bias_settle_ns"] == pytest.approx(50 * math.log(50), abs=1.0)


# missing and garbled inputs
@pytest.mark.parametrize("name", [
    "tran_garbled.txt", "tran_ragged.txt", "tran_truncated.txt", "tran_backwards.txt", "tran_nan.txt"])
def test_garbled_table_fails(name):
    print(f"reading {name}")
    with pytest.raises(MeasureError):
        measure.read_table(CASES / name)


def test_garbled_setup_fails():
    print("setup line without '='")
    with pytest.raises(MeasureError):
        measure.read_setup(CASES / "setup_garbled.txt", ["tone_hz"])


def test_missing_files_fail(tmp_path):
    print("empty run folder")
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "tran.txt")
    with pytest.raises(MeasureError):
        measure.tran_figures(tmp_path)
    with pytest.raises(MeasureError):
        measure.power_figures(tmp_path)


def test_missing_column_fails(tmp_path):
    print("power table without the supply current")
    power_case(tmp_path)
    table = (tmp_path / "power.txt").read_text().replace("i(vsupply)", "i(vother)")
    (tmp_path / "power.txt").write_text(table)
    with pytest.raises(MeasureError):
        measure.power_figures(tmp_path)


# command line
def run_command(arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "lunba.measure", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_command_prints_figures(tmp_path):
    print("power bench through the command line, folder from SIGNOFF_DIR")
    power_case(tmp_path)
    result = run_command(["power"], tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    assert "power_mw = 9.72" in result.stdout


def test_command_prints_stress_figures(tmp_path):
    print("tran_stress bench through the command line")
    stress_case(tmp_path)
    result = run_command(["tran_stress", "--folder", str(tmp_path)])
    print(result.stdout)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["hg_mixer_vgs_peak_v"]) == pytest.approx(1.1, abs=0.005)
    assert float(printed["lg_oxide_peak_v"]) == pytest.approx(1.55, abs=0.005)


def test_command_fails_on_bad_input(tmp_path):
    print("empty folder, garbled table and no folder at all")
    assert run_command(["tran"], tmp_path).returncode != 0
    (tmp_path / "tran.txt").write_text((CASES / "tran_garbled.txt").read_text())
    write_setup(tmp_path / "tran_setup.txt", {
        "tone_hz": TONE, "kick_s": 0.3e-9, "tone_s": 1e-8, "step_s": 2e-8, "toggle_s": 3e-8})
    result = run_command(["tran", "--folder", str(tmp_path)])
    assert result.returncode != 0
    assert "error" in result.stderr
    assert run_command(["power"]).returncode != 0


# reference-current steps and gain toggles, run outside CI
def static_nodes(time, skip=()):
    return {measure.STRESS_NODES[name]: np.full_like(time, VSS + level)
            for name, (level, _, _) in STRESS_WAVES.items() if name not in skip} | {
        measure.STRESS_NODES["vss"]: np.full_like(time, VSS), measure.STRESS_NODES["sw"]: np.full_like(time, VSS)}


def test_ibias_figures(tmp_path):
    print("reference cut, then doubled, with known currents and a 50 ns recovery of nb")
    fault, back, stop, tau = 1.5e-6, 4.5e-6, 7.5e-6, 50e-9
    time = jittered_time(stop, 1e-9)
    for case, scale in (("absent", 0.1), ("doubled", 2.0)):
        # the reference returns over the bench's 10 ns edge
        during = (time >= fault) & (time < back + 10e-9)
        after = np.clip(time - back - 10e-9, 0, None)
        current = np.where(during, -8e-3 * scale, -8e-3)
        bias = np.where(during, 0.5 * scale, 0.5 + 0.5 * (scale - 1) * np.exp(-after / tau))
        columns = {"time": time, "i(vsupply)": current} | static_nodes(time, skip=("nb",))
        columns[measure.STRESS_NODES["nb"]] = bias
        write_table(tmp_path / f"ibias_{case}.txt", columns)
    write_setup(tmp_path / "ibias_setup.txt", {"fault_s": fault, "return_s": back, "stop_s": stop, "vdd_v": 1.2})
    figures = measure.ibias_figures(tmp_path)
    print(figures)
    assert figures["absent_supply_during_ma"] == pytest.approx(0.8, rel=1e-3)
    assert figures["doubled_supply_during_ma"] == pytest.approx(16.0, rel=1e-3)
    assert figures["doubled_supply_after_ma"] == pytest.approx(8.0, rel=1e-3)
    assert figures["doubled_nb_during_v"] == pytest.approx(1.0, rel=1e-3)
    assert figures["doubled_recovery_ns"] == pytest.approx(10 + 50 * math.log(0.5 / 0.005), abs=2)

    # the widest channel is the cascode line's nMOS, off across the line
    assert figures["absent_vds_peak_v"] == pytest.approx(1.1, abs=1e-6)


def test_gain_toggle_figures(tmp_path):
    print("20 dB in high gain, 4 dB in low gain, 1 ns envelope after each edge")
    low, high, stop, tau = 40 * PERIOD, 80 * PERIOD, 120 * PERIOD, 1e-9
    time = jittered_time(stop, PERIOD / 40)
    source = 50e-3 * np.sin(2 * np.pi * TONE * time)
    high_gain, low_gain = 10.0, 10 ** (4 / 20)
    to_low = low_gain + (high_gain - low_gain) * np.exp(-np.clip(time - low, 0, None) / tau)
    back = high_gain + (low_gain - high_gain) * np.exp(-np.clip(time - high, 0, None) / tau)
    gain = np.where(time < low, high_gain, np.where(time < high, to_low, back))
    columns = {"time": time, "v(src)": source} | static_nodes(time, skip=("outp", "outn"))
    columns["v(outp)"] = 1.2 + gain * source / 4
    columns["v(outn)"] = 1.2 - gain * source / 4
    write_table(tmp_path / "gain_toggle.txt", columns)
    write_setup(tmp_path / "gain_toggle_setup.txt", {"tone_hz": TONE, "low_s": low, "high_s": high, "stop_s": stop})
    figures = measure.gain_toggle_figures(tmp_path)
    print(figures)
    assert figures["gain_high_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["gain_low_db"] == pytest.approx(4.0, abs=0.01)
    assert figures["gain_return_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["to_low_settle_ns"] == pytest.approx(math.log((high_gain - low_gain) / (0.1 * low_gain)), abs=0.2)


# power-down benches
def edge_case(folder, stem, edge, stop, gain_of, extra=None):
    time = jittered_time(stop, PERIOD / 40)
    source = 20e-3 * np.sin(2 * np.pi * TONE * time)
    gain = gain_of(time)
    columns = {"time": time, "v(src)": source,
               "v(outp)": 1.2 + gain * source / 4, "v(outn)": 1.2 - gain * source / 4}
    columns.update(extra(time) if extra else {})
    write_table(folder / f"{stem}.txt", columns)
    write_setup(folder / f"{stem}_setup.txt", {"tone_hz": TONE, "edge_s": edge, "stop_s": stop})


def test_shutdown_figures(tmp_path):
    print("gain of 10 falling with a 2 ns time constant from the edge to 1e-5")
    edge, stop, tau = 40 * PERIOD, 40 * PERIOD + 60e-9, 2e-9
    edge_case(tmp_path, "shutdown", edge, stop,
              lambda time: np.where(time < edge, 10.0, 1e-4 + 10.0 * np.exp(-np.clip(time - edge, 0, None) / tau)))
    figures = measure.shutdown_figures(tmp_path)
    print(figures)
    # 30 dB down after tau ln(31.6), less the half period that each envelope window spans
    assert figures["shutdown_ns"] == pytest.approx(1e9 * tau * math.log(10 ** 1.5), abs=0.3)
    assert figures["shutdown_floor_db"] < -60


def test_shutdown_refuses_a_run_that_ends_too_soon(tmp_path):
    print("outputs still above the threshold at the run's end")
    edge, stop = 40 * PERIOD, 40 * PERIOD + 10e-9
    edge_case(tmp_path, "shutdown", edge, stop,
              lambda time: np.where(time < edge, 10.0, 10.0 * np.exp(-np.clip(time - edge, 0, None) / 20e-9)))
    with pytest.raises(MeasureError, match="not 30 dB under"):
        measure.shutdown_figures(tmp_path)


def test_wakeup_figures(tmp_path):
    print("gain rising from zero to 10 with a 100 ns time constant, nb with 50 ns")
    edge, stop, tau = 25 * PERIOD, 25 * PERIOD + 1.2e-6, 100e-9
    rise = lambda time: 1 - np.exp(-np.clip(time - edge, 0, None) / tau)
    edge_case(tmp_path, "wakeup", edge, stop, lambda time: 10.0 * rise(time),
              lambda time: {"v(xfix.ibias)": 0.65 * (1 - np.exp(-np.clip(time - edge, 0, None) / 50e-9))})
    figures = measure.wakeup_figures(tmp_path)
    print(figures)
    band = 1 - 10 ** (-0.5 / 20)
    assert figures["wakeup_ns"] == pytest.approx(1e9 * tau * math.log(1 / band), abs=1.0)
    assert figures["wakeup_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["wakeup_nb_ns"] == pytest.approx(50 * math.log(100), abs=1.0)


def test_wakeup_refuses_an_unsettled_run(tmp_path):
    print("gain still rising in the final window")
    edge, stop = 25 * PERIOD, 25 * PERIOD + 0.5e-6
    edge_case(tmp_path, "wakeup", edge, stop,
              lambda time: 10.0 * (1 - np.exp(-np.clip(time - edge, 0, None) / 300e-9)),
              lambda time: {"v(xfix.ibias)": np.full_like(time, 0.65)})
    with pytest.raises(MeasureError, match="not settled"):
        measure.wakeup_figures(tmp_path)


def test_off_stress_figures(tmp_path):
    print("pd high, 0 dBm at the source, 0.4 V differential at the gates")
    stop, start = 40 * PERIOD, 20 * PERIOD
    time = jittered_time(stop, PERIOD / 40)
    sine = np.sin(2 * np.pi * TONE * time)
    columns = {"time": time} | static_nodes(time, skip=("gp", "gn"))
    columns[measure.STRESS_NODES["src"]] = math.sqrt(0.4) * sine
    columns[measure.STRESS_NODES["gp"]] = VSS + 0.2 * sine
    columns[measure.STRESS_NODES["gn"]] = VSS - 0.2 * sine
    write_table(tmp_path / "off_stress.txt", columns)
    write_setup(tmp_path / "off_stress_setup.txt", {"tone_hz": TONE, "start_s": start, "stop_s": stop})
    figures = measure.off_stress_figures(tmp_path)
    print(figures)
    assert figures["off_in_dbm"] == pytest.approx(0.0, abs=0.02)
    assert figures["off_gate_swing_v"] == pytest.approx(0.4, abs=0.002)
    # the cascode line's pMOS holds the widest oxide, pd against vdd
    assert figures["off_oxide_peak_v"] == pytest.approx(1.2, abs=0.005)


def test_pd_toggle_figures(tmp_path):
    print("gain of 20 dB, off twice, back to 19.8 dB after the first edge and 20 dB after the second")
    off1, on1 = 40 * PERIOD, 80 * PERIOD
    off2, on2, stop = 200 * PERIOD, 240 * PERIOD, 360 * PERIOD
    time = jittered_time(stop, PERIOD / 40)
    source = 50e-3 * np.sin(2 * np.pi * TONE * time)
    again = 10 ** (19.8 / 20)
    gain = np.select([time < off1, time < on1, time < off2, time < on2], [10.0, 0.0, again, 0.0], 10.0)
    columns = {"time": time, "v(src)": source} | static_nodes(time, skip=("outp", "outn"))
    columns["v(outp)"] = 1.2 + gain * source / 4
    columns["v(outn)"] = 1.2 - gain * source / 4
    write_table(tmp_path / "pd_toggle.txt", columns)
    write_setup(tmp_path / "pd_toggle_setup.txt", {"tone_hz": TONE, "off1_s": off1, "on1_s": on1,
                                                   "off2_s": off2, "on2_s": on2, "stop_s": stop})
    figures = measure.pd_toggle_figures(tmp_path)
    print(figures)
    assert figures["gain_first_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["gain_return_db"] == pytest.approx(0.2, abs=0.01)
