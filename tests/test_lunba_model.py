# Behavioural model tests

import cmath
import math
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "lunba_lna.va"
FREF = 2.45e9
OMEGA = 2 * math.pi * FREF
PERIOD = 1 / FREF
VDD = 1.2
BOLTZMANN = 1.380649e-23

# Every per-mode pair differs, so that a model that swaps the modes fails.
# The input capacitors are off resonance to give the input a reactance.
PARAMETERS = {
    "rin_hg": 50.0, "rin_lg": 42.0,
    "lin_hg": 2.0e-9, "lin_lg": 1.6e-9,
    "cin_hg": 2.2e-12, "cin_lg": 2.9e-12,
    "ain_hg": 1.5, "ain_lg": 0.35,
    "gm": 0.03,
    "c3_hg": -1.0, "c3_lg": -0.3,
    "imb_db_hg": 0.0, "imb_db_lg": 0.0,
    "imb_deg_hg": 0.0, "imb_deg_lg": 0.0,
    "rt_hg": 250.0, "rt_lg": 160.0,
    "lt_hg": 1.5e-9, "lt_lg": 1.3e-9,
    "ct_hg": 2.9e-12, "ct_lg": 3.1e-12,
    "rcm_hg": 0.8, "rcm_lg": 1.9,
    "lcm_hg": 0.18e-9, "lcm_lg": 0.3e-9,
    "ccm_hg": 0.26e-12, "ccm_lg": 0.4e-12,
    "en_hg": 0.4e-9, "en_lg": 0.9e-9,
    "in_core_hg": 6e-12, "in_core_lg": 4e-12,
    "in_load_hg": 3e-12, "in_load_lg": 5e-12,
    "idd": 7.3e-3,
    "vbias": 0.71,
    "rin_off": 22.0, "lin_off": 0.95e-9, "cin_off": 2.4e-12,
    "rt_off": 81.0, "lt_off": 3.7e-9, "ct_off": 1.36e-12,
    "rcm_off": 0.77, "lcm_off": 0.2e-9, "ccm_off": 0.34e-12,
    "idd_off": 4e-9,
    "vclamp": 6.2e-3,
}
MODES = {"hg": 0.0, "lg": VDD}
PD = {"on": 0.0, "off": VDD}


def per_mode(parameters, name, mode):
    return parameters[f"{name}_{mode}"]


def off_weight(pd):
    """Weight of the off state at a pd voltage, the model's own logistic."""
    return 1 / (1 + math.exp(-(pd - 0.5 * VDD) / 0.03))


def input_impedance(parameters, mode):
    rin, lin, cin = (per_mode(parameters, name, mode) for name in ("rin", "lin", "cin"))
    return complex(rin, OMEGA * lin - 1 / (OMEGA * cin))


def tank_impedance(parameters, mode):
    rt, lt, ct = (per_mode(parameters, name, mode) for name in ("rt", "lt", "ct"))
    return 1 / complex(1 / rt, OMEGA * ct - 1 / (OMEGA * lt))


def common_impedance(parameters, mode):
    branch = complex(per_mode(parameters, "rcm", mode), OMEGA * per_mode(parameters, "lcm", mode))
    return 1 / (1j * OMEGA * per_mode(parameters, "ccm", mode) + 1 / branch)


def voltage_imbalance(parameters, mode, imb_db, imb_deg):
    """Ratio of outp to -outn when the core's currents have this imbalance: the
    differential current sees the tank and twice the extra current the
    common-mode load."""
    current_ratio = cmath.rect(10 ** (imb_db / 20), math.radians(imb_deg))
    common = (current_ratio - 1) / (current_ratio + 1)
    half_tank = tank_impedance(parameters, mode) / 2
    load = 2 * common * common_impedance(parameters, mode)
    return (half_tank + load) / (half_tank - load)


def model_card(parameters, name="lna"):
    values = " ".join(f"{key}={value:.12g}" for key, value in parameters.items())
    return f".model {name} lunba_lna {values}\n"


