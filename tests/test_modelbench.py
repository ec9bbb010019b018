# Model bench tests

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lunba import modelbench
from lunba.measure import MeasureError

import synthetic

ROOT = Path(__file__).resolve().parents[1]
FREQUENCIES = np.array([2.44e9, 2.45e9, 2.46e9])
OMEGA = 2 * np.pi * FREQUENCIES
TONE = 2.45e9
PERIOD = 1 / TONE


def jittered_time(stop, step, seed=3):
    return synthetic.jittered_time(stop, step, seed)


def write_table(path, columns):
    synthetic.write_table(path, columns, digits=10)


def write_ac(path, columns):
    """An ac table as wrdata writes it, each complex vector as two columns of its name."""
    names = ["frequency"]
    values = [FREQUENCIES]
    for name, vector in columns.items():
        names += [name, name]
        values += [np.real(vector), np.imag(vector)]
    rows = np.column_stack(values)
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# block fits

def test_series_rlc_recovers_known_values():
    print("series R-L-C from three points")
    resistance, inductance, capacitance = 42.0, 1.3e-9, 1.4e-12
    impedance = resistance + 1j * (OMEGA * inductance - 1 / (OMEGA * capacitance))
    fitted = modelbench.series_rlc(FREQUENCIES, impedance)
    assert fitted == pytest.approx((resistance, inductance, capacitance), rel=1e-3)


def test_parallel_rlc_recovers_known_values():
    print("parallel R-L-C from three points")
    resistance, inductance, capacitance = 330.0, 3.1e-9, 1.33e-12
    admittance = 1 / resistance + 1j * (OMEGA * capacitance - 1 / (OMEGA * inductance))
    fitted = modelbench.parallel_rlc(FREQUENCIES, 1 / admittance)
    assert fitted == pytest.approx((resistance, inductance, capacitance), rel=1e-3)


def test_shunted_rl_recovers_known_values():
    print("series R-L with a shunt capacitor from three points")
    resistance, inductance, capacitance = 0.74, 0.18e-9, 0.26e-12
    impedance = 1 / (1j * OMEGA * capacitance + 1 / (resistance + 1j * OMEGA * inductance))
    fitted = modelbench.shunted_rl(FREQUENCIES, impedance)
    assert fitted == pytest.approx((resistance, inductance, capacitance), rel=1e-6)


def test_shunted_rl_refuses_loads_it_cannot_hold():
    print("capacitive, lossless, falling or short loads fit no shunted R-L")
    with pytest.raises(MeasureError):
        modelbench.shunted_rl(FREQUENCIES, 0.7 - 1j / (OMEGA * 10e-12))
    with pytest.raises(MeasureError):
        modelbench.shunted_rl(FREQUENCIES, 1j * OMEGA * 0.2e-9)
    with pytest.raises(MeasureError):
        modelbench.shunted_rl(FREQUENCIES, 0.7 + 1j * np.array([2.8, 2.75, 2.7]))
    with pytest.raises(MeasureError):
        modelbench.shunted_rl(FREQUENCIES[:2], (0.7 + 2.7j) * np.ones(2))


def test_fits_refuse_a_falling_reactance():
    print("a reactance that falls with frequency fits no R-L-C")
    falling = 40 + 1j * np.array([10.0, 5.0, 0.0])
    with pytest.raises(MeasureError):
        modelbench.series_rlc(FREQUENCIES, falling)
    with pytest.raises(MeasureError):
        modelbench.parallel_rlc(FREQUENCIES, 1 / (0.003 - 1j * np.array([0.0, 0.001, 0.002])))
    with pytest.raises(MeasureError):
        modelbench.series_rlc(FREQUENCIES[:2], falling[:2])


def test_imbalance_sign_and_order():
    print("imbalance of outp against -outn, both orders")
    plus = 1.1 * np.exp(1j * np.radians(5.0))
    amplitude, phase = modelbench.imbalance(plus, -1.0)
    assert amplitude == pytest.approx(20 * math.log10(1.1), abs=1e-9)
    assert phase == pytest.approx(5.0, abs=1e-9)
    amplitude, phase = modelbench.imbalance(-1.0, plus)
    assert amplitude == pytest.approx(-20 * math.log10(1.1), abs=1e-9)
    assert phase == pytest.approx(-5.0, abs=1e-9)


