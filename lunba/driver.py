# Lunba driver benches

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from lunba import mixedmode
from lunba.measure import balun_figures as measure_balun
from lunba.measure import (MeasureError, column, db, fundamental, mean_over, print_figures, read_sweep, read_table,
                           worst)
from lunba.modelbench import BenchError, corner_supply, prepare, run_batch

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2.45e9
BAND_HZ = (2.40e9, 2.50e9)
WIDE_HZ = (0.1e9, 10e9)
SP_PORTS = 3

# source, load and reference of the fixture
SOURCE_OHMS = 100.0
LOAD_OHMS = 50.0
REFERENCE_A = 100e-6

# Each level settles from the operating point for SETTLE_PERIODS, set from the
# driver's loaded Q, and is read over the last WINDOW_PERIODS, which must agree
# with the WINDOW_PERIODS before them.
SETTLE_PERIODS = 12
WINDOW_PERIODS = 5
SETTLED_DB = 0.05

# compression search: one small-signal level, a grid around the plan's
# compression point and at most EXTRA_LEVELS more to bracket it
SMALL_DBM = -25.0
PLANNED_OP1DB_DBM = 7.0
GRID_DB = (-3.0, 0.0, 3.0, 6.0)
EXTRA_LEVELS = 3
PAST_COMPRESSION_DB = 3.0

# 3:1 mismatch (reflection 0.5) at four phases, at the corners given
MISMATCH = 0.5
PHASES_DEG = (0, 90, 180, 270)
LOAD_CORNERS = ("ff_cold",)

# rating of every sg13_lv oxide and channel
RATING_V = 1.65


# S-parameters

def load_sweep(folder, stem, span, step=1.0):
    return read_sweep(Path(folder) / f"{stem}.txt", SP_PORTS, span, step)


def driver_two_port(s):
    """The two-port from the differential input (ports 1 and 2) to rfout (port 3), its
    common mode terminated in the ports' own 25 ohm."""
    mixed = mixedmode.mixed_mode(s, ((1, 2),))["smm"]

    # modes come back as rfout, differential, common
    return mixed[:, [1, 0]][:, :, [1, 0]]


def sp_figures(folder):
    folder = Path(folder)
    wide_frequency, wide = load_sweep(folder, "driver_sp_wide", WIDE_HZ, 10 ** (1 / 40))
    band_frequency, band = load_sweep(folder, "driver_sp_band", BAND_HZ)
    two_wide = driver_two_port(wide)
    two_band = driver_two_port(band)
    index = np.flatnonzero(np.isclose(band_frequency, FREQUENCY, rtol=0, atol=1.0))
    if len(index) != 1:
        raise MeasureError(f"the band sweep has no point at {FREQUENCY / 1e9:g} GHz")

    # curves for the datasheet
    mixedmode.write_wrdata(folder / "driver_sp2_band.txt", band_frequency, two_band)
    mixedmode.write_wrdata(folder / "driver_sp2_wide.txt", wide_frequency, two_wide)

    k, mu = mixedmode.rollett(two_wide)
    gain = db(two_band[:, 1, 0])
    return {
        "gain_db": float(gain[index[0]]),
        "gain_band_min_db": float(np.min(gain)),
        "s11_max_db": worst([db(two_band[:, 0, 0])], max),
        "s22_max_db": worst([db(two_band[:, 1, 1])], max),
        "k_min": worst([k], min),
        "mu_min": worst([mu], min),
        "k_min_ghz": float(wide_frequency[int(np.argmin(k))] / 1e9),
    }


def balun_figures(folder):
    """Loss as connected and imbalance of the output balun at 2.45 GHz, as magnitudes."""
    figures, s = measure_balun(folder, "obalun_s.txt")
    return {"loss_connected_db": float(mixedmode.il_connected_db(s)[0]), "il_min_db": figures["il_min_db"],
            "amplitude_imbalance_db": abs(figures["amplitude_imbalance_db"]),
            "phase_imbalance_deg": abs(figures["phase_imbalance_deg"])}


# Large-signal levels

def emf_amplitude(pin_dbm):
    """Peak EMF of each 50 ohm half of the differential source for an available power."""
    # the differential EMF 2a delivers (2a)^2 / (8 R) into a matched R
    power = 1e-3 * 10 ** (pin_dbm / 10)
    return math.sqrt(2 * SOURCE_OHMS * power)


def load_impedance(phase_deg):
    gamma = MISMATCH * np.exp(1j * np.radians(phase_deg))
    return LOAD_OHMS * (1 + gamma) / (1 - gamma)


def load_lines(impedance):
    """A series R with L or C that gives the impedance at 2.45 GHz."""
    omega = 2 * math.pi * FREQUENCY
    lines = [f"Rload rfout load_mid {impedance.real:.9g}"]
    if impedance.imag > 1e-9:
        lines.append(f"Lload load_mid 0 {impedance.imag / omega:.9g}")
    elif impedance.imag < -1e-9:
        lines.append(f"Cload load_mid 0 {-1 / (omega * impedance.imag):.9g}")
    else:
        lines.append("Vload load_mid 0 0")
    return lines


