# Lunba bench measurements

import argparse
import math
import os
import sys
from pathlib import Path

# Hold BLAS to one thread, because the sign-off runs share the machine's cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from lunba import mixedmode  # noqa: E402
from lunba.passives import lumped  # noqa: E402

SAMPLES_PER_PERIOD = 64

# tran windows
GAIN_PERIODS = 10
GAIN_SETTLED_DB = 0.05

# Start the gain windows only once the slowest tank pole has rung down to
# 1e-3 of the level change. The loaded tank reaches Q 8.8 with fast devices and
# slow resistors and capacitors, where windows 10 periods after the change
# still read the gain 0.06 dB high.
TANK_Q = 9.0
SETTLE_RESIDUAL = 1e-3
SETTLE_PERIODS = math.ceil(TANK_Q / math.pi * math.log(1 / SETTLE_RESIDUAL))
RING_EARLY_S = (1e-9, 3e-9)
RING_LATE_S = (5e-9, 7e-9)
MODE_TOLERANCE = 0.10
MODE_HOLD_S = 1e-9
MODE_LEAD_S = 1e-9
ENVELOPE_STEPS_PER_PERIOD = 8

# tran_wire and tran_stress source and windows
SOURCE_OHMS = 50
STRESS_POINTS_PER_PERIOD = 20
STOP_TOLERANCE_S = 1e-12

# Frequency of the balun's own figures, the generator's
BALUN_HZ = lumped.FREQUENCY

# tran_stress nodes by short name
STRESS_NODES = {
    "src": "v(src)", "vdd": "v(xfix.vdd)", "vss": "v(xfix.vss)",
    "nb": "v(xfix.ibias)", "mid": "v(xfix.xload.mid)",
    "outp": "v(outp)", "outn": "v(outn)",
    "gp": "v(xfix.xdut.gp)", "gn": "v(xfix.xdut.gn)",
    "sp": "v(xfix.xdut.sp)", "sn": "v(xfix.xdut.sn)",
    "dp": "v(xfix.xdut.xcore.dp)", "dn": "v(xfix.xdut.xcore.dn)",
    "sw": "v(xfix.xdut.xatten.sw)", "id": "v(xfix.xdut.xatten.id)",
    "is": "v(xfix.xdut.xatten.is)", "od": "v(xfix.xdut.xatten.od)",
    "os": "v(xfix.xdut.xatten.os)",
    "pd": "v(pd)", "cg": "v(xfix.xdut.cg)", "pdc": "v(xfix.xdut.xbias.pdc)",
    "swpd": "v(xfix.xdut.xatten.swpd)",
}

# drain, gate and source of every sg13_lv nMOS, bulk on vss
STRESS_DEVICES = {
    "m1p": ("dp", "gp", "sp"), "m1n": ("dn", "gn", "sn"),
    "m2p": ("outp", "cg", "dp"), "m2n": ("outn", "cg", "dn"),
    "m3": ("nb", "nb", "vss"),
    "switch_in": ("id", "sw", "is"), "switch_out": ("od", "sw", "os"),
    "switch_in_pd": ("id", "swpd", "is"), "switch_out_pd": ("od", "swpd", "os"),
    "clamp": ("nb", "pdc", "vss"), "line_off": ("cg", "pd", "vss"),
    "mixer_p": ("mid", "outp", "mid"), "mixer_n": ("mid", "outn", "mid"),
}

# the same for every sg13_lv pMOS, bulk on vdd
STRESS_PMOS = {"line_on": ("cg", "pd", "vdd")}

# pd edges: outputs 30 dB under their on amplitude, gain within 0.5 dB of its final value
SHUTDOWN_DB = 30
WAKEUP_DB = 0.5
WAKEUP_HOLD_S = 200e-9
SHUTDOWN_TAIL_S = 20e-9

# power windows
POWER_WINDOW_S = 100e-9
BIAS_TOLERANCE = 0.01

# sp ports: rfin, the gates, the outputs, then the supply and ground bond wires
INPUT_PORT = 1
GATE_PORTS = (2, 3)
OUTPUT_PORTS = (4, 5)
WIRE_PORTS = (6, 7)
SP_PORTS = 7

# sp sweeps: the two-port stops at 10 GHz, the common-mode cases go on to 40 GHz
BAND_HZ = (2.40e9, 2.50e9)
TWO_PORT_HZ = (0.1e9, 10e9)
WIDE_HZ = (0.1e9, 40e9)
WIDE_STEP = 10 ** (1 / 40)

