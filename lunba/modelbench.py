# Lunba model bench

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from lunba import linearity
from lunba.measure import (TANK_Q, MeasureError, column, db, fundamental_before, print_figures,
                           read_setup, read_table)

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "lunba_lna.osdi"
SOURCE = ROOT / "model" / "lunba_lna.va"

FREQUENCY = 2.45e9
SOURCE_OHMS = 50.0
BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0
MODES = ("hg", "lg")

# Single-tone levels on the transistors (dBm). Two tones of -20 dBm, the top
# level of the transistors' own two-tone run, peak as one tone of -14 dBm, so
# the cubic is fitted up to -15 dBm in high gain. Fitted out to -10 dBm, where
# the compression is five times the cubic's, it put the model's IIP3 5.3 dB
# under the transistors'.
SWEEP_DBM = {"hg": (-40, -25, -20, -15), "lg": (-35, -15, -10, -5)}

# Two-tone levels per tone on the model, in dB under the intercept that its
# cubic term gives. Fixed levels failed: a circuit whose cubic term is small
# puts the lowest level's products at the simulator's floor, some 130 dB under
# 1 V, and a large one bends the fundamental. 20 dB under the intercept the
# tones compress by about 0.3 dB; 40 dB under it the products lie 80 dB under
# the tones.
TWOTONE_UNDER_DB = (40, 35, 30, 25, 20)

# two-tone levels per tone of the long transistor run, high gain (dBm)
TRANSISTOR_DBM = (-35, -30, -25, -20)

# Hold of each sweep level and its gain windows, in periods of the tone. The
# fit's second level compresses by only 0.007 dB at tt, so a level counts as
# settled once its last two windows agree within 0.003 dB. In high gain a level
# step rings out with the loaded tank (Q up to 9 with fast devices and slow
# resistors and capacitors), so the windows open once that ring has fallen to
# the same 0.003 dB. The attenuator damps the tank in low gain.
GAIN_PERIODS = 5
SWEEP_SETTLED_DB = 0.003
SWEEP_SETTLE_PERIODS = math.ceil(TANK_Q / math.pi * math.log(1 / (10 ** (SWEEP_SETTLED_DB / 20) - 1)))
SWEEP_HOLD_PERIODS = {"hg": SWEEP_SETTLE_PERIODS + 2 * GAIN_PERIODS, "lg": 20}

# the model's own small-signal gain and noise figure against its composed equations
COMPOSED_TOLERANCE_DB = 0.05
COMPOSED_TOLERANCE_DEG = 0.1

# Noise sources by top-level block. The input deck holds the input network and
# the core with the outputs shorted, so each of their sources is taken there as
# a differential output current. The load deck adds the load inductor, tank
# and mixer, whose sources are taken there across the load.
INPUT_BLOCKS = ("xbalun", "xmatch", "xatten", "rmode", "rpd")
CORE_BLOCKS = ("xcore", "xldeg", "xbias")
LOAD_BLOCKS = ("xlload", "xtank", "xmixer")


class BenchError(RuntimeError):
    pass


def emf_of(dbm):
    """EMF amplitude (V) of a 50 ohm source with this available power."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


# deck preparation and runs

def prepare(deck, header, netlist):
    """Deck text with the corner's header and cells, and project paths made absolute."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{deck}: no title line")
    body = []
    for line in lines[1:]:
        match = re.match(r"^(\s*(?:\.include|pre_osdi)\s+)(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(2)).is_absolute() and (ROOT / match.group(2)).exists():
            line = f"{match.group(1)}{ROOT / match.group(2)}"
        body.append(line)
    head = [lines[0]]
    if header:
        head.append(f".include {header}")
    if netlist:
        head.append(f".include {netlist}")
    return "\n".join(head + body) + "\n"


def run_deck(name, deck, folder, outputs, header=None, netlist=None):
    """Run one deck in the folder with ngspice and check that it wrote its outputs."""
    folder = Path(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(prepare(deck, header, netlist))
    print(f"modelbench: running {name}", file=sys.stderr)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name, "-o", f"{name}.log"], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    print(f"modelbench: {name} took {time.monotonic() - start:.1f} s", file=sys.stderr)
    log = (folder / f"{name}.log").read_text(errors="replace") if (folder / f"{name}.log").exists() else ""
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|timestep too small|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): "
                         + "; ".join(errors[:3]))
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise BenchError(f"{name}: ngspice wrote no {', '.join(missing)}")


def read_ac(path, names):
    table = read_table(path)
    frequency = np.real(column(table, "frequency", path))
    return frequency, [column(table, name, path) for name in names]


def at_frequency(frequency, values, target=FREQUENCY):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1.0:
        raise MeasureError(f"no point at {target / 1e9:.3f} GHz")
    return index