def test_cubic_term_of_a_known_cubic():
    print("c3 from the compression slope of y = a1 x + a3 x^3")
    a1, a3, gate_per_emf = 0.02, -0.13, 0.8
    emf = np.array([0.01, 0.05, 0.1, 0.2])
    gain = a1 * gate_per_emf + 0.75 * a3 * gate_per_emf ** 3 * emf ** 2
    slope = np.polyfit(emf ** 2, gain, 1)[0] / (a1 * gate_per_emf)
    assert modelbench.cubic_term(slope, gate_per_emf) == pytest.approx(a3 / a1, rel=1e-9)
    with pytest.raises(MeasureError):
        modelbench.cubic_term(slope, 0.0)


def test_cubic_intercept_of_a_known_cubic():
    print("two tones of EMF e on y = g e + c3 (g e)^3 meet their products where e^2 = 4/3/|c3|/g^2")
    c3, gate_per_emf = -10.0, 1.5
    intercept = modelbench.cubic_intercept_dbm(c3, gate_per_emf)
    assert modelbench.emf_of(intercept) == pytest.approx(math.sqrt(4 / 3 / 10.0) / 1.5, rel=1e-9)
    assert modelbench.cubic_intercept_dbm(-c3, gate_per_emf) == pytest.approx(intercept, abs=1e-12)
    for c3, gate_per_emf in ((0.0, 1.5), (float("nan"), 1.5), (-10.0, 0.0)):
        with pytest.raises(MeasureError):
            modelbench.cubic_intercept_dbm(c3, gate_per_emf)


def test_twotone_levels_sit_under_the_intercept():
    print("five whole-dBm levels from 40 to 20 dB under the intercept")
    assert modelbench.twotone_levels(-1.2) == (-41, -36, -31, -26, -21)
    assert modelbench.twotone_levels(16.4) == (-24, -19, -14, -9, -4)


def test_noise_figure_of_a_known_density():
    print("an input density equal to the source's own makes 3.01 dB")
    source = 4 * modelbench.BOLTZMANN * modelbench.REFERENCE_K * modelbench.SOURCE_OHMS
    figures = modelbench.noise_figure(np.array([math.sqrt(source), 0.0]))
    assert figures == pytest.approx([10 * math.log10(2), 0.0], abs=1e-9)