def compile_model(folder, source=SOURCE):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    library = folder / "lunba_lna.osdi"
    result = subprocess.run(["openvaf", str(source), "-o", str(library)],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not library.is_file():
        pytest.fail(f"openvaf failed on {source.name}:\n{result.stdout}\n{result.stderr}")
    return library


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    print(f"compiling {SOURCE.name}")
    return compile_model(folder)


def run_deck(folder, name, library, circuit, control, keys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* Lunba model, {name}\n{circuit}\n.control\npre_osdi {library}\n"
                    f"set num_threads=1\n{control}\n.endc\n.end\n")

    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    elapsed = time.monotonic() - start
    print(f"deck {name}: {elapsed:.2f} s")
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        pytest.fail(f"ngspice failed on {name}:\n{log}")

    # read every requested figure, a missing one fails
    values = {}
    for line in result.stdout.splitlines():
        key, equals, value = line.partition(" = ")
        if equals and key.strip() in keys:
            values[key.strip()] = float(value.split()[0])
    missing = [key for key in keys if key not in values or not math.isfinite(values[key])]
    if missing:
        pytest.fail(f"{name} did not report {missing}:\n{log}")
    return values


def echo(*names):
    return "\n".join(f'echo "{name} = $&{name}"' for name in names)


def instance(mode, rfin="rfin", model="lna", suffix="", pd="on"):
    return (f"Vmode{suffix} gain_lo{suffix} 0 {MODES[mode]}\n"
            f"Vpd{suffix} pd{suffix} 0 {PD[pd]}\n"
            f"Iref{suffix} 0 ibias{suffix} 100u\n"
            f"N1{suffix} {rfin} outp{suffix} outn{suffix} ibias{suffix} gain_lo{suffix} pd{suffix} "
            f"vdd 0 {model}\n")


def ac_circuit(parameters, mode, pd="on"):
    return (f"Vsrc src 0 dc 0 ac 1\nRsrc src sense 50 noisy=0\nVsense sense rfin 0\n"
            f"Vdd vdd 0 {VDD}\n{instance(mode, pd=pd)}{model_card(parameters)}"
            f".ac lin 1 {FREF} {FREF}\n")


def test_compile_failure_fails(tmp_path, monkeypatch):
    # a broken source
    broken = tmp_path / "broken.va"
    broken.write_text(SOURCE.read_text().replace("endmodule", ""))
    with pytest.raises(pytest.fail.Exception, match="openvaf failed"):
        compile_model(tmp_path, broken)

    # no compiler on the path
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="not installed"):
        compile_model(tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="not installed"):
        run_deck(tmp_path, "none", tmp_path / "none.osdi", "", "", ["x"])


@pytest.mark.parametrize("mode", MODES)
def test_ac_gain_and_input_impedance(library, tmp_path, mode):
    print(f"ac at {FREF / 1e9} GHz, {mode}")
    control = ("run\nlet gain = mag(v(outp,outn))/0.5\nlet gain_deg = 180/pi*cph(v(outp,outn))\n"
               "let zin = v(rfin)/i(vsense)\nlet zin_re = real(zin)\nlet zin_im = imag(zin)\n"
               + echo("gain", "gain_deg", "zin_re", "zin_im"))
    values = run_deck(tmp_path, f"ac_{mode}", library, ac_circuit(PARAMETERS, mode), control,
                      ["gain", "gain_deg", "zin_re", "zin_im"])

    # gain from the source EMF of 1 over the available 0.5, inverting as a common-source stage
    zin = input_impedance(PARAMETERS, mode)
    expected = (-per_mode(PARAMETERS, "ain", mode) * PARAMETERS["gm"]
                * tank_impedance(PARAMETERS, mode) * 2 * zin / (zin + 50))
    gain_error_db = 20 * math.log10(values["gain"] / abs(expected))
    phase_error_deg = (values["gain_deg"] - math.degrees(cmath.phase(expected)) + 180) % 360 - 180
    print(f"gain {20 * math.log10(values['gain']):.3f} dB at {values['gain_deg']:.2f} deg, "
          f"expected {20 * math.log10(abs(expected)):.3f} dB at {math.degrees(cmath.phase(expected)):.2f} deg")
    assert abs(gain_error_db) < 0.01
    assert abs(phase_error_deg) < 0.1

    measured = complex(values["zin_re"], values["zin_im"])
    print(f"zin {measured:.3f} ohm, expected {zin:.3f} ohm")
    assert abs(measured - zin) / abs(zin) < 1e-3