# block parameters

def resonator(frequency, immittance, kind):
    """Resistance or conductance, and the two reactive elements, matching the
    imaginary part and its slope at the middle of three points."""
    if len(frequency) != 3:
        raise MeasureError(f"a {kind} fit needs three points")
    omega = 2 * np.pi * np.asarray(frequency)
    immittance = np.asarray(immittance)
    imaginary = immittance.imag
    slope = (imaginary[2] - imaginary[0]) / (omega[2] - omega[0])
    middle = omega[1]

    # X = w L - 1/(w C) gives L and 1/C, B = w C - 1/(w L) gives C and 1/L
    rising = (imaginary[1] / middle + slope) / 2
    falling = middle ** 2 * (slope - imaginary[1] / middle) / 2
    real = immittance[1].real
    if rising <= 0 or falling <= 0 or real <= 0:
        raise MeasureError(f"no {kind} RLC fits: {real:.4g}, {rising:.4g}, {falling:.4g}")
    return real, rising, falling


def series_rlc(frequency, impedance):
    """Series R, L and C that match an impedance and its slope at the middle point."""
    resistance, inductance, elastance = resonator(frequency, impedance, "series")
    return resistance, inductance, 1 / elastance


def parallel_rlc(frequency, impedance):
    """Parallel R, L and C that match an impedance and its slope at the middle point."""
    conductance, capacitance, reciprocal = resonator(frequency, 1 / np.asarray(impedance), "parallel")
    return 1 / conductance, 1 / reciprocal, capacitance


def shunted_rl(frequency, impedance, steps=100):
    """Series R and L with a capacitor across them, matching an impedance at the middle
    of three points and the slope of its reactance. The capacitor is found by
    bisection, as the one that leaves the R-L branch a reactance proportional to
    frequency."""
    if len(frequency) != 3:
        raise MeasureError("a shunted R-L fit needs three points")
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    admittance = 1 / np.asarray(impedance, dtype=complex)

    # slope of the branch's reactance over its mean L
    def branch(capacitance):
        return 1 / (admittance - 1j * omega * capacitance)

    def excess(capacitance):
        reactance = branch(capacitance).imag
        return (reactance[2] - reactance[0]) / (omega[2] - omega[0]) - reactance[1] / omega[1]

    middle = branch(0)[1]
    if middle.real <= 0 or middle.imag <= 0 or excess(0) <= 0:
        raise MeasureError(f"no shunted R-L fits: {middle.real:.4g} ohm, {middle.imag:.4g} ohm, "
                           f"slope {excess(0):.4g} H over the reactance's")

    # Half the apparent L is the widest capacitor that the bracket needs.
    low, high = 0.0, 1 / (omega[1] * middle.imag)
    if excess(high) >= 0:
        raise MeasureError("no shunt capacitor makes the branch a series R-L")
    for _ in range(steps):
        capacitance = (low + high) / 2
        if excess(capacitance) > 0:
            low = capacitance
        else:
            high = capacitance
    capacitance = (low + high) / 2
    middle = branch(capacitance)[1]
    return middle.real, middle.imag / omega[1], capacitance


def imbalance(plus, minus):
    """Amplitude (dB) and phase (deg) of plus against the inverted minus."""
    ratio = plus / -minus
    return float(20 * np.log10(abs(ratio))), float(np.degrees(np.angle(ratio)))


def split_modes(plus, minus):
    """Differential (plus less minus) and common (mean) parts of a pair of gate voltages."""
    return plus - minus, (plus + minus) / 2


def transconductance_matrix(drives):
    """Matrix from the gates' differential and common voltage to the outputs' differential
    and common current, (ip - in)/2 and (ip + in)/2, from two drives of the core, each
    given as (gate_p, gate_n, current_p, current_n)."""
    if len(drives) != 2:
        raise MeasureError("the core's matrix needs two drives")
    voltages = np.array([split_modes(drive[0], drive[1]) for drive in drives], dtype=complex).T
    currents = np.array([((drive[2] - drive[3]) / 2, (drive[2] + drive[3]) / 2) for drive in drives],
                        dtype=complex).T
    if abs(np.linalg.det(voltages)) < 1e-9 * np.max(np.abs(voltages)) ** 2:
        raise MeasureError("the core's two drives do not differ in mode")
    return currents @ np.linalg.inv(voltages)


def output_imbalance(matrix, gate_p, gate_n):
    """Imbalance (dB, deg) of the output currents that the core's matrix makes of these gates."""
    differential, common = matrix @ np.array(split_modes(gate_p, gate_n), dtype=complex)
    return imbalance(common + differential, common - differential)