# The mismatch samples sweep at half the density: over the 150 samples of one
# CI run, taking every other point moved no sample's lowest K_cm by more than
# 0.02%, and the minimum lies between 4.4 and 4.8 GHz.
CM_STEP = 10 ** (1 / 20)
FREQUENCY_TOLERANCE = 1e-9

# common-mode cases: supply and ground wire pairs (H), then the input port
NOMINAL_WIRE_H = 1e-9
WIRE_PAIRS_H = ((0.5e-9, 0.5e-9), (1e-9, 1e-9), (1.5e-9, 1.5e-9), (2e-9, 2e-9),
                (2e-9, 1e-9), (1e-9, 2e-9), (2e-9, 0.5e-9), (0.5e-9, 2e-9))
INPUT_CASES = ("r50", "open", "short", "wire", "r300")
INPUT_OHMS = 50
INPUT_WIRE_H = 1e-9
INPUT_HIGH_OHMS = 300
INPUT_NAMES = {"r50": "at 50 ohm", "open": "open", "short": "shorted",
               "wire": "at 50 ohm behind 1 nH", "r300": "at 300 ohm"}
MODE_NAMES = {"hg": "high", "lg": "low"}


class MeasureError(ValueError):
    pass


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: rows do not match the {len(names)} header columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {names[0]} is not increasing")

    # pair repeated names into complex columns
    table = {names[0]: data[:, 0]}
    index = 1
    while index < len(names):
        name = names[index]
        if name in table:
            raise MeasureError(f"{path}: column {name} is repeated")
        if index + 1 < len(names) and names[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def column(table, name, path):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


def read_setup(path, keys):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    setup = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, _, value = line.partition("=")
        try:
            setup[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected 'name = number', got {line!r}") from None
    missing = [key for key in keys if key not in setup]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return setup


def spline(time, values):
    # Import SciPy's spline here, because it takes most of the start-up of the sp post step.
    from scipy.interpolate import CubicSpline

    # Drop repeated time points, which ngspice leaves at breakpoints after rounding.
    time = np.asarray(time, dtype=float)
    keep = np.append(np.diff(time) > 0, True)
    if keep.sum() < 4:
        raise MeasureError("too few time points to interpolate")
    return CubicSpline(time[keep], np.asarray(values)[keep])


def phasor(curve, frequency, start, periods):
    count = SAMPLES_PER_PERIOD * periods
    times = start + np.arange(count) / (SAMPLES_PER_PERIOD * frequency)
    return 2.0 / count * np.sum(curve(times) * np.exp(-2j * np.pi * frequency * times))


def check_window(time, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(
            f"window {start:.4g} to {stop:.4g} s lies outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")


def fundamental(time, values, frequency, start, periods):
    if periods < 1 or int(periods) != periods:
        raise MeasureError("the window must hold a whole number of periods")
    check_window(time, start, start + periods / frequency)
    return phasor(spline(time, values), frequency, start, int(periods))


def fundamental_before(time, values, frequency, stop, periods):
    return fundamental(time, values, frequency, stop - periods / frequency, periods)


def envelope(time, values, frequency, start, stop):
    period = 1.0 / frequency
    check_window(time, start, stop)
    curve = spline(time, values)
    starts = np.arange(start, stop - period * (1 + 1e-9), period / ENVELOPE_STEPS_PER_PERIOD)
    if len(starts) < 2:
        raise MeasureError("envelope window shorter than two steps")
    amplitudes = np.array([abs(phasor(curve, frequency, first, 1)) for first in starts])
    return starts + period / 2, amplitudes


def settle_time(time, values, start, tolerance, hold):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time[-1] - hold <= start:
        raise MeasureError("no data after the event to judge settling")

    # take the final value from the hold window
    tail = time >= time[-1] - hold
    final = values[tail].mean()
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("final value is zero, so a relative band is undefined")
    if np.any(abs(values[tail] - final) > band / 2):
        raise MeasureError(f"not settled: the last {hold:.3g} s move by more than half the band")

    # find the last excursion after the event
    after = np.nonzero(time >= start)[0]
    outside = after[abs(values[after] - final) > band]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    t0, t1 = time[last], time[last + 1]
    e0 = abs(values[last] - final) - band
    e1 = abs(values[last + 1] - final) - band
    return t0 + (t1 - t0) * e0 / (e0 - e1) - start


def ring_ratio(time, values, baseline, early, late):
    time = np.asarray(time, dtype=float)
    deviation = abs(np.asarray(values, dtype=float) - baseline)
    amplitudes = []
    for start, stop in (early, late):
        check_window(time, start, stop)
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds too few points")
        amplitudes.append(deviation[inside].max())
    if amplitudes[0] < 1e-9:
        raise MeasureError("no ring seen in the early window")
    return amplitudes[1] / amplitudes[0]


def kick_ring(time, values, kick):
    # Compare the ring late after a kick with the ring early after it, about the level before it.
    baseline = mean_over(time, values, 0.0, kick)
    return ring_ratio(time, values, baseline,
                      (kick + RING_EARLY_S[0], kick + RING_EARLY_S[1]),
                      (kick + RING_LATE_S[0], kick + RING_LATE_S[1]))


def mean_over(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return np.trapezoid(samples, points) / (stop - start)


def db(ratio):
    return 20 * np.log10(np.abs(ratio))


def highest_in_band(sweeps, low, high):
    peaks = []
    for frequency, values in sweeps:
        inside = (frequency >= low) & (frequency <= high)
        if not inside.any():
            raise MeasureError(f"no points from {low:.4g} to {high:.4g} Hz")
        peaks.append(np.max(values[inside]))
    return worst(peaks, max)


def worst(values, pick):
    values = [float(np.min(value)) if pick is min else float(np.max(value)) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"values to compare are missing or not finite: {values}")
    return pick(values)


def settled_gain(name, time, source, differential, frequency, onset, stop):
    # Refuse windows that open before the tank has settled from the level change.
    first = stop - 2 * GAIN_PERIODS / frequency
    periods = (first - onset) * frequency
    if periods < SETTLE_PERIODS - 0.01:
        raise MeasureError(f"{name}: the windows open {periods:.1f} periods after the level change, "
                           f"before the {SETTLE_PERIODS} that the tank needs")
    return window_gain(name, time, source, differential, frequency, stop)


def window_gain(name, time, source, differential, frequency, stop):
    # Refuse a gain that still moves between the last two windows.
    gains = []
    for end in (stop - GAIN_PERIODS / frequency, stop):
        output = fundamental_before(time, differential, frequency, end, GAIN_PERIODS)
        incident = fundamental_before(time, source, frequency, end, GAIN_PERIODS) / 2
        gains.append(float(db(output / incident)))
    if abs(gains[1] - gains[0]) > GAIN_SETTLED_DB:
        raise MeasureError(f"{name}: tone not settled ({gains[0]:.3f} then {gains[1]:.3f} dB)")
    return gains[1]


def available_dbm(time, source, frequency, stop):
    # Round to 0.01 dB, so that 0 dBm does not print as -4e-07 or -0.
    emf = abs(fundamental_before(time, source, frequency, stop, GAIN_PERIODS))
    level = round(float(10 * np.log10(emf ** 2 / (8 * SOURCE_OHMS) / 1e-3)), 2)
    return level if level != 0 else 0.0


def stress_figures(mode, time, nodes, frequency, start, stop):
    # Refuse a sparse window, where the peaks could fall between points.
    check_window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < STRESS_POINTS_PER_PERIOD * (stop - start) * frequency:
        raise MeasureError(f"{mode}: window {start:.4g} to {stop:.4g} s holds too few points")
    node = {name: values[inside] for name, values in nodes.items()}

    # lowest source or drain against the bulk
    def lowest(names):
        return float(min((node[name] - node["vss"]).min() for name in names))

    figures = {
        f"{mode}_out_peak_v": float((np.maximum(node["outp"], node["outn"]) - node["vss"]).max()),
        f"{mode}_m2_vds_peak_v": max(peak(node["outp"] - node["dp"]), peak(node["outn"] - node["dn"])),
        f"{mode}_mixer_vgs_peak_v": max(peak(node["outp"] - node["mid"]), peak(node["outn"] - node["mid"])),
        f"{mode}_switch_low_v": lowest(("id", "is", "od", "os")),
    }
    figures.update({f"{mode}_{name}": value for name, value in device_extremes(node).items()})
    return figures


def device_extremes(node):
    # Take peak magnitudes over every device, and the lowest junction against its bulk,
    # negative where it is forward biased.
    oxide, channel, junctions = [], [], []
    for devices, bulk, sign in ((STRESS_DEVICES, "vss", 1), (STRESS_PMOS, "vdd", -1)):
        for drain, gate, source in devices.values():
            oxide += [peak(node[gate] - node[source]), peak(node[gate] - node[drain])]
            channel.append(peak(node[drain] - node[source]))
            junctions += [float((sign * (node[name] - node[bulk])).min()) for name in (drain, source)]
    return {"junction_low_v": min(junctions), "oxide_peak_v": max(oxide), "vds_peak_v": max(channel)}


def peak(values):
    return float(np.max(np.abs(values)))


def check_complete(time, stop):
    # An aborted tran still writes its vectors up to the abort.
    if abs(time[-1] - stop) > STOP_TOLERANCE_S:
        raise MeasureError(f"the run ends at {time[-1]:.6g} s, not at its stop time {stop:.6g} s")


def tran_figures(folder):
    folder = Path(folder)
    setup = read_setup(folder / "tran_setup.txt", ["tone_hz", "kick_s", "tone_s", "step_s", "toggle_s"])
    path = folder / "tran.txt"
    table = read_table(path)
    time = column(table, "time", path)
    source = column(table, "v(src)", path)
    outp = column(table, "v(outp)", path)
    outn = column(table, "v(outn)", path)
    frequency = setup["tone_hz"]
    differential = outp - outn
    common = (outp + outn) / 2

    # gain at both levels, incident voltage is half the EMF
    figures = {}
    for name, onset, stop in (("gain_ss_db", setup["tone_s"], setup["step_s"]),
                              ("gain_22_db", setup["step_s"], setup["toggle_s"])):
        figures[name] = settled_gain(name, time, source, differential, frequency, onset, stop)
    figures["compression_db"] = figures["gain_ss_db"] - figures["gain_22_db"]

    # common-mode ring after the kick
    kick = setup["kick_s"]
    if kick + RING_LATE_S[1] > setup["tone_s"]:
        raise MeasureError("the ring windows overlap the tone")
    figures["cm_ring_decay"] = kick_ring(time, common, kick)

    # envelope after the gain_lo edge
    toggle = setup["toggle_s"]
    centres, amplitudes = envelope(time, differential, frequency, toggle - MODE_LEAD_S, time[-1])
    figures["mode_settle_ns"] = 1e9 * settle_time(centres, amplitudes, toggle, MODE_TOLERANCE, MODE_HOLD_S)
    return figures


def tran_wire_figures(folder):
    folder = Path(folder)
    setup = read_setup(folder / "tran_wire_setup.txt", ["tone_hz", "tone_s", "stop_s", "kick_s", "open_stop_s"])
    path = folder / "tran_wire.txt"
    table = read_table(path)
    time = column(table, "time", path)
    check_complete(time, setup["stop_s"])
    output = column(table, "v(outp)", path) - column(table, "v(outn)", path)
    figures = {"gain_wire_db": settled_gain(
        "gain_wire_db", time, column(table, "v(src)", path), output, setup["tone_hz"], setup["tone_s"], time[-1])}

    # common-mode ring with the input open, against the chip's vss
    path = folder / "tran_open.txt"
    table = read_table(path)
    time = column(table, "time", path)
    kick = setup["kick_s"]
    check_complete(time, setup["open_stop_s"])
    if kick + RING_LATE_S[1] > time[-1]:
        raise MeasureError("the open-input run ends before the late ring window")
    common = (column(table, "v(outp)", path) + column(table, "v(outn)", path)) / 2 \
        - column(table, "v(xfix.vss)", path)
    figures["cm_ring_open"] = kick_ring(time, common, kick)
    return figures


def stress_run(folder, stem, keys):
    """Read a run of the stress nodes and its setup, refusing one that stopped short."""
    folder = Path(folder)
    setup = read_setup(folder / f"{stem}_setup.txt", keys)
    time, nodes, _ = read_nodes(folder / f"{stem}.txt")
    check_complete(time, setup["stop_s"])
    return setup, time, nodes


def tran_stress_figures(folder):
    setup, time, nodes = stress_run(folder, "tran_stress", ["tone_hz", "toggle_s", "stress_s", "stop_s"])
    frequency, toggle, stress = (setup[key] for key in ("tone_hz", "toggle_s", "stress_s"))
    stop = time[-1]
    if not toggle < stress < stop:
        raise MeasureError("the low-gain level starts outside the run")

    # levels, then device voltages in high gain up to the toggle and low gain from its level on
    figures = {
        "hg_in_dbm": available_dbm(time, nodes["src"], frequency, toggle),
        "lg_in_dbm": available_dbm(time, nodes["src"], frequency, stop),
    }
    figures.update(stress_figures("hg", time, nodes, frequency, time[0], toggle))
    figures.update(stress_figures("lg", time, nodes, frequency, stress, stop))

    # worst of both modes against the ratings
    figures["oxide_peak_v"] = max(figures["hg_oxide_peak_v"], figures["lg_oxide_peak_v"])
    figures["vds_peak_v"] = max(figures["hg_vds_peak_v"], figures["lg_vds_peak_v"])
    figures["junction_low_v"] = min(figures["hg_junction_low_v"], figures["lg_junction_low_v"])
    return figures


def off_stress_figures(folder):
    setup, time, nodes = stress_run(folder, "off_stress", ["tone_hz", "start_s", "stop_s"])
    frequency, start = setup["tone_hz"], setup["start_s"]

    # device voltages once the input network has rung in
    figures = {"off_in_dbm": available_dbm(time, nodes["src"], frequency, time[-1])}
    figures.update(stress_figures("off", time, nodes, frequency, start, time[-1]))
    figures["off_gate_swing_v"] = peak(fundamental_before(
        time, nodes["gp"] - nodes["gn"], frequency, time[-1], int(round((time[-1] - start) * frequency))))
    return figures


def edge_run(folder, stem, vectors=()):
    folder = Path(folder)
    setup = read_setup(folder / f"{stem}_setup.txt", ["tone_hz", "edge_s", "stop_s"])
    path = folder / f"{stem}.txt"
    table = read_table(path)
    time = column(table, "time", path)
    check_complete(time, setup["stop_s"])
    columns = {name: column(table, name, path) for name in ("v(src)", "v(outp)", "v(outn)", *vectors)}
    return setup, time, columns


def shutdown_figures(folder):
    setup, time, columns = edge_run(folder, "shutdown")
    frequency, edge = setup["tone_hz"], setup["edge_s"]
    differential = columns["v(outp)"] - columns["v(outn)"]

    # on amplitude over the periods before the edge
    on = abs(fundamental_before(time, differential, frequency, edge, GAIN_PERIODS))
    threshold = on * 10 ** (-SHUTDOWN_DB / 20)

    # last envelope window above the threshold
    centres, amplitudes = envelope(time, differential, frequency, edge - MODE_LEAD_S, time[-1])
    tail = centres >= time[-1] - SHUTDOWN_TAIL_S
    if np.any(amplitudes[tail] > threshold):
        raise MeasureError(f"the outputs are not {SHUTDOWN_DB} dB under their on amplitude by the run's end")
    above = np.nonzero(amplitudes > threshold)[0]
    last = centres[above[-1]] if len(above) else edge
    return {
        "shutdown_ns": 1e9 * max(last - edge, 0.0),
        "shutdown_floor_db": db(amplitudes[tail].max() / on),
    }


def wakeup_figures(folder):
    setup, time, columns = edge_run(folder, "wakeup", ["v(xfix.ibias)"])
    frequency, edge = setup["tone_hz"], setup["edge_s"]
    differential = columns["v(outp)"] - columns["v(outn)"]

    # envelope after the edge, judged against its final value on the tighter side
    centres, amplitudes = envelope(time, differential, frequency, edge, time[-1])
    tolerance = 1 - 10 ** (-WAKEUP_DB / 20)
    settle = settle_time(centres, amplitudes, edge, tolerance, WAKEUP_HOLD_S)
    emf = abs(fundamental_before(time, columns["v(src)"], frequency, time[-1], GAIN_PERIODS))
    return {
        "wakeup_ns": 1e9 * settle,
        "wakeup_gain_db": db(amplitudes[centres >= time[-1] - WAKEUP_HOLD_S].mean() / (emf / 2)),
        "wakeup_nb_ns": 1e9 * settle_time(time, columns["v(xfix.ibias)"], edge, BIAS_TOLERANCE, WAKEUP_HOLD_S),
    }


def read_nodes(path, extra=(), source=True):
    # Read the stress nodes, the source too where the run has one, and any extra vectors.
    table = read_table(path)
    time = column(table, "time", path)
    nodes = {name: column(table, vector, path) for name, vector in STRESS_NODES.items()
             if source or name != "src"}
    return time, nodes, {name: column(table, name, path) for name in extra}


def ibias_figures(folder):
    folder = Path(folder)
    setup = read_setup(folder / "ibias_setup.txt", ["fault_s", "return_s", "stop_s", "vdd_v"])
    fault, back, stop = setup["fault_s"], setup["return_s"], setup["stop_s"]
    figures = {}
    for case in ("absent", "doubled"):
        path = folder / f"ibias_{case}.txt"
        time, nodes, extra = read_nodes(path, ["i(vsupply)"], source=False)
        check_complete(time, stop)
        current = -extra["i(vsupply)"]

        # supply current late in each phase
        for phase, end in (("before", fault), ("during", back), ("after", stop)):
            idle = mean_over(time, current, end - POWER_WINDOW_S, end)
            figures[f"{case}_supply_{phase}_ma"] = 1e3 * idle

        # device voltages over the fault and the recovery, then the bias's return
        inside = time >= fault
        extremes = device_extremes({name: values[inside] for name, values in nodes.items()})
        figures.update({f"{case}_{name}": value for name, value in extremes.items()})
        figures[f"{case}_nb_before_v"] = mean_over(time, nodes["nb"], fault - POWER_WINDOW_S, fault)
        figures[f"{case}_nb_during_v"] = mean_over(time, nodes["nb"], back - POWER_WINDOW_S, back)
        figures[f"{case}_recovery_ns"] = 1e9 * settle_time(time, nodes["nb"], back, BIAS_TOLERANCE,
                                                           POWER_WINDOW_S)
    return figures


def gain_toggle_figures(folder):
    setup, time, nodes = stress_run(folder, "gain_toggle", ["tone_hz", "low_s", "high_s", "stop_s"])
    frequency, low, high = (setup[key] for key in ("tone_hz", "low_s", "high_s"))
    stop = time[-1]
    source, differential = nodes["src"], nodes["outp"] - nodes["outn"]

    # gain in each phase, and the envelope's settling after each edge
    figures = {}
    for name, onset, end in (("gain_high_db", 0.0, low), ("gain_low_db", low, high),
                             ("gain_again_db", high, stop)):
        figures[name] = settled_gain(name, time, source, differential, frequency, onset, end)
    for name, edge, end in (("to_low_settle_ns", low, high), ("to_high_settle_ns", high, stop)):
        centres, amplitudes = envelope(time, differential, frequency, edge - MODE_LEAD_S, end)
        figures[name] = 1e9 * settle_time(centres, amplitudes, edge, MODE_TOLERANCE, MODE_HOLD_S)
    figures["gain_return_db"] = figures["gain_again_db"] - figures["gain_high_db"]
    figures.update(device_extremes(nodes))
    return figures


def pd_toggle_figures(folder):
    keys = ["tone_hz", "off1_s", "on1_s", "off2_s", "on2_s"]
    setup, time, nodes = stress_run(folder, "pd_toggle", keys + ["stop_s"])
    frequency, off1, on1, off2, on2 = (setup[key] for key in keys)
    stop = time[-1]
    source, differential = nodes["src"], nodes["outp"] - nodes["outn"]

    # gain before the first edge and late in each return
    figures = {}
    for name, onset, end in (("gain_first_db", 0.0, off1), ("gain_second_db", on1, off2),
                             ("gain_third_db", on2, stop)):
        figures[name] = settled_gain(name, time, source, differential, frequency, onset, end)
    figures["gain_return_db"] = max(abs(figures["gain_second_db"] - figures["gain_first_db"]),
                                    abs(figures["gain_third_db"] - figures["gain_first_db"]))
    figures.update(device_extremes(nodes))
    return figures


def power_figures(folder):
    folder = Path(folder)
    setup = read_setup(folder / "power_setup.txt", ["vdd_v", "reference_a", "ramp_s"])
    path = folder / "power.txt"
    table = read_table(path)
    time = column(table, "time", path)
    current = -column(table, "i(vsupply)", path)
    bias = column(table, "v(xfix.ibias)", path)
    stop = time[-1]
    if stop - POWER_WINDOW_S <= setup["ramp_s"]:
        raise MeasureError("the run ends before the late window")

    # mean current and bias settling
    idle = mean_over(time, current, stop - POWER_WINDOW_S, stop)
    settle = settle_time(time, bias, setup["ramp_s"], BIAS_TOLERANCE, POWER_WINDOW_S)
    return {
        "power_mw": 1e3 * setup["vdd_v"] * (idle + setup["reference_a"]),
        "supply_ma": 1e3 * idle,
        "nb_v": mean_over(time, bias, stop - POWER_WINDOW_S, stop),
        "bias_settle_ns": 1e9 * settle,
    }


def read_sweep(path, ports, span, step=1.0):
    """Read a sweep of every sp port, refusing one that does not span low to high.

    A sweep may stop up to one ratio step short of the span's top, as a
    logarithmic sweep does.
    """
    try:
        frequency, s = mixedmode.read_wrdata(path)
    except ValueError as error:
        raise MeasureError(str(error)) from None
    if s.shape[1] != ports:
        raise MeasureError(f"{path}: {s.shape[1]} ports, expected {ports}")

    # Check both ends of the sweep, because a file cut at a line end still reads
    # and wrdata after a failed analysis writes the sweep before it.
    low, high = span
    first, last = frequency[0], frequency[-1]
    starts = abs(first - low) <= FREQUENCY_TOLERANCE * low
    stops = high / step * (1 - FREQUENCY_TOLERANCE) <= last <= high * (1 + FREQUENCY_TOLERANCE)
    if not (starts and stops):
        raise MeasureError(f"{path}: sweep from {first:.4g} to {last:.4g} Hz, "
                           f"expected {low:.4g} to {high:.4g} Hz")
    return frequency, s


def load_ports(folder, stem, span, step=1.0):
    """Read a sweep of every port of the seven-port fixture as a Network."""
    return mixedmode.network(*read_sweep(Path(folder) / f"{stem}.txt", SP_PORTS, span, step))


def wire_loads(ports, vdd_h, vss_h):
    omega = 2 * np.pi * ports.f
    return {WIRE_PORTS[0]: 1j * omega * vdd_h, WIRE_PORTS[1]: 1j * omega * vss_h}


def input_load(ports, name):
    omega = 2 * np.pi * ports.f
    return {"r50": INPUT_OHMS, "open": math.inf, "short": 0.0,
            "wire": INPUT_OHMS + 1j * omega * INPUT_WIRE_H, "r300": INPUT_HIGH_OHMS}[name]


def case_name(mode, name, vdd_h, vss_h):
    return (f"{MODE_NAMES[mode]} gain, input {INPUT_NAMES[name]}, "
            f"{vdd_h * 1e9:g} nH supply and {vss_h * 1e9:g} nH ground wires")


def sp_two_port(ports):
    """Return rfin and the floating 100 ohm port across the outputs, gates open, 1 nH wires."""
    loads = wire_loads(ports, NOMINAL_WIRE_H, NOMINAL_WIRE_H)
    loads.update({port: math.inf for port in GATE_PORTS})
    three = mixedmode.terminate(ports, loads)

    # Find the outputs among the ports that stay open
    remaining = [port for port in range(1, ports.nports + 1) if port not in loads]
    plus, minus = (remaining.index(port) + 1 for port in OUTPUT_PORTS)
    return mixedmode.float_pair(three, plus, minus)


def terminate_wires(ports, vdd_h, vss_h):
    """Return the seven-port with its supply and ground wire ports in one wire pair."""
    return mixedmode.terminate(ports, wire_loads(ports, vdd_h, vss_h))


def sp_gates_outputs(wired, input_ohms):
    """Return the four-port at the gates and outputs of a wired seven-port for one input load."""
    return mixedmode.terminate(wired, {INPUT_PORT: input_ohms})


def common_mode_figures(wide):
    """Lowest common-mode K and mu of every input case behind every wire pair, in either mode."""
    cases = []
    for mode, ports in wide.items():
        # terminate the wires once a pair, then each input case
        for vdd_h, vss_h in WIRE_PAIRS_H:
            wired = terminate_wires(ports, vdd_h, vss_h)
            for name in INPUT_CASES:
                four = sp_gates_outputs(wired, input_load(ports, name))
                k, mu = mixedmode.common_mode_stability(four.s)
                cases.append((case_name(mode, name, vdd_h, vss_h), name, ports.f, k, mu))

    # worst over frequency, mode and case
    label, _, frequency, k, _ = min(cases, key=lambda case: worst([case[3]], min))
    at = frequency[int(np.argmin(k))]
    print(f"lowest K_cm {np.min(k):.6g} at {at / 1e9:.4g} GHz: {label}", file=sys.stderr)
    figures = {
        "k_cm_min": worst([case[3] for case in cases], min),
        "mu_cm_min": worst([case[4] for case in cases], min),
        "k_cm_min_ghz": at / 1e9,
    }
    for name in INPUT_CASES:
        figures[f"k_cm_input_{name}"] = worst([case[3] for case in cases if case[1] == name], min)
    return figures


def wide_sweeps(folder, step=WIDE_STEP):
    return {mode: load_ports(folder, f"sp7_{mode}_wide", WIDE_HZ, step) for mode in MODE_NAMES}


def sp_figures(folder):
    band, wide = [], []
    sweeps = wide_sweeps(folder)
    for mode, ports in sweeps.items():
        in_band = load_ports(folder, f"sp7_{mode}_band", BAND_HZ)

        # two-port over its own span, and S11 in the band
        inside = ports.f <= TWO_PORT_HZ[1] * (1 + FREQUENCY_TOLERANCE)
        two_port = sp_two_port(ports[inside])
        two_port_band = sp_two_port(in_band)
        band.append((two_port_band.f, db(two_port_band.s[:, 0, 0])))
        wide.append(mixedmode.rollett(two_port.s))

        # write the two-port curves that the datasheet plots
        mixedmode.write_wrdata(Path(folder) / f"sp2_{mode}.txt", two_port.f, two_port.s)
        mixedmode.write_wrdata(Path(folder) / f"s11_{mode}.txt", two_port_band.f, two_port_band.s)

    # input match with pd high, printed only
    off = sp_two_port(load_ports(folder, "sp7_off_band", BAND_HZ))
    mixedmode.write_wrdata(Path(folder) / "s11_off.txt", off.f, off.s)

    figures = {
        "s11_max_db": highest_in_band(band, *BAND_HZ),
        "k_min": worst([k for k, mu in wide], min),
        "mu_min": worst([mu for k, mu in wide], min),
        "s11_off_max_db": highest_in_band([(off.f, db(off.s[:, 0, 0]))], *BAND_HZ),
    }
    figures.update(common_mode_figures(sweeps))
    return figures


def sp_cm_figures(folder):
    return common_mode_figures(wide_sweeps(folder, CM_STEP))


def balun_figures(folder, name="balun_s.txt"):
    """Minimum insertion loss and imbalance of a balun's three-port at 2.45 GHz, with the
    three-port itself."""
    frequency, s = mixedmode.read_wrdata(Path(folder) / name)
    index = np.flatnonzero(np.isclose(frequency, BALUN_HZ, rtol=0, atol=1.0))
    if len(index) != 1:
        raise ValueError(f"the balun sweep has no point at {BALUN_HZ / 1e9:g} GHz")
    amplitude, phase = mixedmode.imbalance(s[index])
    return {"il_min_db": float(mixedmode.il_min_db(s[index])[0]),
            "amplitude_imbalance_db": float(amplitude[0]), "phase_imbalance_deg": float(phase[0])}, s[index]


def print_figures(figures):
    """Print each figure as 'name = number'; a figure that is not finite fails."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


BENCHES = {"tran": tran_figures, "tran_wire": tran_wire_figures, "tran_stress": tran_stress_figures,
           "off_stress": off_stress_figures, "shutdown": shutdown_figures, "wakeup": wakeup_figures,
           "sp": sp_figures, "sp_cm": sp_cm_figures, "power": power_figures, "ibias_steps": ibias_figures,
           "gain_toggle": gain_toggle_figures, "pd_toggle": pd_toggle_figures,
           "balun": lambda folder: balun_figures(folder)[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunba.measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the deck (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("give --folder or set SIGNOFF_DIR")

    print(f"measuring {arguments.bench} in {arguments.folder}", file=sys.stderr)
    try:
        figures = BENCHES[arguments.bench](arguments.folder)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
