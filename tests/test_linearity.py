# Linearity measurement tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lunba import linearity, measure
from lunba.measure import MeasureError

import synthetic

ROOT = Path(__file__).resolve().parents[1]
F1, F2 = 2.445e9, 2.455e9
START, PERIODS = 1e-9, 1
STOP = START + PERIODS / 5e6 + 1e-9
PHASES = (0.3, 1.1)
LEVELS_DBM = (-35.0, -40.0, -45.0, -50.0)

# memoryless cubic with a gain of 20 dB and an IIP3 of -10 dBm
A1 = 10.0
IIP3_DBM = -10.0
A3 = -4 / 3 * A1 / (8 * measure.SOURCE_OHMS * 1e-3 * 10 ** (IIP3_DBM / 10))


def emf_of(level_dbm):
    return math.sqrt(8 * measure.SOURCE_OHMS * 1e-3 * 10 ** (level_dbm / 10))


def dbm_of(emf):
    return 10 * math.log10(emf ** 2 / (8 * measure.SOURCE_OHMS) / 1e-3)


def two_tone_wave(level_dbm, seed, a3=A3, a5=0.0, extra_lower=0.0, extra_upper=0.0, f1=F1, f2=F2,
                  second=1.0):
    # Add each extra product as a cube of the tone amplitude, in phase with the cubic's own.
    time = synthetic.jittered_time(STOP, 1 / max(f1, f2) / 40, seed)
    emf = emf_of(level_dbm)
    phase1, phase2 = PHASES
    source = emf * np.cos(2 * np.pi * f1 * time + phase1) + second * emf * np.cos(2 * np.pi * f2 * time + phase2)
    output = A1 * source + a3 * source ** 3 + a5 * source ** 5
    output += extra_lower * emf ** 3 * np.cos(2 * np.pi * (2 * f1 - f2) * time + 2 * phase1 - phase2)
    output += extra_upper * emf ** 3 * np.cos(2 * np.pi * (2 * f2 - f1) * time + 2 * phase2 - phase1)
    return time, source, output


def sweep(**terms):
    return [linearity.two_tone(*two_tone_wave(level, seed, **terms), F1, F2, START, PERIODS)
            for seed, level in enumerate(LEVELS_DBM)]


def intercept_of(rows, product):
    return linearity.intercept([row["level_dbm"] for row in rows], [row["fundamental_dbv"] for row in rows],
                               [row[product] for row in rows], product.removesuffix("_dbv"))


def analytic_iip3(im3_coefficient):
    return dbm_of(math.sqrt(abs(A1 / im3_coefficient)))


def write_case(folder, mode="hg", levels=LEVELS_DBM, **terms):
    for index, level in enumerate(levels):
        time, source, output = two_tone_wave(level, index, **terms)
        table = np.column_stack([time, source, 1.19 + output / 2, 1.19 - output / 2])
        np.savetxt(folder / f"twotone_{mode}_{index}.txt", table, fmt="% .10e",
                   header=" time v(src) v(outp) v(outn)", comments="")
    (folder / f"twotone_{mode}_setup.txt").write_text(
        f"f1_hz = {F1!r}\nf2_hz = {F2!r}\nstart_s = {START!r}\nperiods = {PERIODS}\nlevels = {len(levels)}\n")


def run_command(arguments):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "lunba.linearity", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


# two-tone intercept
def test_cubic_gives_analytic_iip3():
    expected = dbm_of(math.sqrt(4 / 3 * abs(A1 / A3)))
    print(f"memoryless cubic on jittered points, IIP3 {expected:.3f} dBm")
    rows = sweep()
    for product in ("im3_lower_dbv", "im3_upper_dbv"):
        result = intercept_of(rows, product)
        print(product, result)
        assert result["iip3_dbm"] == pytest.approx(expected, abs=0.1)
        assert result["slope_fundamental"] == pytest.approx(1, abs=0.02)
        assert result["slope_im3"] == pytest.approx(3, abs=0.02)
    assert [row["level_dbm"] for row in rows] == pytest.approx(LEVELS_DBM, abs=0.01)


