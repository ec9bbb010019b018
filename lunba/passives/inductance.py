# Greenhouse inductance sum

import numpy as np

from lunba.passives import geometry, process

# Geometric mean distance of a rectangle from itself is 0.2235 (w + t)
SELF_GMD = 0.2235


def _g(u, d):
    return u * np.arcsinh(u / d) - np.sqrt(u * u + d * d)


def filament_mutual(a1, a2, b1, b2, d):
    """Mutual inductance (H) of two parallel filaments on [a1, a2] and [b1, b2] (m) at distance d (m)."""
    return 1e-7 * (_g(a2 - b1, d) - _g(a1 - b1, d) - _g(a2 - b2, d) + _g(a1 - b2, d))


def grover_parallel(length, distance):
    """Grover's closed form for two equal, aligned parallel filaments (H, lengths in m)."""
    ratio = length / distance
    return 2e-7 * length * (np.log(ratio + np.sqrt(1 + ratio * ratio))
                            - np.sqrt(1 + 1 / (ratio * ratio)) + 1 / ratio)


def bar_self(length, width, thickness):
    """Greenhouse's self inductance of a straight bar (H, dimensions in m)."""
    return 2e-7 * length * (np.log(2 * length / (width + thickness)) + 0.50049
                            + (width + thickness) / (3 * length))


def gmd(distance, width):
    # Replace the centre distance of two side-by-side bars by their GMD
    r = (width / distance) ** 2
    return distance * np.exp(-(r / 12 + r**2 / 60 + r**3 / 168 + r**4 / 360))


def piece_matrix(pieces, thickness_um, heights_um=None):
    """Partial inductance matrix (H) of axis-aligned pieces (um).

    heights_um gives each piece's height (um). Pieces on different heights are
    coupled over their centre distance, never merged as one bar.
    """
    x1, y1, x2, y2, width = (pieces[:, k] * 1e-6 for k in range(5))
    thickness = thickness_um * 1e-6
    height = np.zeros(len(pieces)) if heights_um is None else np.asarray(heights_um) * 1e-6
    horizontal = np.abs(y2 - y1) < np.abs(x2 - x1)
    along_start = np.where(horizontal, x1, y1)
    along_end = np.where(horizontal, x2, y2)
    lateral = np.where(horizontal, y1, x1)
    sign = np.sign(along_end - along_start)
    low = np.minimum(along_start, along_end)
    high = np.maximum(along_start, along_end)

    same = horizontal[:, None] == horizontal[None, :]
    distance = np.abs(lateral[:, None] - lateral[None, :])
    rise = np.abs(height[:, None] - height[None, :])
    level = rise < 1e-9
    mean_width = 0.5 * (width[:, None] + width[None, :])

    # Collinear pieces of one trace take the self GMD of the bar
    overlapping = distance < mean_width
    own = SELF_GMD * (mean_width + thickness)
    side = gmd(np.maximum(distance, 1e-12), mean_width)
    effective = np.where(level, np.where(overlapping, own, side),
                         np.maximum(np.hypot(distance, rise), own))

    mutual = filament_mutual(low[:, None], high[:, None], low[None, :], high[None, :], effective)
    matrix = np.where(same, sign[:, None] * sign[None, :] * mutual, 0.0)

    # Take the diagonal from the bar formula
    length = high - low
    np.fill_diagonal(matrix, bar_self(length, width, thickness))
    return matrix


def conductor_matrix(layout):
    """Loop inductance matrix (H) of every conductor of a layout."""
    pieces, owner = geometry.pieces_array(layout)
    heights = [process.metal(piece.layer).height_um
               for conductor in layout.conductors for piece in conductor.pieces]
    partial = piece_matrix(pieces, layout.metal.thickness_um, heights)
    incidence = np.zeros((len(layout.conductors), len(pieces)))
    incidence[owner, np.arange(len(pieces))] = 1.0
    return incidence @ partial @ incidence.T


def group_matrix(layout, groups):
    """Reduce the conductors of each group in parallel at equal voltage.

    groups lists (winding, half) keys; the result is the inductance matrix
    (H) seen between the groups' own terminals.
    """
    conductors = conductor_matrix(layout)
    inverse = np.linalg.inv(conductors)
    membership = np.zeros((len(groups), len(layout.conductors)))
    for g, (winding, half) in enumerate(groups):
        for c, conductor in enumerate(layout.conductors):
            if conductor.winding == winding and conductor.half == half:
                membership[g, c] = 1.0
    if np.any(membership.sum(axis=1) == 0):
        raise ValueError(f"a group of {groups} has no conductor")
    return np.linalg.inv(membership @ inverse @ membership.T)