@pytest.mark.parametrize("mode", MODES)
def test_power_down(library, tmp_path, mode):
    print(f"ac at {FREF / 1e9} GHz with pd high, gain_lo {MODES[mode]} V")
    circuit = ac_circuit(PARAMETERS, mode, pd="off") + "Itest outn outp dc 0 ac 0\n"

    # the port first, then a 1 A test current across the outputs with the source off
    control = ("run\nlet gain = mag(v(outp,outn))/0.5\n"
               "let zin = v(rfin)/i(vsense)\nlet zin_re = real(zin)\nlet zin_im = imag(zin)\n"
               + echo("gain", "zin_re", "zin_im")
               + "\nalter @vsrc[acmag]=0\nalter @itest[acmag]=1\nrun\n"
               "let ztank_re = real(v(outp,outn))\nlet ztank_im = imag(v(outp,outn))\n"
               + echo("ztank_re", "ztank_im"))
    values = run_deck(tmp_path, f"pd_{mode}", library, circuit, control,
                      ["gain", "zin_re", "zin_im", "ztank_re", "ztank_im"])

    # Only the logistic's residue of the transconductance is left.
    zin = input_impedance(PARAMETERS, mode)
    on_gain = (per_mode(PARAMETERS, "ain", mode) * PARAMETERS["gm"]
               * abs(tank_impedance(PARAMETERS, mode) * 2 * zin / (zin + 50)))
    print(f"gain {20 * math.log10(values['gain']):.1f} dB against {20 * math.log10(on_gain):.1f} dB "
          f"with the core on")
    assert values["gain"] < 1e-6 * on_gain

    # the off network at the input and across the outputs
    zin = input_impedance(PARAMETERS, "off")
    measured = complex(values["zin_re"], values["zin_im"])
    print(f"zin {measured:.3f} ohm, expected {zin:.3f} ohm")
    assert abs(measured - zin) / abs(zin) < 1e-3
    tank = complex(values["ztank_re"], values["ztank_im"])
    expected = tank_impedance(PARAMETERS, "off")
    print(f"tank {tank:.3f} ohm, expected {expected:.3f} ohm")
    assert abs(tank - expected) / abs(expected) < 1e-3


def test_modes_differ():
    # the known answers themselves must tell the modes apart
    gains = {}
    for mode in MODES:
        zin = input_impedance(PARAMETERS, mode)
        gains[mode] = (per_mode(PARAMETERS, "ain", mode) * abs(tank_impedance(PARAMETERS, mode))
                       * abs(2 * zin / (zin + 50)))
    assert 20 * math.log10(gains["hg"] / gains["lg"]) > 6