class Level:
    def __init__(self, name, pin_dbm, phase_deg=None):
        self.name = name
        self.pin_dbm = pin_dbm
        self.phase_deg = phase_deg

    def impedance(self):
        return complex(LOAD_OHMS) if self.phase_deg is None else load_impedance(self.phase_deg)


def write_level(run, level):
    period = 1 / FREQUENCY
    lines = [
        "* one level of the driver's large-signal bench, written by lunba.driver",
        f".param emf={emf_amplitude(level.pin_dbm):.9g}",
        f".param tone={FREQUENCY:.9g}",
        f".param stop={(SETTLE_PERIODS + 2 * WINDOW_PERIODS) * period:.9g}",
        f".param step={period / 64:.9g}",
    ]
    lines += load_lines(level.impedance())
    (run / "driver_level.spice").write_text("\n".join(lines) + "\n")


def run_levels(folder, header, netlist, levels, jobs):
    """Run each level as its own ngspice process, a few at a time, and read them."""
    deck = ROOT / "benches" / "driver_power.sp"
    runs = []
    for level in levels:
        run = Path(folder) / level.name
        run.mkdir(parents=True, exist_ok=True)
        write_level(run, level)
        (run / "level.sp").write_text(prepare(deck, header, netlist))
        print(f"driver: {level.name} at {level.pin_dbm:.2f} dBm", file=sys.stderr)
        runs.append(run)
    run_batch(runs, jobs, "level", "driver_wave.txt")
    vdd = corner_supply(header)
    results = {}
    for level, run in zip(levels, runs):
        results[level.name] = level_figures(run / "driver_wave.txt", level, vdd)
    return results


def device_peaks(table, path):
    """Largest gate-source, gate-drain and drain-source voltage of each listed device."""
    peaks = {}
    for device, (drain, gate, source) in RATED_DEVICES.items():
        d, g, s = (column(table, f"v({node})", path) if node != "0" else 0.0 for node in (drain, gate, source))
        peaks[device] = max(np.max(np.abs(g - s)), np.max(np.abs(g - d)), np.max(np.abs(d - s)))
    return peaks


def level_figures(path, level, vdd):
    table = read_table(path)
    time = column(table, "time", path)
    output = column(table, "v(rfout)", path)
    current = -column(table, "i(vsupply)", path)
    period = 1 / FREQUENCY
    last = time[-1] - WINDOW_PERIODS * period
    before = last - WINDOW_PERIODS * period

    # tones over whole periods, and settling between the two windows
    first = fundamental(time, output, FREQUENCY, last, WINDOW_PERIODS)
    earlier = fundamental(time, output, FREQUENCY, before, WINDOW_PERIODS)
    second = fundamental(time, output, 2 * FREQUENCY, last, 2 * WINDOW_PERIODS)
    third = fundamental(time, output, 3 * FREQUENCY, last, 3 * WINDOW_PERIODS)

    # power into the load, and from the supply with the reference
    load = level.impedance()
    pout = 0.5 * abs(first) ** 2 * (1 / load).real
    supply = vdd * (mean_over(time, current, last, time[-1]) + REFERENCE_A)
    pin = 1e-3 * 10 ** (level.pin_dbm / 10)
    peaks = device_peaks(table, path)
    return {
        "pin_dbm": level.pin_dbm,
        "pout_dbm": 10 * math.log10(pout / 1e-3),
        "gain_db": 10 * math.log10(pout / pin),
        "h2_dbc": float(db(second / first)),
        "h3_dbc": float(db(third / first)),
        "pae_pct": 100 * (pout - pin) / supply,
        "supply_ma": 1e3 * supply / vdd,
        "settled_db": abs(float(db(first / earlier))),
        "rating_v": max(peaks.values()),
        "rating_device": max(peaks, key=peaks.get),
    }


def crossing(levels, small_gain, compression):
    """Input level where the gain falls `compression` dB under its small-signal value,
    by linear interpolation between the two levels that bracket it, or None."""
    ordered = sorted(levels, key=lambda figures: figures["pin_dbm"])
    for low, high in zip(ordered, ordered[1:]):
        a = small_gain - low["gain_db"] - compression
        b = small_gain - high["gain_db"] - compression
        if a <= 0 <= b and b != a:
            return low["pin_dbm"] + (high["pin_dbm"] - low["pin_dbm"]) * (-a) / (b - a)
    return None


def interpolate(levels, pin_dbm, name):
    ordered = sorted(levels, key=lambda figures: figures["pin_dbm"])
    return float(np.interp(pin_dbm, [row["pin_dbm"] for row in ordered], [row[name] for row in ordered]))


