# Mixed-mode S-parameters

import math
import re
from pathlib import Path

import numpy as np
import skrf

_EXTENSION = re.compile(r"\.s(\d+)p$", re.IGNORECASE)
_WRDATA_NAME = re.compile(r"^s_(\d+)_(\d+)$", re.IGNORECASE)


def _port_count(path):
    match = _EXTENSION.search(path.name)
    if not match:
        raise ValueError(f"{path}: not a Touchstone name (expected .sNp)")
    count = int(match.group(1))
    if count < 1:
        raise ValueError(f"{path}: port count must be at least 1")
    return count


def _check_touchstone(path, nports):
    # Read the option line and the data values by hand, because scikit-rf
    # accepts some truncated or garbled files without complaint.
    text = path.read_text(encoding="latin-1")
    values = []
    options = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("["):
            raise ValueError(f"{path}:{number}: Touchstone 2 keywords are not supported")
        if line.startswith("#"):
            if options is not None:
                raise ValueError(f"{path}:{number}: second option line")
            options = line[1:].split()
            continue
        for token in line.split():
            try:
                value = float(token)
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {token!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: value is not finite: {token!r}")
            values.append(value)

    if options is None:
        raise ValueError(f"{path}: no option line (# HZ S RI R 50)")
    words = [word.upper() for word in options]
    if "S" not in words:
        raise ValueError(f"{path}: only S-parameter files are supported, option line {options}")

    per_point = 1 + 2 * nports * nports
    if not values:
        raise ValueError(f"{path}: no data")
    if len(values) % per_point:
        raise ValueError(
            f"{path}: {len(values)} values is not a whole number of points of "
            f"{per_point} values ({nports} ports), file truncated or garbled"
        )
    frequency = np.array(values[::per_point])
    if np.any(frequency < 0):
        raise ValueError(f"{path}: negative frequency")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies do not rise monotonically")
    return len(frequency)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    nports = _port_count(path)
    points = _check_touchstone(path, nports)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: scikit-rf cannot read it: {error}") from error
    if network.nports != nports or len(network.f) != points:
        raise ValueError(
            f"{path}: read {network.nports} ports and {len(network.f)} points, "
            f"expected {nports} and {points}"
        )
    if not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path}: S-parameters are not finite")
    return network


def _s_array(network, nports):
    if isinstance(network, skrf.Network):
        s = network.s
    else:
        s = np.asarray(network, dtype=complex)
        if s.ndim == 2:
            s = s[np.newaxis]
    if s.ndim != 3 or s.shape[1] != s.shape[2]:
        raise ValueError(f"expected an array of square S matrices, got shape {s.shape}")
    if nports is not None and s.shape[1] != nports:
        raise ValueError(f"expected a {nports}-port, got a {s.shape[1]}-port")
    return s


def _single_ports(nports, pairs):
    if any(len(pair) != 2 for pair in pairs):
        raise ValueError(f"every pair in {pairs} must be a (plus, minus) port pair")
    used = [port for pair in pairs for port in pair]
    if len(set(used)) != len(used):
        raise ValueError(f"a port appears twice in {pairs}")
    if any(port < 1 or port > nports for port in used):
        raise ValueError(f"pairs {pairs} name a port outside 1..{nports}")
    return [port for port in range(1, nports + 1) if port not in used]


