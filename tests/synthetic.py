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
