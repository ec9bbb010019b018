# Winding geometry

from dataclasses import dataclass, field

import numpy as np

from lunba.passives import process

STYLES = ("interleaved", "frlan", "bifilar")

# TopVia2 and TopVia1 arrays (SG13G2 rules TV2.a to TV2.d, TV1.a to TV1.d)
TOPVIA2 = {"size": 0.90, "space": 1.06, "enclosure": 0.50}
TOPVIA1 = {"size": 0.42, "space": 0.42, "enclosure": 0.42}

# Port leads run this far past the outer edge, clear of the shield's collector ring
LEAD_UM = 20.0


def landing(width):
    """Length along the track of a crossover's via landing, which runs one width past the jog."""
    return 2 * width


class GeometryError(ValueError):
    pass


@dataclass
class Piece:
    """One straight centre-line piece of a conductor, in um.

    ring is the track that the piece runs along, or the track it leaves for a
    jog across tracks (along is then False).
    """

    start: tuple
    end: tuple
    width: float
    ring: int
    layer: str = "TopMetal2"
    along: bool = True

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

    @property
    def length(self):
        return sum(piece.length for piece in self.pieces)

    def length_on(self, layer):
        return sum(piece.length for piece in self.pieces if piece.layer == layer)

    @property
    def vias(self):
        """Number of TopVia2 arrays, one at every change of layer."""
        return sum(1 for a, b in zip(self.pieces, self.pieces[1:]) if a.layer != b.layer)


@dataclass
class Lead:
    """A drawn piece outside the windings: port lead, bus, joint or centre-tap lead."""

    node: str
    start: tuple
    end: tuple
    width: float
    layer: str


@dataclass
class Via:
    """A square via array between two layers, centred on (x, y)."""

    node: str
    centre: tuple
    side: float
    lower: str
    upper: str


@dataclass
class Pin:
    node: str
    centre: tuple
    width: float
    layer: str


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
    leads: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    crossovers: dict = field(default_factory=dict)
    buses: dict = field(default_factory=dict)
    compressed: bool = False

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