def mixed_mode(network, pairs=None):
    """Return mixed-mode S-parameters of a three-port or four-port.

    pairs holds 1-based (plus, minus) port numbers. The default is ((2, 3),)
    for a three-port and ((1, 2), (3, 4)) for a four-port. Differential
    modes are referred to twice and common modes to half the single-ended
    reference impedance.
    """
    s = _s_array(network, None)
    points, nports = s.shape[0], s.shape[1]
    if pairs is None:
        if nports == 3:
            pairs = ((2, 3),)
        elif nports == 4:
            pairs = ((1, 2), (3, 4))
        else:
            raise ValueError(f"no default pairs for a {nports}-port")
    pairs = tuple(tuple(pair) for pair in pairs)
    singles = _single_ports(nports, pairs)
    npairs = len(pairs)

    # Place each pair side by side ahead of the single-ended ports
    # scikit-rf pairs ports 2k and 2k+1 and returns every differential mode, then
    # every common mode, then the single-ended ports. Every port is referred to the
    # same real impedance, so its value and the S definition do not change the result.
    order = [port - 1 for pair in pairs for port in pair] + [port - 1 for port in singles]
    ports = skrf.Network(frequency=skrf.Frequency.from_f(np.arange(1.0, points + 1), unit="hz"),
                         s=s[:, order][:, :, order], z0=50.0)
    ports.se2gmm(p=npairs)

    # Reorder the modes as single-ended, differential, common
    back = list(range(2 * npairs, nports)) + list(range(2 * npairs))
    smm = ports.s[:, back][:, :, back]
    labels = ([f"s{port}" for port in singles] + [f"d{plus}{minus}" for plus, minus in pairs]
              + [f"c{plus}{minus}" for plus, minus in pairs])

    result = {"smm": smm, "modes": labels}
    d = slice(len(singles), len(singles) + npairs)
    c = slice(len(singles) + npairs, len(singles) + 2 * npairs)
    result["sdd"] = smm[:, d, d]
    result["scc"] = smm[:, c, c]
    result["sdc"] = smm[:, d, c]
    result["scd"] = smm[:, c, d]

    # Name the scalar terms of a balun
    if nports == 3 and len(singles) == 1 and npairs == 1:
        result.update(
            ss11=smm[:, 0, 0],
            ssd12=smm[:, 0, 1],
            ssc12=smm[:, 0, 2],
            sds21=smm[:, 1, 0],
            sdd22=smm[:, 1, 1],
            sdc22=smm[:, 1, 2],
            scs21=smm[:, 2, 0],
            scd22=smm[:, 2, 1],
            scc22=smm[:, 2, 2],
        )
        result["balun"] = smm[:, 0:2, 0:2]
    return result


def imbalance(network):
    """Return amplitude (dB) and phase (deg) imbalance of port 2 against port 3."""
    s = _s_array(network, 3)
    s21 = s[:, 1, 0]
    s31 = s[:, 2, 0]
    if np.any(s31 == 0) or np.any(s21 == 0):
        raise ValueError("S21 or S31 is zero, imbalance is undefined")
    ratio = s21 / s31
    amplitude_db = 20 * np.log10(np.abs(ratio))

    # Wrap into (-180, 180]
    phase = np.degrees(np.angle(ratio)) - 180.0
    phase_deg = 0.0 - ((-phase + 180.0) % 360.0 - 180.0)
    return amplitude_db, phase_deg


def rollett(s):
    """Return Rollett K and the mu factor for 2x2 S matrices."""
    s = _s_array(s, 2)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    product = np.abs(s12 * s21)
    if np.any(product == 0):
        raise ValueError("S12*S21 is zero, K is undefined (unilateral)")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * product)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + product)
    return k, mu


def common_mode_stability(network4):
    """Return K and mu of the common-mode pair of a four-port (in+, in-, out+, out-)."""
    s = _s_array(network4, 4)
    scc = mixed_mode(s, ((1, 2), (3, 4)))["scc"]
    return rollett(scc)


def il_min_db(network, tolerance=1e-6):
    """Return the minimum insertion loss (dB) from port 1 to the pair (2, 3)."""
    s = _s_array(network, 3)
    largest = float(np.max(np.linalg.svd(s, compute_uv=False)))
    if largest > 1 + tolerance:
        raise ValueError(f"largest singular value of S is {largest:.6g}, the network is not passive")
    two_port = mixed_mode(s, ((2, 3),))["balun"]
    k, _ = rollett(two_port)

    # Clamp K of a lossless network, which rounding can take just below 1
    k = np.maximum(k, 1.0)
    s12 = two_port[:, 0, 1]
    s21 = two_port[:, 1, 0]
    gain = np.abs(s21 / s12) * (k - np.sqrt(k * k - 1))
    return -10 * np.log10(gain)