def bracket(folder, header, netlist, jobs, small_gain, compression, levels):
    """Extend the grid a level at a time until it brackets the compression point."""
    for extra in range(EXTRA_LEVELS + 1):
        point = crossing(levels.values(), small_gain, compression)
        if point is not None:
            return point
        if extra == EXTRA_LEVELS:
            break
        ordered = sorted(levels.values(), key=lambda figures: figures["pin_dbm"])
        highest = small_gain - ordered[-1]["gain_db"]
        step = GRID_DB[1] - GRID_DB[0]
        pin = ordered[-1]["pin_dbm"] + step if highest < compression else ordered[1]["pin_dbm"] - step
        name = f"extra_{compression:g}db_{extra}"
        levels.update(run_levels(folder, header, netlist, [Level(name, pin)], jobs))
    raise MeasureError(f"no level within {EXTRA_LEVELS} extra steps brackets {compression:g} dB of compression")


def power_bench(folder, header, netlist, corner, jobs):
    folder = Path(folder)

    # small-signal gain, then the grid around the planned compression point
    levels = run_levels(folder, header, netlist, [Level("small", SMALL_DBM)], jobs)
    small_gain = levels["small"]["gain_db"]
    guess = PLANNED_OP1DB_DBM - small_gain + 1
    grid = [Level(f"grid_{index}", guess + offset) for index, offset in enumerate(GRID_DB)]
    levels.update(run_levels(folder, header, netlist, grid, jobs))
    p1 = bracket(folder, header, netlist, jobs, small_gain, 1.0, levels)
    p3 = bracket(folder, header, netlist, jobs, small_gain, 3.0, levels)

    # figures at compression, and ratings past it into 50 ohm and the mismatches
    final = [Level("compression", p1), Level("past", p1 + PAST_COMPRESSION_DB)]
    if corner in LOAD_CORNERS:
        final += [Level(f"mismatch_{phase}", p1 + PAST_COMPRESSION_DB, phase) for phase in PHASES_DEG]
    levels.update(run_levels(folder, header, netlist, final, jobs))
    table = write_sweep(folder / "driver_sweep.csv", levels)

    at = levels["compression"]
    figures = {
        "small_gain_db": small_gain,
        "op1db_dbm": at["pout_dbm"],
        "ip1db_dbm": p1,
        "psat_dbm": interpolate(table, p3, "pout_dbm"),
        "pae_pct": at["pae_pct"],
        "h2_dbc": at["h2_dbc"],
        "h3_dbc": at["h3_dbc"],
        "supply_compression_ma": at["supply_ma"],
        "compression_check_db": small_gain - at["gain_db"],
        "rating_v": levels["past"]["rating_v"],
        "settled_db": max(row["settled_db"] for row in table),
    }
    print(f"driver: highest rating into 50 ohm at {levels['past']['rating_device']}", file=sys.stderr)
    if corner in LOAD_CORNERS:
        mismatch = [levels[f"mismatch_{phase}"] for phase in PHASES_DEG]
        figures["rating_mismatch_v"] = max(row["rating_v"] for row in mismatch)
        figures["settled_mismatch_db"] = max(row["settled_db"] for row in mismatch)
    return figures


def write_sweep(path, levels):
    table = sorted((row for name, row in levels.items() if not name.startswith("mismatch")),
                   key=lambda row: row["pin_dbm"])
    names = ["pin_dbm", "pout_dbm", "gain_db", "pae_pct", "h2_dbc", "h3_dbc", "supply_ma"]
    lines = [",".join(names)] + [",".join(f"{row[name]:.6g}" for name in names) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")
    return table


# the rated devices of the driver and their drain, gate and source nodes
RATED_DEVICES = {
    "M1p": ("xfix.xdut.xcore.sp", "xfix.xdut.gp", "0"),
    "M1n": ("xfix.xdut.xcore.sn", "xfix.xdut.gn", "0"),
    "M2p": ("xfix.xdut.dp", "xfix.xdut.xcore.g2p", "xfix.xdut.xcore.sp"),
    "M2n": ("xfix.xdut.dn", "xfix.xdut.xcore.g2n", "xfix.xdut.xcore.sn"),
}

BENCHES = {"sp": sp_figures, "balun": balun_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunba.driver")
    parser.add_argument("bench", choices=sorted(BENCHES) + ["power"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs of the power bench")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("give --folder or set SIGNOFF_DIR")

    print(f"driver: {arguments.bench} in {arguments.folder}", file=sys.stderr)
    try:
        if arguments.bench == "power":
            for name in ("header", "netlist", "corner"):
                if not getattr(arguments, name):
                    parser.error(f"give --{name} or set its SIGNOFF_ variable")
            figures = power_bench(arguments.folder, arguments.header, arguments.netlist, arguments.corner,
                                  max(1, arguments.jobs))
        else:
            figures = BENCHES[arguments.bench](arguments.folder)
    except (BenchError, MeasureError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
