# Lunba linearity measurements

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lunba.measure import (SAMPLES_PER_PERIOD, SOURCE_OHMS, MeasureError, check_window, column, print_figures,
                           read_setup, read_table, spline)

# window and sampling
PERIOD_TOLERANCE_S = 1e-12
MAX_SAMPLES = 4_000_000

# two-tone limits
TONE_BALANCE_DB = 0.2
SLOPE_FUNDAMENTAL = (1.0, 0.1)
SLOPE_IM3 = (3.0, 0.3)
MIN_LEVELS = 3

# single-tone levels for g0, k3 and k5 with one to spare
FIFTH_LEVELS = 4

SETUP_KEYS = ["f1_hz", "f2_hz", "start_s", "periods", "levels"]
HEADER_FIGURES = ["iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm", "slope_fundamental", "slope_im3",
                  "offset_fundamental_db", "offset_im3_db"]
TABLE_COLUMNS = ["level_dbm", "fundamental_dbv", "im3_lower_dbv", "im3_upper_dbv"]


def common_grid(frequencies):
    # Round to whole hertz before the greatest common divisor, so that a float
    # read from a setup file gives the intended grid.
    hertz = [int(round(frequency)) for frequency in frequencies]
    if any(value <= 0 for value in hertz):
        raise MeasureError(f"tone frequencies must be positive: {frequencies}")
    return float(math.gcd(*hertz))


def tone_phasors(time, values, frequencies, start, periods):
    """Peak complex amplitudes of the tones over `periods` periods of their common grid."""
    frequencies = np.asarray(frequencies, dtype=float)
    time = np.asarray(time, dtype=float)
    grid = common_grid(frequencies)
    if periods <= 0:
        raise MeasureError(f"the window must hold at least one period of the grid, not {periods}")
    duration = periods / grid

    # refuse a window that cuts a tone
    cycles = duration * frequencies
    error_s = np.abs(cycles - np.round(cycles)) / frequencies
    if np.any(error_s > PERIOD_TOLERANCE_S):
        worst = int(np.argmax(error_s))
        raise MeasureError(
            f"the window of {duration:.6g} s holds {cycles[worst]:.6g} periods of {frequencies[worst]:.6g} Hz, "
            "not a whole number")
    check_window(time, start, start + duration)

    # resample on a uniform grid with a whole number of samples over the window
    count = int(math.ceil(SAMPLES_PER_PERIOD * frequencies.max() * duration))
    if count > MAX_SAMPLES:
        raise MeasureError(f"the window needs {count} samples, more than {MAX_SAMPLES}")
    times = start + np.arange(count) * (duration / count)
    samples = spline(time, values)(times)
    return np.array([2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * times))
                     for frequency in frequencies])


def dbv(phasor, name):
    magnitude = abs(phasor)
    if not magnitude > 0:
        raise MeasureError(f"no signal at {name}")
    return float(20 * np.log10(magnitude))


def available_dbm(emf, name):
    magnitude = abs(emf)
    if not magnitude > 0:
        raise MeasureError(f"no source tone at {name}")
    return float(10 * np.log10(magnitude ** 2 / (8 * SOURCE_OHMS) / 1e-3))


def two_tone(time, source, differential, f1, f2, start, periods):
    """Input level per tone (dBm available) and output tones and products (dBV of the peak)."""
    if not f1 < f2:
        raise MeasureError(f"f1 ({f1:.6g} Hz) must be below f2 ({f2:.6g} Hz)")
    lower, upper = 2 * f1 - f2, 2 * f2 - f1
    if lower <= 0:
        raise MeasureError(f"the lower product 2*f1 - f2 ({lower:.6g} Hz) is not a positive frequency")

    # check that the source tones match
    emf = tone_phasors(time, source, [f1, f2], start, periods)
    levels = [available_dbm(value, f"{frequency:.6g} Hz") for value, frequency in zip(emf, (f1, f2))]
    if abs(levels[0] - levels[1]) > TONE_BALANCE_DB:
        raise MeasureError(
            f"source tones differ by {abs(levels[0] - levels[1]):.3f} dB ({levels[0]:.3f} and {levels[1]:.3f} dBm), "
            f"more than {TONE_BALANCE_DB} dB")

    # measure the output tones and third-order products
    output = tone_phasors(time, differential, [f1, f2, lower, upper], start, periods)
    names = ["f1", "f2", "2*f1-f2", "2*f2-f1"]
    fund1, fund2, im3_lower, im3_upper = (dbv(value, name) for value, name in zip(output, names))
    return {
        "level_dbm": (levels[0] + levels[1]) / 2,
        "fundamental_dbv": (fund1 + fund2) / 2,
        "fundamental_f1_dbv": fund1,
        "fundamental_f2_dbv": fund2,
        "im3_lower_dbv": im3_lower,
        "im3_upper_dbv": im3_upper,
    }