@pytest.mark.parametrize("mode, imb_db, imb_deg", [("hg", 1.3, 4.0), ("lg", -0.8, -3.0)])
def test_imbalance(library, tmp_path, mode, imb_db, imb_deg):
    print(f"imbalance {imb_db} dB, {imb_deg} deg, {mode}")
    parameters = dict(PARAMETERS)
    parameters[f"imb_db_{mode}"] = imb_db
    parameters[f"imb_deg_{mode}"] = imb_deg
    other = "lg" if mode == "hg" else "hg"
    parameters[f"imb_db_{other}"] = -2 * imb_db
    parameters[f"imb_deg_{other}"] = -2 * imb_deg

    # outp against -outn, positive when outp leads, and the differential gain
    control = ("run\nlet ratio = v(outp,vdd)/(-v(outn,vdd))\n"
               "let ratio_db = db(ratio)\nlet ratio_deg = 180/pi*cph(ratio)\n"
               "let gain = mag(v(outp,outn))/0.5\n"
               + echo("ratio_db", "ratio_deg", "gain"))
    values = run_deck(tmp_path, f"imbalance_{mode}", library, ac_circuit(parameters, mode), control,
                      ["ratio_db", "ratio_deg", "gain"])
    expected_ratio = voltage_imbalance(parameters, mode, imb_db, imb_deg)
    expected_db = 20 * math.log10(abs(expected_ratio))
    expected_deg = math.degrees(cmath.phase(expected_ratio))
    print(f"{values['ratio_db']:.4f} dB, {values['ratio_deg']:.4f} deg, "
          f"expected {expected_db:.4f} dB, {expected_deg:.4f} deg")
    assert abs(values["ratio_db"] - expected_db) < 0.005
    assert abs(values["ratio_deg"] - expected_deg) < 0.02

    # a low common-mode load leaves a small voltage imbalance
    assert abs(expected_deg) < abs(imb_deg) / 2

    # The imbalance moves the common mode only, so the differential gain is unchanged.
    zin = input_impedance(PARAMETERS, mode)
    expected = (per_mode(PARAMETERS, "ain", mode) * PARAMETERS["gm"]
                * abs(tank_impedance(PARAMETERS, mode) * 2 * zin / (zin + 50)))
    assert abs(20 * math.log10(values["gain"] / expected)) < 0.01


@pytest.mark.parametrize("mode", MODES)
def test_noise_figure(library, tmp_path, mode):
    print(f"noise figure against a noiseless 50 ohm source, {mode}")
    circuit = (f"Vsrc src 0 dc 0 ac 1\nRsrc src rfin 50 noisy=0\nVdd vdd 0 {VDD}\n"
               f"{instance(mode)}{model_card(PARAMETERS)}"
               f".noise v(outp,outn) Vsrc lin 1 {FREF} {FREF}\n")

    # source noise at 290 K added afterwards, as the noise bench does
    control = ("run\nsetplot noise1\nlet input_density = inoise_spectrum\n"
               "let nf_db = 10*log10(1 + input_density^2/(4*1.380649e-23*290*50))\n"
               + echo("input_density", "nf_db"))
    values = run_deck(tmp_path, f"noise_{mode}", library, circuit, control, ["input_density", "nf_db"])

    # the output currents referred to the EMF through the input and the core
    zin = input_impedance(PARAMETERS, mode)
    transfer = per_mode(PARAMETERS, "ain", mode) * PARAMETERS["gm"] * abs(zin / (zin + 50))
    density = math.sqrt(per_mode(PARAMETERS, "en", mode) ** 2
                        + (per_mode(PARAMETERS, "in_core", mode) ** 2
                           + per_mode(PARAMETERS, "in_load", mode) ** 2) / transfer ** 2)
    expected = 10 * math.log10(1 + density ** 2 / (4 * BOLTZMANN * 290 * 50))
    print(f"input {values['input_density']:.4e} V/rtHz, NF {values['nf_db']:.3f} dB, "
          f"expected {density:.4e} V/rtHz, {expected:.3f} dB")
    assert abs(values["nf_db"] - expected) < 0.01
    assert abs(values["input_density"] / density - 1) < 0.005


def fundamental(time_points, wave):
    # The grid is uniform over whole periods, so a plain sum is exact for the tone.
    samples = wave[:-1]
    phase = np.exp(-1j * OMEGA * time_points[:-1])
    return 2 * abs(np.mean(samples * phase))