def test_tone_phasors_amplitude_and_phase():
    print("two tones and a DC offset on a jittered grid, read back separately")
    time = synthetic.jittered_time(STOP, 1 / F2 / 40, 7)
    values = 0.4 + 0.3 * np.cos(2 * np.pi * F1 * time + 0.5) + 0.1 * np.sin(2 * np.pi * F2 * time)
    phasors = linearity.tone_phasors(time, values, [F1, F2, 2 * F1 - F2], START, PERIODS)
    assert phasors[0] == pytest.approx(0.3 * np.exp(0.5j), abs=1e-6)
    assert phasors[1] == pytest.approx(-0.1j, abs=1e-6)
    assert abs(phasors[2]) < 1e-6


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_worse_sideband_rules(tmp_path, side):
    # One product 1.5 times the cubic's own, so its intercept is 1.76 dB lower.
    extra = 0.5 * 0.75 * A3
    print(f"extra third-order product on the {side} side")
    write_case(tmp_path, **{f"extra_{side}": extra})
    figures = linearity.twotone_figures(tmp_path, "hg")
    print(figures)
    strong = analytic_iip3(0.75 * A3 + extra)
    plain = analytic_iip3(0.75 * A3)
    other = "upper" if side == "lower" else "lower"
    assert figures[f"iip3_{side}_dbm"] == pytest.approx(strong, abs=0.1)
    assert figures[f"iip3_{other}_dbm"] == pytest.approx(plain, abs=0.1)
    assert figures["iip3_dbm"] == figures[f"iip3_{side}_dbm"]

    # datasheet table: header figures, then one row a level
    lines = (tmp_path / "twotone_hg.csv").read_text().splitlines()
    header = dict(line[2:].split(" = ") for line in lines[:7])
    assert list(header) == linearity.HEADER_FIGURES
    assert lines[7] == "level_dbm,fundamental_dbv,im3_lower_dbv,im3_upper_dbv"
    assert len(lines) == 8 + len(LEVELS_DBM)
    offsets = float(header["offset_fundamental_db"]) - float(header["offset_im3_db"])
    assert float(header["iip3_dbm"]) == pytest.approx(offsets / 2, abs=1e-3)
    assert float(header["iip3_dbm"]) == pytest.approx(strong, abs=0.1)


def test_swapped_tones_raise():
    print("f1 above f2")
    time, source, output = two_tone_wave(-40.0, 0)
    with pytest.raises(MeasureError, match="below"):
        linearity.two_tone(time, source, output, F2, F1, START, PERIODS)


def test_unequal_tones_raise():
    print("second tone 0.3 dB below the first")
    time, source, output = two_tone_wave(-40.0, 0, second=10 ** (-0.3 / 20))
    with pytest.raises(MeasureError, match="differ"):
        linearity.two_tone(time, source, output, F1, F2, START, PERIODS)


def test_fifth_order_bends_im3():
    # The fifth-order term cancels 70% of the third-order product at the top level.
    top = emf_of(max(LEVELS_DBM))
    a5 = -0.7 * 0.75 * A3 / (25 / 8) / top ** 2
    print(f"fifth-order term a5 = {a5:.4g}")
    rows = sweep(a5=a5)
    with pytest.raises(MeasureError, match="im3_lower slope"):
        intercept_of(rows, "im3_lower_dbv")


def test_fundamental_slope_outside_raises():
    print("fundamental rising 0.8 dB a dB")
    level = np.array([-50.0, -45.0, -40.0, -35.0])
    with pytest.raises(MeasureError, match="fundamental slope"):
        linearity.intercept(level, 0.8 * level + 20, 3 * level + 50)


def test_intercept_needs_three_levels():
    print("two levels only")
    with pytest.raises(MeasureError, match="at least 3"):
        linearity.intercept([-50.0, -40.0], [-30.0, -20.0], [-100.0, -70.0])


# single-tone compression
@pytest.mark.parametrize("a3", [-300.0, 300.0])
def test_compression_cubic(a3):
    # Drive the cubic through half the EMF, as a matched input would.
    share = 0.5
    expected = 0.75 * a3 / A1 * share ** 2
    print(f"single tone into a3 = {a3:g}, k = {expected:.4g}")
    emf, gain = [0.02, 0.06, 0.10, 0.14], []
    for seed, amplitude in enumerate(emf):
        time = synthetic.jittered_time(20 / F1, 1 / F1 / 40, seed)
        source = amplitude * np.sin(2 * np.pi * F1 * time)
        output = A1 * share * source + a3 * (share * source) ** 3
        gain.append(abs(measure.fundamental(time, output, F1, 1e-9, 10)
                        / measure.fundamental(time, source, F1, 1e-9, 10)))
    g0, k = linearity.compression_cubic(emf, gain)
    print(g0, k)
    assert g0 == pytest.approx(A1 * share, rel=1e-3)
    assert np.sign(k) == np.sign(a3)
    assert k == pytest.approx(expected, rel=0.02)


def test_compression_needs_three_levels():
    print("two levels only")
    with pytest.raises(MeasureError, match="at least 3"):
        linearity.compression_cubic([0.01, 0.02], [5.0, 4.9])