def free_slope(level, values, name, limit):
    slope, offset = np.polyfit(level, values, 1)
    target, tolerance = limit
    if not abs(slope - target) <= tolerance:
        raise MeasureError(f"{name} slope {slope:.3f} lies outside {target:g} +/- {tolerance:g}")
    return float(slope)


def intercept(p_in_dbm, fundamental_dbv, im3_dbv, label="im3"):
    """Third-order intercept from lines of slope 1 and 3 through the measured levels."""
    level = np.asarray(p_in_dbm, dtype=float)
    fundamental = np.asarray(fundamental_dbv, dtype=float)
    im3 = np.asarray(im3_dbv, dtype=float)
    if not len(level) == len(fundamental) == len(im3):
        raise MeasureError("levels, fundamentals and products differ in count")
    if len(level) < MIN_LEVELS:
        raise MeasureError(f"{len(level)} levels, at least {MIN_LEVELS} are needed for an intercept")
    if not np.all(np.isfinite(np.concatenate([level, fundamental, im3]))):
        raise MeasureError("levels, fundamentals or products are not finite")
    if np.ptp(level) == 0:
        raise MeasureError("every level is the same, so no slope can be fitted")

    # check the free slopes
    slope_fundamental = free_slope(level, fundamental, "fundamental", SLOPE_FUNDAMENTAL)
    slope_im3 = free_slope(level, im3, label, SLOPE_IM3)

    # fix the slopes at 1 and 3, fit the offsets
    offset_fundamental = float(np.mean(fundamental - level))
    offset_im3 = float(np.mean(im3 - 3 * level))
    iip3 = (offset_fundamental - offset_im3) / 2
    return {
        "iip3_dbm": iip3,
        "oip3_dbv": iip3 + offset_fundamental,
        "slope_fundamental": slope_fundamental,
        "slope_im3": slope_im3,
        "offset_fundamental_db": offset_fundamental,
        "offset_im3_db": offset_im3,
    }


def read_twotone_setup(folder, mode):
    path = Path(folder) / f"twotone_{mode}_setup.txt"
    setup = read_setup(path, SETUP_KEYS)
    for key in ("periods", "levels"):
        if setup[key] != int(setup[key]):
            raise MeasureError(f"{path}: {key} must be a whole number, got {setup[key]:g}")
    if setup["levels"] < MIN_LEVELS:
        raise MeasureError(f"{path}: {setup['levels']:g} levels, at least {MIN_LEVELS} are needed")
    return setup


def measure_level(path, setup):
    table = read_table(path)
    time = column(table, "time", path)
    differential = column(table, "v(outp)", path) - column(table, "v(outn)", path)
    try:
        return two_tone(time, column(table, "v(src)", path), differential, setup["f1_hz"], setup["f2_hz"],
                        setup["start_s"], int(setup["periods"]))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def twotone_figures(folder, mode):
    folder = Path(folder)
    setup = read_twotone_setup(folder, mode)
    rows = [measure_level(folder / f"twotone_{mode}_{index}.txt", setup) for index in range(int(setup["levels"]))]
    level = [row["level_dbm"] for row in rows]
    fundamental = [row["fundamental_dbv"] for row in rows]

    # fit each product, report the worse one
    lower = intercept(level, fundamental, [row["im3_lower_dbv"] for row in rows], "im3_lower")
    upper = intercept(level, fundamental, [row["im3_upper_dbv"] for row in rows], "im3_upper")
    worse = lower if lower["iip3_dbm"] <= upper["iip3_dbm"] else upper
    figures = {
        "iip3_dbm": worse["iip3_dbm"],
        "iip3_lower_dbm": lower["iip3_dbm"],
        "iip3_upper_dbm": upper["iip3_dbm"],
        "slope_fundamental": worse["slope_fundamental"],
        "slope_im3": worse["slope_im3"],
        "offset_fundamental_db": worse["offset_fundamental_db"],
        "offset_im3_db": worse["offset_im3_db"],
        "oip3_dbv": worse["oip3_dbv"],
        "slope_im3_lower": lower["slope_im3"],
        "slope_im3_upper": upper["slope_im3"],
    }
    write_twotone_table(folder / f"twotone_{mode}.csv", figures, rows)
    return figures


