# Winding geometry

from dataclasses import dataclass, field

import numpy as np

from lunba.passives import process

STYLES = ("interleaved", "frlan", "bifilar")


class GeometryError(ValueError):
    pass


@dataclass
class Piece:
    """One straight centre-line piece of a half-ring, in um."""

    start: tuple
    end: tuple
    width: float
    ring: int

    @property
    def length(self):
        return abs(self.end[0] - self.start[0]) + abs(self.end[1] - self.start[1])


@dataclass
class Conductor:
    """One segment path of one half-winding, traversed in the current direction."""

    winding: str
    half: int
    path: int
    pieces: list = field(default_factory=list)
    crossings_um: float = 0.0

    @property
    def length(self):
        return sum(piece.length for piece in self.pieces)


@dataclass
class Layout:
    style: str
    outer: float
    width: float
    spacing: float
    turns: dict
    segments: int
    metal: process.Metal
    crossing: process.Metal
    rings: list
    conductors: list

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def inner(self):
        return self.outer - 2 * len(self.rings) * self.pitch + 2 * self.spacing

    def ring_side(self, ring):
        return self.outer - self.width - 2 * ring * self.pitch

    def group(self, winding, half):
        return [c for c in self.conductors if c.winding == winding and c.half == half]


def _ring_order(style, turns, segments):
    # Return the (winding, turn, segment) of every ring, outermost first
    if len(turns) == 1:
        (winding, count), = turns.items()
        return [(winding, t, j) for t in range(count) for j in range(segments)]

    primary, secondary = turns["p"], turns["s"]
    if style == "bifilar" and primary != secondary:
        raise GeometryError(f"bifilar needs equal turns, got {primary}:{secondary}")
    first, second = ("s", "p") if secondary > primary else ("p", "s")
    order = []
    counts = {"p": 0, "s": 0}
    while counts[first] < turns[first] or counts[second] < turns[second]:
        for winding in (first, second):
            if counts[winding] < turns[winding]:
                order.append((winding, counts[winding]))
                counts[winding] += 1

    rings = []
    if style == "interleaved":
        # Pair each turn with the next one of the other winding and alternate their segments
        index = 0
        while index < len(order):
            pair = order[index:index + 2]
            if len(pair) == 2 and pair[0][0] != pair[1][0]:
                for j in range(segments):
                    rings += [(pair[0][0], pair[0][1], j), (pair[1][0], pair[1][1], j)]
                index += 2
            else:
                rings += [(pair[0][0], pair[0][1], j) for j in range(segments)]
                index += 1
    else:
        for winding, turn in order:
            rings += [(winding, turn, j) for j in range(segments)]
    return rings


def _half_ring(side, ring, width, right):
    # Walk counter-clockwise between the bottom and top midpoints
    a = side / 2
    if right:
        corners = [(0.0, -a), (a, -a), (a, a), (0.0, a)]
    else:
        corners = [(0.0, a), (-a, a), (-a, -a), (0.0, -a)]
    return [Piece(corners[k], corners[k + 1], width, ring) for k in range(3)]


def build(style, outer, width, spacing, turns, segments,
          metal="TopMetal2", crossing="TopMetal1"):
    """Return the Layout of a square winding set.

    turns is {"p": Np, "s": Ns} for a transformer or {"l": N} for a
    centre-tapped inductor. width is the width of one segment.
    """
    if style not in STYLES:
        raise GeometryError(f"unknown style {style!r}, expected one of {', '.join(STYLES)}")
    if not (width > 0 and spacing > 0 and outer > 0):
        raise GeometryError(f"outer {outer}, width {width} and spacing {spacing} must be positive")
    if int(segments) != segments or segments < 1:
        raise GeometryError(f"segments must be a whole number of at least 1, got {segments}")
    for winding, count in turns.items():
        if int(count) != count or count < 1:
            raise GeometryError(f"turns of {winding} must be a whole number of at least 1, got {count}")
    segments = int(segments)
    turns = {winding: int(count) for winding, count in turns.items()}

    rings = _ring_order(style, turns, segments)
    pitch = width + spacing
    inner = outer - 2 * len(rings) * pitch + 2 * spacing
    if inner < 2 * pitch:
        raise GeometryError(
            f"{len(rings)} rings of pitch {pitch:g} um do not fit an outer side of {outer:g} um "
            f"(inner opening {inner:g} um, at least {2 * pitch:g} um needed)"
        )

    layout = Layout(style, outer, width, spacing, turns, segments,
                    process.metal(metal), process.metal(crossing), rings, [])
    index = {key: ring for ring, key in enumerate(rings)}

    # Trace each segment path out along alternating halves and back
    for winding, count in turns.items():
        for j in range(segments):
            path = [index[(winding, t, j)] for t in range(count)]
            outward = [(ring, t % 2 == 0) for t, ring in enumerate(path)]
            inward = [(ring, not right) for ring, right in reversed(outward)]
            sequence = outward + inward
            for half, part in ((1, sequence[:count]), (2, sequence[count:])):
                conductor = Conductor(winding, half, j)
                for ring, right in part:
                    conductor.pieces += _half_ring(layout.ring_side(ring), ring, width, right)
                layout.conductors.append(conductor)

            # Book half of every ring change as a TopMetal1 underpass
            for k in range(len(sequence) - 1):
                jump = abs(sequence[k + 1][0] - sequence[k][0])
                if jump:
                    half = 1 if k + 1 < count else 2
                    target = next(c for c in layout.conductors
                                  if c.winding == winding and c.half == half and c.path == j)
                    target.crossings_um += 0.5 * (jump * pitch + width)
    return layout


def pieces_array(layout):
    """Return piece coordinates and the conductor index of every piece."""
    rows = []
    owner = []
    for number, conductor in enumerate(layout.conductors):
        for piece in conductor.pieces:
            rows.append([*piece.start, *piece.end, piece.width, piece.ring])
            owner.append(number)
    return np.array(rows, dtype=float), np.array(owner)