def composed_imbalance(amplitude, phase, tank, common):
    """Imbalance (dB, deg) of the output voltages when the core's currents have this
    imbalance, the differential current sees the tank and the extra current in
    each output the common-mode load."""
    ratio = 10 ** (amplitude / 20) * np.exp(1j * np.radians(phase))
    share = (ratio - 1) / (ratio + 1)
    half_tank = tank / 2
    load = 2 * share * common
    return imbalance(half_tank + load, load - half_tank)


def cubic_term(slope, gate_per_emf):
    """Gate-referred c3 (1/V^2) from the compression slope k of gain = g0 (1 + k emf^2)."""
    if gate_per_emf <= 0:
        raise MeasureError("the gate voltage per EMF must be positive")
    return 4.0 / 3.0 * slope / gate_per_emf ** 2


def read_noise(path):
    """Frequencies and each noise source's output density (V/rtHz) from the ASCII raw
    file of a noise run with contributions, checked against the run's total."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for line in lines:
        name, colon, value = line.partition(":")
        if colon and name in ("No. Variables", "No. Points"):
            header[name] = int(value)
    if "Variables:" not in lines or "Values:" not in lines or len(header) != 2:
        raise MeasureError(f"{path}: not an ASCII raw file")
    count, points = header["No. Variables"], header["No. Points"]
    first = lines.index("Variables:") + 1
    names = [line.split("\t")[2] for line in lines[first:first + count]]

    # each point is its index and one value per variable
    words = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} numbers for {points} points of {count} variables")
    try:
        values = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    columns = dict(zip(names, values.T))
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise MeasureError(f"{path}: no {name}")

    # A source's parts follow its total under the total's name and a suffix.
    sources = {name[len("onoise_"):] for name in names
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for source in sources:
        cuts = [index for index, letter in enumerate(source) if letter == "_"]
        if not any(source[:cut] in sources for cut in cuts):
            totals[source] = columns[f"onoise_{source}"]
    total = columns["onoise_spectrum"]
    summed = np.sqrt(sum(density ** 2 for density in totals.values()))
    if not np.allclose(summed, total, rtol=1e-6, atol=0):
        raise MeasureError(f"{path}: the sources add up to {summed[0]:.6g}, not {total[0]:.6g} V/rtHz")
    return columns["frequency"], totals


def block_of(source):
    """The top-level instance that holds a noise source, such as xcore for n.xcore.x1.n1."""
    parts = source.split(".")
    return parts[1] if len(parts) > 1 else parts[0]


def block_noise(sources, counted, skipped=()):
    """Output noise power density (V^2/Hz) of the counted blocks; a source in a block
    that is neither counted nor skipped fails."""
    power = 0.0
    for source, density in sources.items():
        block = block_of(source)
        if block in counted:
            power = power + density ** 2
        elif block not in skipped:
            raise MeasureError(f"noise source {source} lies in no known block")
    return power


def noise_figure_of(en, in_core, in_load, transfer):
    """NF (dB) at 290 K of an EMF noise en and two output current noises, through a
    transfer from the EMF to the differential output current."""
    excess = en ** 2 + (in_core ** 2 + in_load ** 2) / abs(transfer) ** 2
    return float(10 * np.log10(1 + excess / (4 * BOLTZMANN * REFERENCE_K * SOURCE_OHMS)))


def noise_figure(spectrum):
    """NF (dB) from the input-referred density of a noiseless 50 ohm source, at 290 K."""
    source = 4 * BOLTZMANN * REFERENCE_K * SOURCE_OHMS
    return 10 * np.log10(1 + np.abs(spectrum) ** 2 / source)


def voltage_gain_db(outp, outn):
    """Differential output over the incident voltage, half the 1 V EMF."""
    return db(np.abs(outp - outn) / 0.5)


def reflection_db(port):
    """S11 (dB) from the port voltage behind 50 ohm and a 1 V EMF."""
    return db(np.abs(2 * np.asarray(port) - 1))


# the bench

def noise_at(path, counted, skipped=()):
    """Output noise power density of the counted blocks at 2.45 GHz."""
    frequency, sources = read_noise(path)
    return float(block_noise(sources, counted, skipped)[at_frequency(frequency, frequency)])


def port_network(frequency, port):
    """Series R-L-C of the port behind 50 ohm, and its impedance at 2.45 GHz."""
    impedance = SOURCE_OHMS * port / (1 - port)
    rin, lin, cin = series_rlc(frequency, impedance)
    return {"rin": rin, "lin": lin, "cin": cin, "zin": complex(impedance[at_frequency(frequency, port)])}


def input_parameters(folder, mode):
    path = folder / f"input_{mode}.txt"
    frequency, (port, gate_p, gate_n, current_p, current_n) = read_ac(
        path, ["v(rfin)", "v(gp)", "v(gn)", "i(vop)", "i(von)"])
    index = at_frequency(frequency, port)
    gate = gate_p - gate_n

    # noise as differential output current, referred to the EMF of 1 V
    transfer = complex((current_p[index] - current_n[index]) / 2)
    noise = folder / f"input_noise_{mode}.raw"
    input_power = noise_at(noise, INPUT_BLOCKS, CORE_BLOCKS)
    core_power = noise_at(noise, CORE_BLOCKS, INPUT_BLOCKS)
    return port_network(frequency, port) | {
        "ain": float(abs(gate[index] / port[index])),
        "gate_per_emf": float(abs(gate[index])),
        "gate_p": complex(gate_p[index]), "gate_n": complex(gate_n[index]),
        "direct_imbalance": imbalance(current_p[index], current_n[index]),
        "transfer": transfer,
        "en": math.sqrt(input_power) / abs(transfer), "in_core": math.sqrt(core_power),
    }


def core_parameters(folder):
    drives = []
    for name in ("core", "core_common"):
        path = folder / f"{name}.txt"
        frequency, columns = read_ac(path, ["v(gp)", "v(gn)", "i(vop)", "i(von)"])
        index = at_frequency(frequency, columns[0])
        drives.append([complex(values[index]) for values in columns])
    matrix = transconductance_matrix(drives)
    amplitude, phase = imbalance(drives[0][2], drives[0][3])
    operating = read_setup(folder / "core_op.txt", ["idd", "vbias", "idd_off", "vclamp"])
    if not operating["vclamp"] > 0 or operating["idd_off"] < 0:
        raise MeasureError(f"with pd high the reference sits at {operating['vclamp']:.4g} V "
                           f"and the supply draws {operating['idd_off']:.4g} A")
    return {"gm": float(abs(matrix[0, 0])), "matrix": matrix, "core_imbalance_db": amplitude,
            "core_imbalance_deg": phase, "gm_common": float(abs(matrix[1, 1])),
            "idd": operating["idd"], "vbias": operating["vbias"],
            "idd_off": operating["idd_off"], "vclamp": operating["vclamp"]}


def off_input(folder):
    """Series R-L-C of the input with pd high, and its impedance at 2.45 GHz."""
    frequency, (port,) = read_ac(folder / "input_off.txt", ["v(rfin)"])
    return port_network(frequency, port)


def load_impedances(folder, mode):
    """Tank and common-mode load of one mode, or of the off state."""
    path = folder / f"load_{mode}.txt"
    frequency, (outp, outn) = read_ac(path, ["v(outp)", "v(outn)"])
    index = at_frequency(frequency, outp)
    rt, lt, ct = parallel_rlc(frequency, outp - outn)
    impedance = (outp - outn)[index]

    # Half of the 1 A common-mode current enters each output, so the
    # outputs' mean voltage is the common-mode impedance.
    path = folder / f"load_common_{mode}.txt"
    common_frequency, (common_p, common_n) = read_ac(path, ["v(outp)", "v(outn)"])
    if not np.allclose(common_frequency, frequency):
        raise MeasureError("the load's two drives were swept at other frequencies")
    common = (common_p + common_n) / 2
    rcm, lcm, ccm = shunted_rl(frequency, common)
    return {"rt": rt, "lt": lt, "ct": ct, "zt": complex(impedance), "rcm": rcm, "lcm": lcm,
            "ccm": ccm, "zcm": complex(common[index])}


def load_parameters(folder, mode):
    load = load_impedances(folder, mode)
    power = noise_at(folder / f"load_noise_{mode}.raw", LOAD_BLOCKS, INPUT_BLOCKS + CORE_BLOCKS)
    load["in_load"] = math.sqrt(power) / abs(load["zt"])
    return load


def sweep_fit(folder, mode):
    """Compression slope k of the transistors' single-tone sweep in one mode, and the
    fifth order's share of the third at the top level."""
    path = folder / f"sweep_{mode}.txt"
    setup = read_setup(folder / f"sweep_{mode}_setup.txt", ["tone_hz", "lead_s", "hold_s", "stop_s"])
    table = read_table(path)
    time = column(table, "time", path)
    source = column(table, "v(src)", path)
    differential = column(table, "v(outp)", path) - column(table, "v(outn)", path)
    frequency, lead, hold = setup["tone_hz"], setup["lead_s"], setup["hold_s"]
    levels = len(SWEEP_DBM[mode])
    if abs(lead + levels * hold - setup["stop_s"]) > 1e-12 or time[-1] < setup["stop_s"] - 1e-12:
        raise MeasureError(f"{path}: the sweep does not hold {levels} whole levels")
    if hold * frequency < 2 * GAIN_PERIODS - 1e-6:
        raise MeasureError(f"{path}: a level is held for less than two gain windows")

    # settled gain of each step
    emfs, gains = [], []
    for level in range(levels):
        stop = min(lead + (level + 1) * hold, time[-1])
        pair = []
        for end in (stop - GAIN_PERIODS / frequency, stop):
            output = fundamental_before(time, differential, frequency, end, GAIN_PERIODS)
            emf = fundamental_before(time, source, frequency, end, GAIN_PERIODS)
            pair.append((abs(emf), abs(output / emf)))
        drift = abs(float(db(pair[1][1] / pair[0][1])))
        if drift > SWEEP_SETTLED_DB:
            raise MeasureError(f"{path}: level {level} not settled ({drift:.4f} dB between windows)")
        emfs.append(pair[1][0])
        gains.append(pair[1][1])
    emfs, gains = np.array(emfs), np.array(gains)
    _, slope = linearity.compression_cubic(emfs, gains)
    _, third, fifth, _ = linearity.compression_fifth(emfs, gains)
    return slope, float(fifth * emfs.max() ** 2 / third)


