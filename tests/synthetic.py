# Synthetic waveforms for the measurement tests

import numpy as np


def jittered_time(stop, step, seed):
    """Time points about `step` apart, moved at random as an ngspice run's are."""
    rng = np.random.default_rng(seed)
    time = np.arange(0, stop, step)
    time[1:-1] += rng.uniform(-0.3, 0.3, len(time) - 2) * step
    return np.append(time, stop)


def write_table(path, columns, digits=8):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .{digits}e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def nodal_admittance(frequency, nodes, seed):
    """Random admittance matrices (S) of an active RLC network between nodes and ground.

    Every node has a conductance and a capacitor to ground and every pair a
    resistor, a capacitor or an inductor, and a few transconductances make the
    network active and not reciprocal, so that Rollett's K is finite.
    """
    rng = np.random.default_rng(seed)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)[:, None, None]
    conductance = np.diag(rng.uniform(2e-3, 2e-2, nodes))
    capacitance = np.diag(rng.uniform(50e-15, 500e-15, nodes))
    inductance = np.zeros((nodes, nodes))
    for i in range(nodes):
        for j in range(i + 1, nodes):
            kind = rng.integers(3)
            stamp = np.zeros((nodes, nodes))
            stamp[i, i] = stamp[j, j] = 1
            stamp[i, j] = stamp[j, i] = -1
            if kind == 0:
                conductance = conductance + stamp / rng.uniform(20, 500)
            elif kind == 1:
                capacitance = capacitance + stamp * rng.uniform(10e-15, 200e-15)
            else:
                inductance = inductance + stamp / rng.uniform(0.5e-9, 5e-9)
    gain = np.zeros((nodes, nodes))
    for _ in range(nodes):
        out, control = rng.choice(nodes, 2, replace=False)
        gain[out, control] += rng.uniform(-5e-3, 5e-3)
    return conductance + gain + 1j * omega * capacitance + inductance / (1j * omega)


def ports_s(impedance, reference):
    """Power-wave S matrices of port impedance matrices, for real reference impedances."""
    reference = np.asarray(reference, dtype=float)
    root = np.diag(np.sqrt(reference))
    inverse_root = np.diag(1 / np.sqrt(reference))
    zr = np.diag(reference)
    return inverse_root @ (impedance - zr) @ np.linalg.inv(impedance + zr) @ root