def via_grid(width, length=None, rule=TOPVIA2):
    """Columns and rows of one via array in a landing of width by length (um)."""
    def fit(side):
        return max(int((side - 2 * rule["enclosure"] + rule["space"]) // (rule["size"] + rule["space"])), 0)
    return fit(width), fit(width if length is None else length)


def via_count(width, length=None, rule=TOPVIA2):
    """Vias of one array in a landing of width by length (um), square if no length is given."""
    columns, rows = via_grid(width, length, rule)
    return columns * rows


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


def _schedule(tracks, exits):
    """Rounds of adjacent swaps that take each track to its exit track.

    exits maps every track to its exit and must be its own inverse, as the
    outward and inward legs of a winding make it. Each round lists the lower
    position of every swapped pair. The rounds read the same from either end,
    so the crossover is its own mirror image.
    """
    count = len(tracks)
    target = []
    for track in tracks:
        if track not in target:
            target.append(track)
            if exits[track] != track:
                target.append(exits[track])
    rank = {track: k for k, track in enumerate(target)}

    # Bring every swapping pair next to each other by odd-even transposition
    order = list(tracks)
    approach = []
    for step in range(count + 1):
        swaps = [i for i in range(step % 2, count - 1, 2) if rank[order[i]] > rank[order[i + 1]]]
        for i in swaps:
            order[i], order[i + 1] = order[i + 1], order[i]
        if swaps:
            approach.append(swaps)
    if order != target:
        raise GeometryError(f"crossover of tracks {tracks} did not sort in {count + 1} rounds")

    middle = [i for i in range(count - 1)
              if order[i] != order[i + 1] and exits[order[i]] == order[i + 1]]
    if not middle:
        return []
    rounds = approach + [middle] + approach[::-1]

    # Check that every track leaves on its exit
    order = list(tracks)
    for swaps in rounds:
        for i in swaps:
            order[i], order[i + 1] = order[i + 1], order[i]
    if any(exits[label] != tracks[i] for i, label in enumerate(order)):
        raise GeometryError(f"crossover of tracks {tracks} does not reach its exits")
    return rounds


class _Column:
    """Crossover column on one midline, in its own frame.

    s runs along the direction of travel and u across the tracks, u = ring x
    pitch. At a swap of tracks r and r+1 placed at s, the conductor moving
    inward jogs at s - d and the one moving outward at s + d. One of them stays
    on the winding metal and the other passes under it on the crossing metal
    for one pitch either side, with a via array at both ends. Each array's
    landing runs one width further along the winding metal's own track, so
    rounds are spaced three pitches and two widths apart. The inward one
    stays on top before the middle round and passes under after it, so the
    column is its own mirror image, layers included. flip puts the inward one
    under in the middle round.
    """

    def __init__(self, tracks, exits, width, spacing, flip=False, room=None):
        self.tracks = list(tracks)
        self.flip = flip
        self.rounds = _schedule(self.tracks, exits) if self.tracks else []
        self.pitch = width + spacing
        self.offset = self.pitch / 2
        self.step = 3 * self.pitch + 2 * (landing(width) - width)
        count = len(self.rounds)
        self.places = [(k - (count - 1) / 2) * self.step for k in range(count)]
        self.half = 0.0
        self.compressed = False
        if count:
            rim = self.offset + self.pitch + width / 2 + spacing + landing(width) - width
            if room is not None and count > 1 and self.places[-1] + rim > room:
                self.step = max(room - rim, 0.0) / ((count - 1) / 2)
                self.places = [(k - (count - 1) / 2) * self.step for k in range(count)]
                self.compressed = True
            self.half = self.places[-1] + rim

    def route(self, track):
        """Legs (start, end, layer, along) in (s, u) of a conductor entering on track, and its exit track."""
        p, d = self.pitch, self.offset
        middle = (len(self.rounds) - 1) / 2
        position = self.tracks.index(track)
        legs = []
        s = -self.half
        for k, (place, swaps) in enumerate(zip(self.places, self.rounds)):
            u = self.tracks[position] * p
            under_inward = k > middle or (k == middle and self.flip)
            if position in swaps:
                legs.append(((s, u), (place - d, u), "top", True))
                if under_inward:
                    # Drop under the outward conductor and come up past its jog
                    legs.append(((place - d, u), (place - d, u + p), "cross", False))
                    legs.append(((place - d, u + p), (place + d + p, u + p), "cross", True))
                    s = place + d + p
                else:
                    legs.append(((place - d, u), (place - d, u + p), "top", False))
                    s = place - d
                position += 1
            elif position - 1 in swaps:
                if under_inward:
                    legs.append(((s, u), (place + d, u), "top", True))
                    legs.append(((place + d, u), (place + d, u - p), "top", False))
                else:
                    # Pass under the inward conductor's jog
                    legs.append(((s, u), (place - d - p, u), "top", True))
                    legs.append(((place - d - p, u), (place + d, u), "cross", True))
                    legs.append(((place + d, u), (place + d, u - p), "cross", False))
                s = place + d
                position -= 1
        legs.append(((s, self.tracks[position] * p), (self.half, self.tracks[position] * p), "top", True))
        return [leg for leg in legs if leg[0] != leg[1]], self.tracks[position]


def _half_ring(side, ring, width, right, cut_start, cut_end):
    # Walk counter-clockwise between the bottom and top midpoints, kept clear of the columns
    a = side / 2
    if right:
        corners = [(cut_start, -a), (a, -a), (a, a), (cut_end, a)]
    else:
        corners = [(-cut_start, a), (-a, a), (-a, -a), (-cut_end, -a)]
    return [Piece(corners[k], corners[k + 1], width, ring) for k in range(3)]


def _split(leg):
    # Cut a leg at s = 0, where one half-winding hands over to the other
    (s1, u1), (s2, u2), layer, along = leg
    if s1 < 0 < s2 or s2 < 0 < s1:
        return [((s1, u1), (0.0, u1), layer, along), ((0.0, u2), (s2, u2), layer, along)]
    return [leg]


def build(style, outer, width, spacing, turns, segments,
          metal="TopMetal2", crossing="TopMetal1", strict=True):
    """Return the Layout of a square winding set.

    turns is {"p": Np, "s": Ns} for a transformer or {"l": N} for a
    centre-tapped inductor. width is the width of one segment. With strict
    False, crossover columns too wide to draw are squeezed to fit, for
    figures only, and the layout is marked compressed.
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

    # List each path as half-rings, out along alternating halves and back
    paths = []
    for winding, count in turns.items():
        for j in range(segments):
            ring_path = [index[(winding, t, j)] for t in range(count)]
            outward = [(ring, t % 2 == 0) for t, ring in enumerate(ring_path)]
            inward = [(ring, not right) for ring, right in reversed(outward)]
            paths.append((winding, j, count, outward + inward))

    # Pair the tracks that meet on each midline
    exits = {"top": {}, "bottom": {}}
    for winding, j, count, sequence in paths:
        for (ring, right), (following, _) in zip(sequence, sequence[1:]):
            exits["top" if right else "bottom"][ring] = following
    # Keep each column two pitches inside the innermost ring's corners
    room = layout.ring_side(len(rings) - 1) / 2 - 2 * pitch
    columns = {}
    for side in ("top", "bottom"):
        tracks = sorted(exits[side])
        if tracks and tracks != list(range(tracks[0], tracks[-1] + 1)):
            raise GeometryError(f"the {side} midline's tracks {tracks} are not side by side")
        columns[side] = _Column(tracks, exits[side], width, spacing, flip=side == "bottom",
                                room=None if strict else room)
        if columns[side].half > room:
            raise GeometryError(f"the {side} crossover column, {2 * columns[side].half:g} um wide, does not fit "
                                f"the innermost side of {2 * room + 4 * pitch:g} um")
    layout.compressed = any(column.compressed for column in columns.values())
    layout.crossovers = {side: sum(len(swaps) for swaps in column.rounds) for side, column in columns.items()}

    # Open each port ring at the bottom, outer rings widest, so every lead drops clear
    ports = _ports(layout, paths)
    tap_below = any(not sequence[count - 1][1] for _, _, count, sequence in paths)
    gap = {ring: (1.0 if tap_below else 0.5) * pitch + (len(ports) - 1 - ring) * pitch for ring in ports}

    def to_top(s, u):
        return (-s, outer / 2 - width / 2 - u)

    def to_bottom(s, u):
        return (s, -(outer / 2 - width / 2 - u))

    frames = {"top": to_top, "bottom": to_bottom}

    # Trace every path from its port lead through the half-rings and columns
    for winding, j, count, sequence in paths:
        halves = {1: Conductor(winding, 1, j), 2: Conductor(winding, 2, j)}
        last = len(sequence) - 1
        for k, (ring, right) in enumerate(sequence):
            owner = halves[1 if k < count else 2]
            if right:
                start_cut = gap[ring] if k == 0 else columns["bottom"].half
                end_cut = columns["top"].half
            else:
                start_cut = columns["top"].half
                end_cut = gap[ring] if k == last else columns["bottom"].half
            a = layout.ring_side(ring) / 2
            if k == 0:
                owner.pieces.append(Piece((gap[ring], ports[ring][1]), (gap[ring], -a), width, ring, metal, False))
            owner.pieces += _half_ring(layout.ring_side(ring), ring, width, right, start_cut, end_cut)
            if k == last:
                owner.pieces.append(Piece((-gap[ring], -a), (-gap[ring], ports[ring][-1]), width, ring,
                                          metal, False))
                continue

            # Cross the midline at the end of this half-ring
            side = "top" if right else "bottom"
            legs, leaving = columns[side].route(ring) if columns[side].rounds else ([], ring)
            if leaving != sequence[k + 1][0]:
                raise GeometryError(f"the {side} column takes ring {ring} to {leaving}, not {sequence[k + 1][0]}")
            for leg in legs:
                for (s1, u1), (s2, u2), layer, along in (_split(leg) if k == count - 1 else [leg]):
                    if k == count - 1:
                        owner = halves[1 if min(s1, s2) < 0 else 2]
                    track = int(round((min(u1, u2) if along else u1) / pitch))
                    owner.pieces.append(Piece(frames[side](s1, u1), frames[side](s2, u2), width, track,
                                              metal if layer == "top" else crossing, along))
        for half in (1, 2):
            halves[half].pieces = [piece for piece in halves[half].pieces if piece.length > 0]
            layout.conductors.append(halves[half])

    _extras(layout, paths, ports, gap, columns)
    return layout


def _ports(layout, paths):
    """Lead level of every port ring: {ring: (node at right, y at right, node at left, y at left)}.

    Leads of one node are joined on a bus below the winding, one level a node,
    the node nearest the axis highest.
    """
    from lunba.passives import lumped

    bottom = -(layout.outer / 2 + LEAD_UM)
    ends = {}
    for winding, j, count, sequence in paths:
        start, _, end = lumped.NODES[winding]
        ring = sequence[0][0]
        ends.setdefault((1, start), []).append(ring)
        ends.setdefault((-1, end), []).append(ring)
    rings = sorted({ring for rings in ends.values() for ring in rings})
    if rings != list(range(len(rings))):
        raise GeometryError(f"port rings {rings} are not the outermost")

    levels = {}
    layout.buses = {}
    for sign in (1, -1):
        nodes = sorted({node for side, node in ends if side == sign}, key=lambda node: -max(ends[(sign, node)]))
        for level, node in enumerate(nodes):
            layout.buses[(sign, node)] = (bottom - level * layout.pitch, ends[(sign, node)],
                                          [r for other in nodes[level + 1:] for r in ends[(sign, other)]])
            for ring in ends[(sign, node)]:
                levels[(sign, ring)] = (node, bottom - level * layout.pitch)
    return {ring: (levels[(1, ring)][0], levels[(1, ring)][1], levels[(-1, ring)][0], levels[(-1, ring)][1])
            for ring in rings}


def _extras(layout, paths, ports, gap, columns):
    """Segment buses, pins, the primary's joint and the centre-tap lead."""
    width, pitch = layout.width, layout.pitch
    metal, crossing = layout.metal.name, layout.crossing.name

    def a(ring):
        return layout.ring_side(ring) / 2

    # Join the leads of one node, under the other node's leads where they lie between
    for (sign, node), (y, rings, others) in layout.buses.items():
        xs = sorted(sign * gap[ring] for ring in rings)
        if len(rings) == 1:
            layout.pins.append(Pin(node, (xs[0], y), width, metal))
            continue
        under = any(xs[0] < sign * gap[ring] < xs[-1] for ring in others)
        layer = crossing if under else metal
        layout.leads.append(Lead(node, (xs[0], y), (xs[-1], y), width, layer))
        if under:
            layout.vias += [Via(node, (x, y), width, crossing, metal) for x in xs]
        layout.pins.append(Pin(node, (0.5 * (xs[0] + xs[-1]), y), width, layer))

    # Tie the segment paths together where the halves meet
    taps = {}
    for winding, j, count, sequence in paths:
        ring, right = sequence[count - 1]
        taps.setdefault(("pm" if winding == "p" else "ct", right), []).append(ring)
    for (node, top), rings in taps.items():
        low, high = min(rings), max(rings)
        if node == "pm":
            # Join the primary's paths beside the bottom column, across the rings between
            if high > low:
                x = columns["bottom"].half + pitch
                layout.leads.append(Lead(node, (x, -a(low)), (x, -a(high)), width, crossing))
                layout.vias += [Via(node, (x, -a(ring)), width, crossing, metal) for ring in rings]
            continue
        if top:
            # Take the centre tap out on Metal5, under the windings and the top column
            if high > low:
                layout.leads.append(Lead(node, (0.0, a(low)), (0.0, a(high)), width, metal))
            end = layout.outer / 2 + LEAD_UM
            layout.vias.append(Via(node, (0.0, a(low)), width, crossing, metal))
            layout.vias.append(Via(node, (0.0, a(low)), width, "Metal5", crossing))
            layout.leads.append(Lead(node, (0.0, a(low)), (0.0, end), width, "Metal5"))
            layout.pins.append(Pin(node, (0.0, end), width, "Metal5"))
        else:
            # Drop the centre tap between the port leads
            bottom = -(layout.outer / 2 + LEAD_UM)
            layout.leads.append(Lead(node, (0.0, -a(low)), (0.0, bottom), width, metal))
            layout.pins.append(Pin(node, (0.0, bottom), width, metal))


def pieces_array(layout):
    """Return piece coordinates and the conductor index of every piece."""
    rows = []
    owner = []
    for number, conductor in enumerate(layout.conductors):
        for piece in conductor.pieces:
            rows.append([*piece.start, *piece.end, piece.width, piece.ring])
            owner.append(number)
    return np.array(rows, dtype=float), np.array(owner)