def check_cubic(share, mode):
    """Refuse a cubic fitted where the fifth order outweighs the third at the top level."""
    if not abs(share) < 1:
        raise MeasureError(f"the fifth order is {share:.2f} of the third at the top level in {mode}")


def cubic_intercept_dbm(c3, gate_per_emf):
    """Input intercept (dBm available per tone) of a gate-referred cubic term c3."""
    if not (math.isfinite(c3) and c3 != 0):
        raise MeasureError(f"the cubic term {c3!r} places no intercept")
    if gate_per_emf <= 0:
        raise MeasureError("the gate voltage per EMF must be positive")
    return linearity.available_dbm(math.sqrt(4 / 3 / abs(c3)) / gate_per_emf, "the intercept")


def twotone_levels(intercept_dbm):
    """Whole-dBm levels per tone, spread under the intercept."""
    top = round(intercept_dbm)
    return tuple(top - under for under in TWOTONE_UNDER_DB)


def corner_supply(header):
    """The corner's vdd from the header's .param line."""
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{header}: no .param vdd")
    return float(match.group(1))


def write_parameters(path, parameters, vdd):
    names = sorted(parameters)
    lines = ["* Lunba model parameters of this corner, written by lunba.modelbench",
             f".param vdd={vdd:.6g}", ".model lunba_model lunba_lna"]
    lines += [f"+ {name}={parameters[name]:.9g}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


def bench(folder, header, netlist):
    folder = Path(folder)
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing (make model)")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise BenchError(f"{OSDI} is older than {SOURCE} (make model)")
    benches = ROOT / "benches"

    # block simulations
    run_deck("input", benches / "model_input.sp", folder,
             ["input_hg.txt", "input_lg.txt", "input_noise_hg.raw", "input_noise_lg.raw",
              "input_off.txt"],
             header, netlist)
    run_deck("core", benches / "model_core.sp", folder,
             ["core.txt", "core_common.txt", "core_op.txt"], header, netlist)
    run_deck("load", benches / "model_load.sp", folder,
             ["load_hg.txt", "load_lg.txt", "load_common_hg.txt", "load_common_lg.txt",
              "load_noise_hg.raw", "load_noise_lg.raw", "load_off.txt", "load_common_off.txt"],
             header, netlist)
    run_deck("chain", benches / "model_chain.sp", folder,
             ["chain_hg.txt", "chain_lg.txt", "chain_noise.txt", "chain_off.txt"], header, netlist)
    for mode in MODES:
        levels = [f".param gain_lo_level={1 if mode == 'lg' else 0}"]
        levels += [f".param emf{k + 1}={emf_of(dbm):.9g}" for k, dbm in enumerate(SWEEP_DBM[mode])]
        levels.append(f".param hold_periods={SWEEP_HOLD_PERIODS[mode]}")
        (folder / "sweep_levels.spice").write_text("\n".join(levels) + "\n")
        run_deck(f"sweep_{mode}", benches / "model_sweep.sp", folder,
                 ["sweep.txt", "sweep_setup.txt"], header, netlist)
        (folder / "sweep.txt").rename(folder / f"sweep_{mode}.txt")
        (folder / "sweep_setup.txt").rename(folder / f"sweep_{mode}_setup.txt")

    # compose the model's parameters
    core = core_parameters(folder)
    parameters = {"gm": core["gm"], "idd": core["idd"], "vbias": core["vbias"],
                  "fref": FREQUENCY}
    figures = {"gm_ms": 1e3 * core["gm"], "gm_common_ms": 1e3 * core["gm_common"],
               "core_imbalance_db": core["core_imbalance_db"],
               "core_imbalance_deg": core["core_imbalance_deg"], "idd_ma": 1e3 * core["idd"]}

    # the off state
    off = off_input(folder)
    off_load = load_impedances(folder, "off")
    parameters.update({
        "rin_off": off["rin"], "lin_off": off["lin"], "cin_off": off["cin"],
        "rt_off": off_load["rt"], "lt_off": off_load["lt"], "ct_off": off_load["ct"],
        "rcm_off": off_load["rcm"], "lcm_off": off_load["lcm"], "ccm_off": off_load["ccm"],
        "idd_off": core["idd_off"], "vclamp": core["vclamp"],
    })
    figures.update({"rin_off_ohm": off["rin"], "lin_off_nh": 1e9 * off["lin"],
                    "cin_off_pf": 1e12 * off["cin"], "rt_off_ohm": off_load["rt"],
                    "idd_off_na": 1e9 * core["idd_off"], "vclamp_mv": 1e3 * core["vclamp"]})
    inputs = {}
    for mode in MODES:
        block = input_parameters(folder, mode)
        load = load_parameters(folder, mode)
        slope, fifth_share = sweep_fit(folder, mode)
        amplitude, phase = output_imbalance(core["matrix"], block["gate_p"], block["gate_n"])
        inputs[mode] = block
        parameters.update({
            f"rin_{mode}": block["rin"], f"lin_{mode}": block["lin"], f"cin_{mode}": block["cin"],
            f"ain_{mode}": block["ain"],
            f"c3_{mode}": cubic_term(slope, block["gate_per_emf"]),
            f"imb_db_{mode}": amplitude, f"imb_deg_{mode}": phase,
            f"rt_{mode}": load["rt"], f"lt_{mode}": load["lt"], f"ct_{mode}": load["ct"],
            f"rcm_{mode}": load["rcm"], f"lcm_{mode}": load["lcm"], f"ccm_{mode}": load["ccm"],
            f"en_{mode}": block["en"], f"in_core_{mode}": block["in_core"],
            f"in_load_{mode}": load["in_load"],
        })
        zin = block["zin"]
        composed = (abs(2 * zin / (zin + SOURCE_OHMS)) * block["ain"] * core["gm"]
                    * abs(load["zt"]))
        figures[f"gain_composed_{mode}_db"] = float(db(composed))
        figures[f"imb_composed_{mode}_db"], figures[f"imb_composed_{mode}_deg"] = composed_imbalance(
            amplitude, phase, load["zt"], load["zcm"])
        figures[f"c3_{mode}_per_v2"] = parameters[f"c3_{mode}"]
        figures[f"fifth_share_{mode}"] = fifth_share
        figures[f"ain_{mode}"] = block["ain"]
        figures[f"rt_{mode}_ohm"] = load["rt"]
        figures[f"rcm_{mode}_ohm"] = load["rcm"]
        figures[f"lcm_{mode}_ph"] = 1e12 * load["lcm"]
        figures[f"ccm_{mode}_ff"] = 1e15 * load["ccm"]
        figures[f"rin_{mode}_ohm"] = block["rin"]
        figures[f"imb_{mode}_db"] = amplitude
        figures[f"imb_{mode}_deg"] = phase
        figures[f"imb_direct_{mode}_db"], figures[f"imb_direct_{mode}_deg"] = block["direct_imbalance"]
        figures[f"en_{mode}_nv"] = 1e9 * block["en"]
        figures[f"in_core_{mode}_pa"] = 1e12 * block["in_core"]
        figures[f"in_load_{mode}_pa"] = 1e12 * load["in_load"]
        figures[f"nf_composed_{mode}_db"] = noise_figure_of(
            block["en"], block["in_core"], load["in_load"], block["transfer"])
    write_parameters(folder / "model_parameters.spice", parameters, corner_supply(header))

    # small signal of the model
    run_deck("model_small", benches / "model_small.sp", folder,
             ["model_hg.txt", "model_lg.txt", "model_noise_hg.txt", "model_noise_lg.txt",
              "model_off.txt"])
    model_noise = {}
    for mode in MODES:
        chain_frequency, (outp, outn, chip_vss) = read_ac(
            folder / f"chain_{mode}.txt", ["v(outp)", "v(outn)", "v(xfix.vss)"])
        model_frequency, (_, model_p, model_n) = read_ac(
            folder / f"model_{mode}.txt", ["v(rfin)", "v(outp)", "v(outn)"])
        if not np.allclose(chain_frequency, model_frequency):
            raise MeasureError("the model and the transistors were swept at other frequencies")
        index = at_frequency(chain_frequency, outp)
        chain_gain = float(voltage_gain_db(outp[index], outn[index]))
        model_gain = float(voltage_gain_db(model_p[index], model_n[index]))
        suffix = "" if mode == "hg" else "_lg"
        figures[f"gain_chain{suffix}_db"] = chain_gain
        figures[f"gain_model{suffix}_db"] = model_gain
        figures[f"gain_error{suffix}_db"] = abs(model_gain - chain_gain)
        figures[f"imb_chain_{mode}_db"], figures[f"imb_chain_{mode}_deg"] = imbalance(
            outp[index] - chip_vss[index], outn[index] - chip_vss[index])
        figures[f"imb_model_{mode}_db"], figures[f"imb_model_{mode}_deg"] = imbalance(
            model_p[index], model_n[index])
        if abs(model_gain - figures[f"gain_composed_{mode}_db"]) > COMPOSED_TOLERANCE_DB:
            raise BenchError(f"the model's {mode} gain {model_gain:.3f} dB differs from its "
                             f"composed parameters {figures[f'gain_composed_{mode}_db']:.3f} dB")
        if (abs(figures[f"imb_model_{mode}_db"] - figures[f"imb_composed_{mode}_db"]) > COMPOSED_TOLERANCE_DB
                or abs(figures[f"imb_model_{mode}_deg"] - figures[f"imb_composed_{mode}_deg"])
                > COMPOSED_TOLERANCE_DEG):
            raise BenchError(f"the model's {mode} imbalance {figures[f'imb_model_{mode}_db']:.3f} dB, "
                             f"{figures[f'imb_model_{mode}_deg']:.2f} deg differs from its composed "
                             f"parameters {figures[f'imb_composed_{mode}_db']:.3f} dB, "
                             f"{figures[f'imb_composed_{mode}_deg']:.2f} deg")

        # the model's noise against its blocks
        path = folder / f"model_noise_{mode}.txt"
        table = read_table(path)
        nf_model = noise_figure(column(table, "inoise_spectrum", path))
        if len(nf_model) != len(chain_frequency):
            raise MeasureError("the model's noise sweep differs from its gain sweep")
        model_noise[mode] = nf_model
        figures[f"nf_model{suffix}_db"] = float(nf_model[index])
        if abs(nf_model[index] - figures[f"nf_composed_{mode}_db"]) > COMPOSED_TOLERANCE_DB:
            raise BenchError(f"the model's {mode} noise figure {nf_model[index]:.3f} dB differs from "
                             f"its blocks' {figures[f'nf_composed_{mode}_db']:.3f} dB")

    # gain and match with pd high, the model's against the transistors'
    chain_frequency, (chain_port, outp, outn) = read_ac(
        folder / "chain_off.txt", ["v(rfin)", "v(outp)", "v(outn)"])
    model_frequency, (model_port, model_p, model_n) = read_ac(
        folder / "model_off.txt", ["v(rfin)", "v(outp)", "v(outn)"])
    if not np.allclose(chain_frequency, model_frequency):
        raise MeasureError("the model and the transistors were swept at other frequencies with pd high")
    index = at_frequency(chain_frequency, chain_port)
    figures["model_gain_off_db"] = float(voltage_gain_db(model_p[index], model_n[index]))
    figures["chain_gain_off_db"] = float(voltage_gain_db(outp[index], outn[index]))
    figures["model_s11_off_db"] = float(reflection_db(model_port[index]))
    figures["chain_s11_off_db"] = float(reflection_db(chain_port[index]))
    s11_off_composed = float(reflection_db(off["zin"] / (off["zin"] + SOURCE_OHMS)))
    if abs(figures["model_s11_off_db"] - s11_off_composed) > COMPOSED_TOLERANCE_DB:
        raise BenchError(f"the model's S11 with pd high {figures['model_s11_off_db']:.3f} dB differs "
                         f"from its off network's {s11_off_composed:.3f} dB")

    # the chain's noise figure beside the model's, read by no row
    path = folder / "chain_noise.txt"
    table = read_table(path)
    nf_chain = noise_figure(column(table, "inoise_spectrum", path))
    if len(nf_chain) != len(model_noise["hg"]):
        raise MeasureError("the model's noise sweep differs from the transistors'")
    index = at_frequency(np.real(column(table, "frequency", path)), nf_chain)
    figures["nf_chain_db"] = float(nf_chain[index])
    figures["nf_difference_db"] = float(model_noise["hg"][index] - nf_chain[index])
    figures["nf_difference_band_db"] = float(np.max(np.abs(model_noise["hg"] - nf_chain)))

    # Two tones on the model at each level. A mode whose cubic does not hold
    # prints no intercept, so its row fails as not measured, while the gain
    # agreement above is still judged. The note avoids the word error, which
    # would void every figure of the run.
    for mode in MODES:
        suffix = "" if mode == "hg" else "_lg"
        try:
            check_cubic(figures[f"fifth_share_{mode}"], mode)
        except MeasureError as error:
            print(f"modelbench: no intercept in {mode}, because {error}", file=sys.stderr)
            continue
        cubic = cubic_intercept_dbm(parameters[f"c3_{mode}"], inputs[mode]["gate_per_emf"])
        figures[f"iip3_cubic{suffix}_dbm"] = cubic
        levels = twotone_levels(cubic)
        for level, dbm in enumerate(levels):
            (folder / "twotone_level.spice").write_text(
                f".param gain_lo_level={1 if mode == 'lg' else 0}\n.param emf={emf_of(dbm):.9g}\n")
            run_deck(f"twotone_{mode}_{level}", benches / "model_twotone.sp", folder,
                     ["twotone.txt", "twotone_setup.txt"])
            (folder / "twotone.txt").rename(folder / f"twotone_{mode}_{level}.txt")
        setup = (folder / "twotone_setup.txt").read_text() + f"levels = {len(levels)}\n"
        (folder / f"twotone_{mode}_setup.txt").write_text(setup)
        result = linearity.twotone_figures(folder, mode)
        figures[f"iip3{suffix}_dbm"] = result["iip3_dbm"]
        figures[f"slope_im3{suffix}"] = result["slope_im3"]
    return figures


def run_batch(runs, jobs, stem, output):
    """Run the deck stem.sp in each folder, jobs at a time with ngspice on one thread each,
    and refuse a run that failed, printed an error or wrote no output."""
    for first in range(0, len(runs), jobs):
        group = runs[first:first + jobs]
        processes = []
        for run in group:
            (Path(run) / output).unlink(missing_ok=True)
            print(f"running {Path(run).name}", file=sys.stderr)
            processes.append(subprocess.Popen(["ngspice", "-b", f"{stem}.sp", "-o", f"{stem}.log"], cwd=run,
                                              stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT))
        for run, process in zip(group, processes):
            code = process.wait()
            log = Path(run) / f"{stem}.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            errors = [line for line in text.splitlines()
                      if re.search(r"\berror\b|timestep too small|aborted", line, re.IGNORECASE)]
            if code != 0 or errors or not (Path(run) / output).is_file():
                raise BenchError(f"{Path(run).name}: ngspice failed, see {log}: " + "; ".join(errors[:3]))