def il_connected_db(network, tolerance=1e-6):
    """Return the loss (dB) from the pair (2, 3) into port 1 terminated in its reference impedance.

    The loss is the inverse of the operating power gain, the power into port
    1's load over the power that the pair takes in, with the common mode in
    its reference impedance. A lossless element across the pair, such as a
    tuning capacitor, takes no power and does not change it.
    """
    s = _s_array(network, 3)
    largest = float(np.max(np.linalg.svd(s, compute_uv=False)))
    if largest > 1 + tolerance:
        raise ValueError(f"largest singular value of S is {largest:.6g}, the network is not passive")
    two_port = mixed_mode(s, ((2, 3),))["balun"]
    s12 = two_port[:, 0, 1]
    s22 = two_port[:, 1, 1]
    gain = np.abs(s12) ** 2 / (1 - np.abs(s22) ** 2)
    return -10 * np.log10(gain)


def _sweep(frequency, s):
    """Frequencies and S matrices as arrays, one matrix a frequency."""
    frequency = np.asarray(frequency, dtype=float)
    s = _s_array(s, None)
    if len(frequency) != len(s) or len(frequency) == 0:
        raise ValueError(f"{len(frequency)} frequencies for {len(s)} S matrices")
    return frequency, s


def write_touchstone(path, frequency, s, z0=50.0):
    """Write S-parameters (Hz, complex) as a Touchstone 1 file in RI form."""
    path = Path(path)
    frequency, s = _sweep(frequency, s)
    nports = s.shape[1]
    if _port_count(path) != nports:
        raise ValueError(f"{path}: name does not match a {nports}-port")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies do not rise monotonically")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s))):
        raise ValueError("frequencies or S-parameters are not finite")

    network(frequency, s, z0).write_touchstone(str(path), form="ri")
    return path