@pytest.mark.parametrize("a3, a5", [(-300.0, -4e4), (-300.0, 6e4), (200.0, -2e4)])
def test_compression_fifth_recovers_known_terms(a3, a5):
    # Drive y = a1 x + a3 x^3 + a5 x^5 through half the EMF and measure each level's fundamental.
    share = 0.5
    k3 = 0.75 * a3 / A1 * share ** 2
    k5 = 0.625 * a5 / A1 * share ** 4
    print(f"single tone into a3 = {a3:g}, a5 = {a5:g}: k3 = {k3:.4g}, k5 = {k5:.4g}")
    emf, gain = [0.01, 0.04, 0.07, 0.10, 0.13], []
    for seed, amplitude in enumerate(emf):
        time = synthetic.jittered_time(20 / F1, 1 / F1 / 40, seed)
        source = amplitude * np.sin(2 * np.pi * F1 * time)
        drive = share * source
        output = A1 * drive + a3 * drive ** 3 + a5 * drive ** 5
        gain.append(abs(measure.fundamental(time, output, F1, 1e-9, 10)
                        / measure.fundamental(time, source, F1, 1e-9, 10)))
    g0, fitted3, fitted5, residual = linearity.compression_fifth(emf, gain)
    print(f"fitted g0 = {g0:.6g}, k3 = {fitted3:.4g}, k5 = {fitted5:.4g}, residual {residual:.2e} dB")
    assert g0 == pytest.approx(A1 * share, rel=1e-4)
    assert fitted3 == pytest.approx(k3, rel=0.01)
    assert fitted5 == pytest.approx(k5, rel=0.03)
    assert residual < 1e-3


def test_compression_fifth_of_exact_gains():
    print("exact gains of g0 (1 + k3 e^2 + k5 e^4)")
    emf = np.array([0.006, 0.035, 0.063, 0.112])
    gain = 3.2 * (1 - 0.9 * emf ** 2 - 31.0 * emf ** 4)
    g0, k3, k5, residual = linearity.compression_fifth(emf, gain)
    assert (g0, k3, k5) == pytest.approx((3.2, -0.9, -31.0), rel=1e-9)
    assert residual < 1e-9

    # a cubic fit to the same gains takes the fifth-order bend as a larger cubic
    _, cubic = linearity.compression_cubic(emf, gain)
    assert cubic < -0.9


def test_compression_fifth_needs_four_levels():
    print("three levels only, and a repeated level")
    with pytest.raises(MeasureError, match="at least 4"):
        linearity.compression_fifth([0.01, 0.02, 0.03], [5.0, 4.9, 4.8])
    with pytest.raises(MeasureError, match="repeat"):
        linearity.compression_fifth([0.01, 0.02, 0.03, 0.03], [5.0, 4.9, 4.8, 4.8])


# windows, files and command line
@pytest.mark.parametrize("periods", [0.5, 2.5])
def test_window_not_whole_periods_raises(periods):
    print(f"window of {periods} grid periods")
    time, source, output = two_tone_wave(-40.0, 0)
    with pytest.raises(MeasureError, match="whole number"):
        linearity.tone_phasors(time, output, [F1, F2], START, periods)


def test_window_outside_data_raises():
    print("window of two grid periods on one period of data")
    time, source, output = two_tone_wave(-40.0, 0)
    with pytest.raises(MeasureError, match="outside the data"):
        linearity.tone_phasors(time, output, [F1, F2], START, 2)


def test_command_prints_figures(tmp_path):
    print("three-level sweep through the command line")
    write_case(tmp_path, mode="lg", levels=LEVELS_DBM[1:])
    result = run_command(["twotone", "--folder", str(tmp_path), "--mode", "lg"])
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["iip3_dbm"]) == pytest.approx(IIP3_DBM, abs=0.1)
    assert (tmp_path / "twotone_lg.csv").is_file()


def test_missing_level_fails(tmp_path):
    print("sweep without its last level")
    write_case(tmp_path, levels=LEVELS_DBM[:3])
    (tmp_path / "twotone_hg_2.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        linearity.twotone_figures(tmp_path, "hg")
    result = run_command(["twotone", "--folder", str(tmp_path), "--mode", "hg"])
    assert result.returncode == 1
    assert result.stderr.splitlines()[-1].startswith("error: ")
    assert not (tmp_path / "twotone_hg.csv").exists()


@pytest.mark.parametrize("name, old, new", [
    ("twotone_hg_setup.txt", "periods = 1", "periods 1"),
    ("twotone_hg_setup.txt", "periods = 1", "periods = 2.5"),
    ("twotone_hg_1.txt", "\n", "\n 1.0e-12 0.0 garbled 1.19\n"),
])
def test_garbled_input_fails(tmp_path, name, old, new):
    print(f"{name}: {old!r} becomes {new!r}")
    write_case(tmp_path, levels=LEVELS_DBM[:3])
    path = tmp_path / name
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(MeasureError):
        linearity.twotone_figures(tmp_path, "hg")
    result = run_command(["twotone", "--folder", str(tmp_path), "--mode", "hg"])
    assert result.returncode == 1
    assert "error: " in result.stderr