def write_twotone_table(path, figures, rows):
    lines = [f"# {name} = {figures[name]:.6g}" for name in HEADER_FIGURES]
    lines.append(",".join(TABLE_COLUMNS))
    lines += [",".join(f"{row[name]:.6g}" for name in TABLE_COLUMNS) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def sweep_points(emf, gain, levels):
    """Amplitudes and gains of a single-tone sweep as arrays, at least `levels` of them."""
    emf = np.asarray(emf, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(emf) != len(gain):
        raise MeasureError("amplitudes and gains differ in count")
    if len(emf) < levels:
        raise MeasureError(f"{len(emf)} levels, at least {levels} are needed for the compression fit")
    return emf, gain


def compression_cubic(emf, gain):
    """Fit gain = g0 * (1 + k * emf^2) to a single-tone sweep, return (g0, k)."""
    emf, gain = sweep_points(emf, gain, MIN_LEVELS)
    if not np.all(np.isfinite(emf)) or not np.all(np.isfinite(gain)):
        raise MeasureError("amplitudes or gains are not finite")
    if np.ptp(emf ** 2) == 0:
        raise MeasureError("every amplitude is the same, so no compression can be fitted")

    # fit g0 + (g0*k)*emf^2 as a straight line in emf^2
    slope, g0 = np.polyfit(emf ** 2, gain, 1)
    if not g0 > 0:
        raise MeasureError(f"small-signal gain {g0:.4g} from the fit is not positive")
    return float(g0), float(slope / g0)


def compression_fifth(emf, gain):
    """Fit gain = g0 * (1 + k3 * emf^2 + k5 * emf^4) to a single-tone sweep by least
    squares, return (g0, k3, k5) and the rms residual in dB."""
    emf, gain = sweep_points(emf, gain, FIFTH_LEVELS)
    if not np.all(np.isfinite(emf)) or not np.all(np.isfinite(gain)) or not np.all(gain > 0):
        raise MeasureError("amplitudes or gains are not finite and positive")
    if len(np.unique(emf ** 2)) < FIFTH_LEVELS:
        raise MeasureError("the amplitudes repeat, so no compression can be fitted")

    # fit g0 + (g0*k3)*x + (g0*k5)*x^2 in x = emf^2, scaled to 1 at the top
    scale = float(np.max(emf ** 2))
    x = emf ** 2 / scale
    g0, slope3, slope5 = np.linalg.lstsq(np.vstack([np.ones_like(x), x, x * x]).T, gain, rcond=None)[0]
    if not g0 > 0:
        raise MeasureError(f"small-signal gain {g0:.4g} from the fit is not positive")
    fitted = g0 + slope3 * x + slope5 * x * x
    residual = float(np.sqrt(np.mean((20 * np.log10(gain / fitted)) ** 2)))
    return float(g0), float(slope3 / g0 / scale), float(slope5 / g0 / scale ** 2), residual


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunba.linearity")
    parser.add_argument("bench", choices=["twotone"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the deck (default: $SIGNOFF_DIR)")
    parser.add_argument("--mode", required=True, help="gain mode in the file names (hg or lg)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("give --folder or set SIGNOFF_DIR")
    if not re.fullmatch(r"\w+", arguments.mode):
        parser.error(f"mode {arguments.mode!r} is not a plain word")

    print(f"measuring {arguments.bench} {arguments.mode} in {arguments.folder}", file=sys.stderr)
    try:
        figures = twotone_figures(arguments.folder, arguments.mode)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if print_figures(figures):
        return 1
    print(f"wrote {Path(arguments.folder) / f'twotone_{arguments.mode}.csv'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