def transistors(folder, header, netlist, jobs):
    """Two tones on the transistor front end at each level, a few runs at a time."""
    folder = Path(folder)
    deck = ROOT / "benches" / "iip3_transistors.sp"
    runs = []
    for level, dbm in enumerate(TRANSISTOR_DBM):
        run = folder / f"level_{level}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "twotone_level.spice").write_text(
            f".param gain_lo_level=0\n.param emf={emf_of(dbm):.9g}\n")
        runs.append(run)

    for run in runs:
        (run / "twotone.sp").write_text(prepare(deck, header, netlist))
    run_batch(runs, jobs, "twotone", "twotone.txt")

    # gather the levels as one sweep
    for level, run in enumerate(runs):
        (run / "twotone.txt").replace(folder / f"twotone_hg_{level}.txt")
    setup = (runs[0] / "twotone_setup.txt").read_text() + f"levels = {len(runs)}\n"
    (folder / "twotone_hg_setup.txt").write_text(setup)
    result = linearity.twotone_figures(folder, "hg")
    return {"iip3_transistors_dbm": result["iip3_dbm"],
            "iip3_transistors_lower_dbm": result["iip3_lower_dbm"],
            "iip3_transistors_upper_dbm": result["iip3_upper_dbm"],
            "slope_fundamental": result["slope_fundamental"], "slope_im3": result["slope_im3"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunba.modelbench")
    parser.add_argument("run", nargs="?", choices=("model", "transistors"), default="model",
                        help="the model bench, or the long two-tone run on the transistors")
    parser.add_argument("--jobs", type=int, default=4, help="parallel runs of the long run")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)
    for name in ("folder", "header", "netlist"):
        if not getattr(arguments, name):
            parser.error(f"give --{name} or set its SIGNOFF_ variable")

    try:
        if arguments.run == "transistors":
            figures = transistors(arguments.folder, arguments.header, arguments.netlist,
                                  max(1, arguments.jobs))
        else:
            figures = bench(arguments.folder, arguments.header, arguments.netlist)
    except (BenchError, MeasureError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