def write_noise_raw(path, sources, extra=0.0):
    """An ASCII raw file of a noise run at three frequencies: each source's total
    followed by two parts, then the run's total plus an extra density."""
    names = ["frequency", "inoise_spectrum"]
    columns = [FREQUENCIES, np.zeros(3)]
    for source, density in sources.items():
        density = np.full(3, density)
        names += [f"onoise_{source}", f"onoise_{source}_thermal", f"onoise_{source}_1overf"]
        columns += [density, density, np.zeros(3)]
    total = np.sqrt(sum(np.full(3, density) ** 2 for density in sources.values())) + extra
    names.append("onoise_spectrum")
    columns.append(total)
    lines = ["Title: * noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 3", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(3):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


# noise and imbalance composition

def test_read_noise_takes_each_source_once(tmp_path):
    print("source totals and parts from a raw file")
    sources = {"n.xcore.x1.nsg13_lv_nmos": 3e-12, "r.xbalun.rp1": 4e-12, "rmode": 1e-13,
               "n.xatten.xmi.nsg13_lv_nmos": 2e-12}
    path = tmp_path / "noise.raw"
    write_noise_raw(path, sources)
    frequency, totals = modelbench.read_noise(path)
    assert frequency == pytest.approx(FREQUENCIES)
    assert sorted(totals) == sorted(sources)
    core = modelbench.block_noise(totals, ("xcore",), ("xbalun", "xatten", "rmode"))
    assert core == pytest.approx(np.full(3, 9e-24))
    rest = modelbench.block_noise(totals, ("xbalun", "xatten", "rmode"), ("xcore",))
    assert rest == pytest.approx(np.full(3, 16e-24 + 4e-24 + 1e-26))


def test_read_noise_refuses_a_missing_source(tmp_path):
    print("sources that do not add up to the total")
    path = tmp_path / "noise.raw"
    write_noise_raw(path, {"r.xtank.rloadp": 1e-9}, extra=1e-12)
    with pytest.raises(MeasureError, match="add up"):
        modelbench.read_noise(path)
    path.write_text("Title: * noise\n")
    with pytest.raises(MeasureError, match="raw"):
        modelbench.read_noise(path)
    with pytest.raises(MeasureError):
        modelbench.read_noise(tmp_path / "none.raw")


def test_block_noise_refuses_an_unknown_block():
    with pytest.raises(MeasureError, match="no known block"):
        modelbench.block_noise({"r.xstray.r1": np.ones(3)}, ("xtank",), ("xcore",))


def test_noise_figure_of_known_parts():
    print("half the source's noise at the input and half from the outputs make 3.01 dB")
    source = 4 * modelbench.BOLTZMANN * modelbench.REFERENCE_K * modelbench.SOURCE_OHMS
    transfer = 0.02 * np.exp(0.7j)
    en = math.sqrt(source / 2)
    in_core = math.sqrt(source / 2 * 0.75) * abs(transfer)
    in_load = math.sqrt(source / 2 * 0.25) * abs(transfer)
    assert modelbench.noise_figure_of(en, in_core, in_load, transfer) == pytest.approx(
        10 * math.log10(2), abs=1e-9)
    assert modelbench.noise_figure_of(0, 0, 0, transfer) == 0


def core_currents(gate_p, gate_n, gm_p=0.031, gm_n=0.029, tail=5.0 + 2.0j):
    """Drain currents of two devices of their own transconductance on a shared tail."""
    # ip = gm_p (gate_p - vs), in = gm_n (gate_n - vs), vs = tail (ip + in)
    source = tail * (gm_p * gate_p + gm_n * gate_n) / (1 + tail * (gm_p + gm_n))
    return gm_p * (gate_p - source), gm_n * (gate_n - source)


def test_transconductance_matrix_composes_the_imbalance():
    print("core on a shared tail, driven differentially and in common, then from unequal gates")
    drives = [(0.5, -0.5, *core_currents(0.5, -0.5)), (0.5, 0.5, *core_currents(0.5, 0.5))]
    matrix = modelbench.transconductance_matrix(drives)
    gate_p, gate_n = 0.61 * np.exp(0.2j), -0.48 * np.exp(-0.1j)
    expected = modelbench.imbalance(*core_currents(gate_p, gate_n))
    assert modelbench.output_imbalance(matrix, gate_p, gate_n) == pytest.approx(expected, abs=1e-9)

    # the core's own imbalance with balanced gates
    balanced = modelbench.output_imbalance(matrix, 0.5, -0.5)
    assert balanced == pytest.approx(modelbench.imbalance(*core_currents(0.5, -0.5)), abs=1e-9)


def test_output_imbalance_by_hand():
    print("one gate driven, the common mode at half the differential transconductance")
    matrix = np.array([[0.04, 0.0], [0.0, 0.02]])
    # v_dm 1, v_cm 0.5: i_dm 0.04, i_cm 0.01, so ip 0.05 and in -0.03
    amplitude, phase = modelbench.output_imbalance(matrix, 1.0, 0.0)
    assert amplitude == pytest.approx(20 * math.log10(5 / 3), abs=1e-12)
    assert phase == pytest.approx(0.0, abs=1e-12)

    # a tail that carries no common-mode current balances any gates
    matrix = np.array([[0.04, 0.0], [0.0, 0.0]])
    assert modelbench.output_imbalance(matrix, 1.3j, -0.2) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_composed_imbalance_by_hand():
    print("output voltage imbalance from the current imbalance and the two loads")
    # equal loads for both parts leave the currents' imbalance
    tank = 300 + 80j
    assert modelbench.composed_imbalance(0.4, 11.0, tank, tank / 4) == pytest.approx((0.4, 11.0))

    # A current 10 % high on outp into a 100 ohm tank and a 5 ohm common-mode load:
    # each output carries 0.05/1.05 of the differential current extra, so outp
    # sees 50 + 10 * 0.05/1.05 against 50 - 10 * 0.05/1.05.
    extra = 10 * 0.05 / 1.05
    amplitude, phase = modelbench.composed_imbalance(20 * math.log10(1.1), 0.0, 100.0, 5.0)
    assert amplitude == pytest.approx(20 * math.log10((50 + extra) / (50 - extra)), abs=1e-9)
    assert phase == pytest.approx(0.0, abs=1e-9)


def test_transconductance_matrix_needs_two_modes():
    with pytest.raises(MeasureError, match="differ"):
        modelbench.transconductance_matrix([(0.5, -0.5, 0.01, -0.01), (1.0, -1.0, 0.02, -0.02)])
    with pytest.raises(MeasureError):
        modelbench.transconductance_matrix([(0.5, -0.5, 0.01, -0.01)])


# the off state

def test_off_input_recovers_the_off_network(tmp_path):
    print("series R-L-C of the input with pd high, from the port voltage behind 50 ohm")
    resistance, inductance, capacitance = 22.3, 0.99e-9, 2.41e-12
    impedance = resistance + 1j * (OMEGA * inductance - 1 / (OMEGA * capacitance))
    write_ac(tmp_path / "input_off.txt", {"v(rfin)": impedance / (impedance + 50),
                                          "v(gp)": 0.2 * np.ones(3), "v(gn)": -0.2 * np.ones(3)})
    off = modelbench.off_input(tmp_path)
    assert (off["rin"], off["lin"], off["cin"]) == pytest.approx(
        (resistance, inductance, capacitance), rel=1e-6)
    assert off["zin"] == pytest.approx(impedance[1], rel=1e-9)

    # no run with pd high
    (tmp_path / "input_off.txt").unlink()
    with pytest.raises(MeasureError):
        modelbench.off_input(tmp_path)


def test_off_load_recovers_the_tank_and_common_load(tmp_path):
    print("tank and common-mode load with pd high, from the two test currents")
    rt, lt, ct = 81.3, 3.72e-9, 1.356e-12
    rcm, lcm, ccm = 0.77, 0.197e-9, 0.34e-12
    tank = 1 / (1 / rt + 1j * (OMEGA * ct - 1 / (OMEGA * lt)))
    common = 1 / (1j * OMEGA * ccm + 1 / (rcm + 1j * OMEGA * lcm))
    write_ac(tmp_path / "load_off.txt", {"v(outp)": tank / 2, "v(outn)": -tank / 2})
    write_ac(tmp_path / "load_common_off.txt", {"v(outp)": common, "v(outn)": common})
    load = modelbench.load_impedances(tmp_path, "off")
    assert (load["rt"], load["lt"], load["ct"]) == pytest.approx((rt, lt, ct), rel=1e-6)
    assert (load["rcm"], load["lcm"], load["ccm"]) == pytest.approx((rcm, lcm, ccm), rel=1e-6)
    assert load["zt"] == pytest.approx(tank[1], rel=1e-9)
    assert "in_load" not in load


def write_core(folder, operating):
    drives = {"core": (0.5, -0.5), "core_common": (0.5, 0.5)}
    for name, (gate_p, gate_n) in drives.items():
        current_p, current_n = core_currents(gate_p, gate_n)
        write_ac(folder / f"{name}.txt", {"v(gp)": gate_p * np.ones(3), "v(gn)": gate_n * np.ones(3),
                                         "i(vop)": current_p * np.ones(3),
                                         "i(von)": current_n * np.ones(3)})
    (folder / "core_op.txt").write_text(operating)


def test_core_operating_points_on_and_off(tmp_path):
    print("supply current and reference voltage, on and with pd high")
    write_core(tmp_path, "idd = 0.00873\nvbias = 0.648\nidd_off = 3.99E-09\nvclamp = 0.00624\n")
    core = modelbench.core_parameters(tmp_path)
    assert (core["idd"], core["vbias"]) == pytest.approx((8.73e-3, 0.648))
    assert (core["idd_off"], core["vclamp"]) == pytest.approx((3.99e-9, 6.24e-3))

    # a run without the pd-high point, a clamp that does not hold and a supply that sources
    for operating in ("idd = 0.00873\nvbias = 0.648\n",
                      "idd = 0.00873\nvbias = 0.648\nidd_off = 4e-09\nvclamp = -0.001\n",
                      "idd = 0.00873\nvbias = 0.648\nidd_off = -2e-09\nvclamp = 0.006\n"):
        (tmp_path / "core_op.txt").write_text(operating)
        with pytest.raises(MeasureError):
            modelbench.core_parameters(tmp_path)


def test_reflection_of_known_loads():
    print("S11 of 25 ohm and of 50 ohm + j50 behind 50 ohm")
    assert modelbench.reflection_db(np.array(25 / 75)) == pytest.approx(20 * math.log10(1 / 3))
    load = 50 + 50j
    assert modelbench.reflection_db(load / (load + 50)) == pytest.approx(
        20 * math.log10(abs(50j / (100 + 50j))))


def test_voltage_gain_refers_to_the_incident_voltage():
    print("gain over half the EMF")
    assert modelbench.voltage_gain_db(np.array(5.0), np.array(-5.0)) == pytest.approx(20 * math.log10(20))


def test_at_frequency_needs_the_point():
    with pytest.raises(MeasureError):
        modelbench.at_frequency(np.array([2.40e9, 2.46e9]), None)
    assert modelbench.at_frequency(FREQUENCIES, None) == 1


def test_emf_of_available_power():
    print("EMF of 0 dBm into 50 ohm")
    assert modelbench.emf_of(0) == pytest.approx(math.sqrt(0.4), rel=1e-12)


# single-tone sweep

def sweep_case(folder, mode, k, drift_db=0.0, k5=0.0):
    """A memoryless compression gain = g0 (1 + k emf^2 + k5 emf^4), one level a hold."""
    levels = modelbench.SWEEP_DBM[mode]
    lead, hold = 0.0, modelbench.SWEEP_HOLD_PERIODS[mode] * PERIOD
    stop = lead + len(levels) * hold
    time = jittered_time(stop, PERIOD / 60)
    step = np.clip(((time - lead) // hold).astype(int), 0, len(levels) - 1)
    emf = np.array([modelbench.emf_of(dbm) for dbm in levels])[step]
    source = emf * np.sin(2 * np.pi * TONE * time)

    # The last level drifts through its hold, as an unsettled bias would.
    gain = 5.0 * (1 + k * emf ** 2 + k5 * emf ** 4)
    last = step == len(levels) - 1
    gain[last] *= 10 ** (drift_db * (time[last] - lead - (len(levels) - 1) * hold) / hold / 20)
    output = gain * source
    write_table(folder / f"sweep_{mode}.txt", {
        "time": time, "v(src)": source, "v(outp)": output / 2, "v(outn)": -output / 2})
    (folder / f"sweep_{mode}_setup.txt").write_text(
        f"tone_hz = {TONE!r}\nlead_s = {lead!r}\nhold_s = {hold!r}\nstop_s = {stop!r}\n")


@pytest.mark.parametrize("k", [-3.2, 0.8])
def test_sweep_slope_of_a_known_compression(tmp_path, k):
    print(f"sweep slope k = {k}")
    sweep_case(tmp_path, "hg", k)
    slope, share = modelbench.sweep_fit(tmp_path, "hg")
    assert slope == pytest.approx(k, rel=0.02)
    assert abs(share) < 0.05


def test_sweep_gives_the_fifth_order_share(tmp_path):
    print("a gain that bends by e^4 three times as much as by e^2 at the top level")
    top = modelbench.emf_of(max(modelbench.SWEEP_DBM["hg"]))
    sweep_case(tmp_path, "hg", -0.5, k5=-3 * 0.5 / top ** 2)
    slope, share = modelbench.sweep_fit(tmp_path, "hg")
    assert share == pytest.approx(3.0, rel=0.02)
    with pytest.raises(MeasureError, match="fifth order"):
        modelbench.check_cubic(share, "hg")
    for share in (0.69, -0.5):
        modelbench.check_cubic(share, "hg")
    with pytest.raises(MeasureError):
        modelbench.check_cubic(float("nan"), "lg")


def test_sweep_refuses_an_unsettled_level(tmp_path):
    print("a level whose gain still moves")
    sweep_case(tmp_path, "lg", -0.2, drift_db=0.2)
    with pytest.raises(MeasureError, match="not settled"):
        modelbench.sweep_fit(tmp_path, "lg")


def test_sweep_refuses_missing_and_garbled_files(tmp_path):
    print("missing and garbled sweep files")
    with pytest.raises(MeasureError):
        modelbench.sweep_fit(tmp_path, "hg")
    sweep_case(tmp_path, "hg", -1.0)
    path = tmp_path / "sweep_hg.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        modelbench.sweep_fit(tmp_path, "hg")

    # a sweep cut short
    sweep_case(tmp_path, "hg", -1.0)
    (tmp_path / "sweep_hg_setup.txt").write_text(
        f"tone_hz = {TONE!r}\nlead_s = {20 * PERIOD!r}\nhold_s = {30 * PERIOD!r}\n"
        f"stop_s = {200 * PERIOD!r}\n")
    with pytest.raises(MeasureError):
        modelbench.sweep_fit(tmp_path, "hg")


# decks and the command

def test_prepare_places_the_corner_and_absolute_paths(tmp_path):
    print("deck preparation")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include circuits/lunba_lna.spice\n.include local.spice\n"
                    ".control\npre_osdi model/lunba_lna.va\n.endc\n")
    text = modelbench.prepare(deck, "/h/header.spice", "/h/cells.spice").splitlines()
    assert text[0] == "* title"
    assert text[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert f".include {ROOT / 'circuits/lunba_lna.spice'}" in text
    assert ".include local.spice" in text
    assert f"pre_osdi {ROOT / 'model/lunba_lna.va'}" in text

    deck.write_text(".include circuits/lunba_lna.spice\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.prepare(deck, None, None)


def test_corner_supply_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.08\n.param metal_rsh=1.32\n")
    assert modelbench.corner_supply(header) == 1.08
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.corner_supply(header)


def test_parameter_card(tmp_path):
    path = tmp_path / "parameters.spice"
    modelbench.write_parameters(path, {"gm": 0.021, "rin_hg": 41.8, "rin_off": 22.3,
                                       "idd_off": 3.99e-9}, 1.2)
    text = path.read_text()
    assert ".param vdd=1.2" in text
    assert ".model lunba_model lunba_lna" in text
    assert "+ gm=0.021" in text and "+ rin_hg=41.8" in text
    assert "+ rin_off=22.3" in text and "+ idd_off=3.99e-09" in text


def test_parameters_are_the_model_parameters():
    print("every parameter the bench writes is declared in the model")
    declared = set(re.findall(r"^\s*parameter\s+real\s+(\w+)", modelbench.SOURCE.read_text(),
                              re.MULTILINE))
    written = {"gm", "idd", "vbias", "fref", "idd_off", "vclamp"}
    for mode in modelbench.MODES + ("off",):
        written |= {f"{name}_{mode}" for name in ("rin", "lin", "cin", "rt", "lt", "ct",
                                                  "rcm", "lcm", "ccm")}
    assert written <= declared


def test_command_fails_without_its_inputs(tmp_path):
    print("the command with a header that does not exist")
    result = subprocess.run(
        [sys.executable, "-m", "lunba.modelbench", "--folder", str(tmp_path),
         "--header", str(tmp_path / "none.spice"), "--netlist", str(tmp_path / "none.spice")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "error:" in result.stderr