def test_compression_and_expansion(library, tmp_path):
    # gate amplitudes, small and large, for one mode of each sign of c3
    settle, window, steps = 40, 10, 200
    small_gate, large_gate = 0.01, 0.35
    c3_cases = {"compress": -1.0, "expand": 0.8}
    zin = input_impedance(PARAMETERS, "hg")
    divider = per_mode(PARAMETERS, "ain", "hg") * abs(zin / (zin + 50))

    circuit = f"Vdd vdd 0 {VDD}\n"
    names = []
    for case, c3 in c3_cases.items():
        parameters = dict(PARAMETERS, c3_hg=c3)
        circuit += model_card(parameters, f"lna_{case}")
        for level, gate in (("small", small_gate), ("large", large_gate)):
            suffix = f"_{case}_{level}"
            emf = gate / divider
            circuit += (f"Vsrc{suffix} src{suffix} 0 sin(0 {emf:.9g} {FREF})\n"
                        f"Rsrc{suffix} src{suffix} rfin{suffix} 50\n"
                        + instance("hg", f"rfin{suffix}", f"lna_{case}", suffix))
            names.append(suffix)
    step = PERIOD / steps
    circuit += f".tran {step:.12g} {(settle + window) * PERIOD:.12g} {settle * PERIOD:.12g} {step / 2:.12g}\n"

    outputs = " ".join(f"v(outp{suffix},outn{suffix})" for suffix in names)
    control = f"run\nlinearize\nwrdata tran.txt {outputs}\necho \"done = 1\""
    print(f"tran, {settle} periods to settle, {window} measured, {steps} steps a period")
    run_deck(tmp_path, "tran", library, circuit, control, ["done"])

    table = np.loadtxt(tmp_path / "tran.txt")
    time_points = table[:, 0]
    periods = (time_points[-1] - time_points[0]) / PERIOD
    assert abs(periods - window) < 1e-6
    assert len(time_points) == window * steps + 1
    amplitudes = {suffix: fundamental(time_points, table[:, 2 * index + 1])
                  for index, suffix in enumerate(names)}

    for case, c3 in c3_cases.items():
        ratio = (amplitudes[f"_{case}_large"] / large_gate) / (amplitudes[f"_{case}_small"] / small_gate)
        expected = (1 + 0.75 * c3 * large_gate ** 2) / (1 + 0.75 * c3 * small_gate ** 2)
        print(f"{case}: gain ratio {ratio:.5f}, expected {expected:.5f}")
        assert abs(ratio - expected) < 0.02 * abs(expected - 1)
        assert (ratio < 1) == (c3 < 0)


@pytest.mark.parametrize("pd", PD)
def test_dc_operating_point(library, tmp_path, pd):
    print(f"operating point, pd {PD[pd]} V")
    circuit = (f"Vsrc rfin 0 0\nVdd vdd 0 {VDD}\n{instance('hg', pd=pd)}{model_card(PARAMETERS)}")
    control = ("op\nlet out_p = v(outp)\nlet out_n = v(outn)\nlet bias = v(ibias)\n"
               "let supply = -i(vdd)\n" + echo("out_p", "out_n", "bias", "supply"))
    values = run_deck(tmp_path, f"dc_{pd}", library, circuit, control,
                      ["out_p", "out_n", "bias", "supply"])
    print(values)
    assert abs(values["out_p"] - VDD) < 1e-9
    assert abs(values["out_n"] - VDD) < 1e-9

    # The reference sink and the supply follow pd through the same logistic.
    off = off_weight(PD[pd])
    bias = (1 - off) * PARAMETERS["vbias"] + off * PARAMETERS["vclamp"]
    supply = (1 - off) * PARAMETERS["idd"] + off * PARAMETERS["idd_off"]
    assert abs(values["bias"] / bias - 1) < 1e-6
    assert abs(values["supply"] / supply - 1) < 1e-6
    if pd == "off":
        assert values["bias"] < 0.01
        assert values["supply"] < 1e-6