def read_wrdata(path, names=None):
    """Read S_i_j vectors written by ngspice wrdata after an .sp analysis.

    The file needs the header of `set wr_vecnames`, or names must list the
    vectors in the order they were written. Both the shared scale column of
    `set wr_singlescale` and one scale column per vector are accepted.
    Returns frequency (Hz) and S matrices of shape (points, n, n).
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty")

    # Take vector names from the header or from the caller
    header = None
    try:
        float(rows[0][0])
    except ValueError:
        header = rows.pop(0)
    if not rows:
        raise ValueError(f"{path}: header but no data")
    if len({len(row) for row in rows}) != 1:
        raise ValueError(f"{path}: rows have unequal lengths")
    try:
        data = np.array([[float(token) for token in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed data line: {error}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: data not finite")

    columns = data.shape[1]
    if header is not None:
        if len(header) != columns:
            raise ValueError(f"{path}: header has {len(header)} names for {columns} columns")
        layout = []
        index = 0
        while index < columns:
            name = header[index]
            if name.lower() == "frequency":
                layout.append(("scale", index))
                index += 1
            elif index + 1 < columns and header[index + 1] == name:
                layout.append((name, index))
                index += 2
            else:
                raise ValueError(f"{path}: vector {name} is not complex")
    else:
        if not names:
            raise ValueError(f"{path}: no header (set wr_vecnames) and no names given")
        count = len(names)
        if columns == 1 + 2 * count:
            layout = [("scale", 0)] + [(name, 1 + 2 * i) for i, name in enumerate(names)]
        elif columns == 3 * count:
            layout = []
            for i, name in enumerate(names):
                layout += [("scale", 3 * i), (name, 3 * i + 1)]
        else:
            raise ValueError(f"{path}: {columns} columns do not fit {count} complex vectors")

    scales = [data[:, index] for name, index in layout if name == "scale"]
    if not scales:
        raise ValueError(f"{path}: no frequency column")
    frequency = scales[0]
    if any(not np.array_equal(scale, frequency) for scale in scales[1:]):
        raise ValueError(f"{path}: frequency columns disagree")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies do not rise monotonically")

    # Place each S_i_j in its matrix
    vectors = {}
    for name, index in layout:
        if name == "scale":
            continue
        match = _WRDATA_NAME.match(name)
        if not match:
            raise ValueError(f"{path}: {name} is not an S_i_j vector")
        key = (int(match.group(1)), int(match.group(2)))
        if key in vectors:
            raise ValueError(f"{path}: {name} appears twice")
        vectors[key] = data[:, index] + 1j * data[:, index + 1]
    nports = max(max(key) for key in vectors)
    missing = [f"S_{i}_{j}" for i in range(1, nports + 1) for j in range(1, nports + 1)
               if (i, j) not in vectors]
    if missing:
        raise ValueError(f"{path}: missing {' '.join(missing)}")
    s = np.zeros((len(frequency), nports, nports), dtype=complex)
    for (i, j), vector in vectors.items():
        s[:, i - 1, j - 1] = vector
    return frequency, s


def wrdata_to_touchstone(wrdata_path, touchstone_path, names=None, z0=50.0):
    """Convert an ngspice wrdata file of S_i_j vectors to a Touchstone file."""
    frequency, s = read_wrdata(wrdata_path, names)
    return write_touchstone(touchstone_path, frequency, s, z0)


def network(frequency, s, z0=50.0):
    """Wrap S matrices (Hz, complex) in a scikit-rf Network of reference impedance z0."""
    frequency, s = _sweep(frequency, s)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def one_port(frequency, impedance, z0=50.0):
    """Return a one-port load of an impedance in ohm (a number or one a frequency).

    An infinite impedance gives an open port. The load is referred to z0, which
    should be the reference impedance of the port that it terminates.
    """
    if not isinstance(frequency, skrf.Frequency):
        frequency = skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="hz")
    points = len(frequency)
    impedance = np.broadcast_to(np.asarray(impedance, dtype=complex), (points,))
    z0 = np.broadcast_to(np.asarray(z0, dtype=complex), (points,))
    open_port = np.isinf(impedance)
    if np.any(np.isnan(impedance)):
        raise ValueError("load impedance is not a number")

    # Reflect an open port exactly, where the ratio would be inf over inf
    finite = np.where(open_port, 0, impedance)
    gamma = np.where(open_port, 1.0, (finite - z0) / (finite + z0))
    return skrf.Network(frequency=frequency, s=gamma.reshape(points, 1, 1), z0=z0.reshape(points, 1))


def terminate(ports, loads):
    """Terminate ports of a Network in impedances and return the rest.

    loads maps 1-based port numbers to impedances in ohm: a number, an array
    with one value a frequency, or math.inf for an open port. The ports that
    stay keep their order and reference impedances.
    """
    count = ports.nports
    if any(port < 1 or port > count for port in loads):
        raise ValueError(f"loads {sorted(loads)} name a port outside 1..{count}")
    if len(loads) >= count:
        raise ValueError(f"terminating {len(loads)} of {count} ports leaves none")

    # Connect from the highest port down, so that the lower numbers still hold
    result = ports
    for port in sorted(loads, reverse=True):
        load = one_port(result.frequency, loads[port], result.z0[:, port - 1])
        result = skrf.network.connect(result, port - 1, load, 0)
    return result


def float_pair(ports, plus, minus):
    """Join two single-ended ports into one floating differential port.

    The common mode is left open, as for a port between the two nodes with
    no ground. The differential port takes the place of plus and is referred
    to twice the pair's mean impedance, and minus is removed.
    """
    count = ports.nports
    if plus == minus or not (1 <= plus <= count and 1 <= minus <= count):
        raise ValueError(f"pair ({plus}, {minus}) is not two ports of 1..{count}")

    # Move the pair to the front and split it into its two modes
    others = [port for port in range(count) if port not in (plus - 1, minus - 1)]
    mixed = ports.copy()
    mixed.renumber([plus - 1, minus - 1] + others, list(range(count)))
    mixed.se2gmm(p=1)

    # Open the common mode, then put the differential port back in place of plus
    joined = terminate(mixed, {2: math.inf})
    place = plus - 1 - (minus < plus)
    order = list(range(1, count - 1))
    order.insert(place, 0)
    joined.renumber(order, list(range(count - 1)))
    return joined


def write_wrdata(path, frequency, s):
    """Write S_i_j vectors in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    frequency, s = _sweep(frequency, s)
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s))):
        raise ValueError("frequencies or S-parameters are not finite")
    count = s.shape[1]
    names = ["frequency"]
    columns = [frequency]
    for row in range(count):
        for col in range(count):
            names += [f"S_{row + 1}_{col + 1}"] * 2
            columns += [s[:, row, col].real, s[:, row, col].imag]
    lines = [" ".join(f"{name:<20}" for name in names)]
    lines += [" ".join(f"{value: .13e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path
