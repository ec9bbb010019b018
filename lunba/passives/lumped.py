# Lumped 2-pi passive model

import math
from dataclasses import dataclass

import numpy as np

from lunba.passives import geometry, inductance, process

# Mesh factor of the lateral proximity model, set for GHz operation
MESH_Q = 0.5

FREQUENCY = 2.45e9
TNOM = 27.0

NODES = {
    "p": ("prim", "pm", "ref"),
    "s": ("sp", "ct", "sn"),
    "l": ("a", "ct", "b"),
}


@dataclass
class Branch:
    """One half-winding: series L, Rdc on each metal, and the Rf || Lf ladder."""

    name: str
    start: str
    end: str
    rdc_top: float
    rdc_crossing: float
    rf: float
    f0: float

    @property
    def lf(self):
        return self.rf / (2 * math.pi * self.f0)

    @property
    def rdc(self):
        return self.rdc_top + self.rdc_crossing


# Metal1 patterned ground shield. Its strips run across the windings and end
# on a collector ring just outside the footprint. The ring is cut opposite its
# vss tie, so no loop current flows in it.
SHIELD_STRIP_UM = 4.0
SHIELD_SLOT_UM = 1.0
SHIELD_RING_UM = 10.0

SUBSTRATES = ("shield", "bare")


def shield_strips(outer):
    """Metal1 strips of the patterned ground shield as boxes (x1, y1, x2, y2) in um.

    Strips run across the windings in four triangles and end on the collector
    ring at the footprint's edge. A slot lies on each axis, and each strip
    stops a slot short of the diagonals, so no two triangles touch.
    """
    half = outer / 2
    pitch = SHIELD_STRIP_UM + SHIELD_SLOT_UM
    boxes = []
    count = int((half - SHIELD_SLOT_UM / 2) // pitch)
    for k in range(-count, count):
        low = (k + 0.5) * pitch - SHIELD_STRIP_UM / 2
        high = low + SHIELD_STRIP_UM
        inner = max(abs(low), abs(high)) + SHIELD_SLOT_UM
        if inner >= half:
            continue
        boxes += [(low, inner, high, half), (low, -half, high, -inner),
                  (inner, low, half, high), (-half, low, -inner, high)]
    return boxes


@dataclass
class Underlay:
    """Path from the substrate capacitors to the sub node.

    Every capacitor to sub takes a share of the shield and silicon elements in
    proportion to its capacitance, so all shares have one time constant.
    """

    kind: str
    capacitance: float
    resistivity: float = 0.0
    shield_ohm: float = 0.0
    shield_tc1: float = 0.0
    strip_capacitance: float = 0.0
    silicon_ohm: float = 0.0
    silicon_capacitance: float = 0.0

    def share(self, c):
        """Shield resistance, strip capacitance, silicon R and C behind capacitor c."""
        fraction = c / self.capacitance
        return (self.shield_ohm / fraction, self.strip_capacitance * fraction,
                self.silicon_ohm / fraction, self.silicon_capacitance * fraction)

    def admittance(self, c, omega, temperature=TNOM, cap_cpara=1.0):
        """Admittance of capacitor c in series with its share of the path."""
        shield, strip, silicon, bulk = self.share(c)
        silicon_z = silicon / (1 + 1j * omega * silicon * bulk * cap_cpara)
        if self.kind == "bare":
            below = silicon_z
        else:
            shield *= 1 + self.shield_tc1 * (temperature - TNOM)
            strip_y = 1j * omega * strip * cap_cpara / (1 + 1j * omega * strip * cap_cpara * silicon_z)
            below = 0.0 if shield == 0 else 1 / (1 / shield + strip_y)
        return 1 / (1 / (1j * omega * c * cap_cpara) + below)


@dataclass
class Model:
    name: str
    layout: geometry.Layout
    branches: list
    inductance: np.ndarray
    capacitors: list
    ports: tuple
    under: Underlay = None

    def resistance_scale(self, metal_rsh, temperature, metal):
        return metal_rsh * (1 + metal.tc1 * (temperature - TNOM))

    def branch_impedance(self, frequency, metal_rsh=1.0, temperature=TNOM):
        """Series impedance matrix of the branches at one frequency."""
        omega = 2 * math.pi * frequency
        top = self.resistance_scale(metal_rsh, temperature, self.layout.metal)
        crossing = self.resistance_scale(metal_rsh, temperature, self.layout.crossing)
        z = 1j * omega * self.inductance.astype(complex)
        for k, branch in enumerate(self.branches):
            rf = branch.rf * top
            ladder = rf * 1j * omega * branch.lf / (rf + 1j * omega * branch.lf)
            z[k, k] += branch.rdc_top * top + branch.rdc_crossing * crossing + ladder
        return z

    def winding(self, names, frequency=FREQUENCY, metal_rsh=1.0, temperature=TNOM):
        """Inductance (H) and series resistance (ohm) of branches in series."""
        index = [k for k, b in enumerate(self.branches) if b.name in names]
        z = self.branch_impedance(frequency, metal_rsh, temperature)
        total = z[np.ix_(index, index)].sum()
        return total.imag / (2 * math.pi * frequency), total.real

    def q(self, names, frequency=FREQUENCY, metal_rsh=1.0, temperature=TNOM):
        l, r = self.winding(names, frequency, metal_rsh, temperature)
        return 2 * math.pi * frequency * l / r

    def capacitor_admittance(self, a, b, c, omega, temperature=TNOM, cap_cpara=1.0):
        if self.under is not None and "sub" in (a, b):
            return self.under.admittance(c, omega, temperature, cap_cpara)
        return 1j * omega * c * cap_cpara

    def admittance(self, frequency, grounded, metal_rsh=1.0, temperature=TNOM, cap_cpara=1.0):
        """Nodal admittance matrix of the nodes not tied to ground, and their names."""
        nodes = sorted({n for b in self.branches for n in (b.start, b.end)}
                       | {n for a, b, _ in self.capacitors for n in (a, b)})
        free = [n for n in nodes if n not in grounded]
        index = {n: k for k, n in enumerate(free)}
        incidence = np.zeros((len(free), len(self.branches)))
        for k, branch in enumerate(self.branches):
            if branch.start in index:
                incidence[index[branch.start], k] += 1
            if branch.end in index:
                incidence[index[branch.end], k] -= 1

        omega = 2 * math.pi * frequency
        y = incidence @ np.linalg.inv(self.branch_impedance(frequency, metal_rsh, temperature)) @ incidence.T
        for a, b, c in self.capacitors:
            admittance = self.capacitor_admittance(a, b, c, omega, temperature, cap_cpara)
            for n, m in ((a, b), (b, a)):
                if n in index:
                    y[index[n], index[n]] += admittance
                    if m in index:
                        y[index[n], index[m]] -= admittance
        return free, y

    def s_parameters(self, frequencies, grounded, metal_rsh=1.0, temperature=TNOM,
                     cap_cpara=1.0, z0=50.0):
        """S matrices of the model with the named nodes tied to ground."""
        result = []
        for frequency in np.atleast_1d(frequencies):
            free, y = self.admittance(frequency, grounded, metal_rsh, temperature, cap_cpara)
            ports = [free.index(p) for p in self.ports]
            others = [k for k in range(len(free)) if k not in ports]

            # Fold the inner nodes into the ports
            ypp = y[np.ix_(ports, ports)]
            if others:
                ypo = y[np.ix_(ports, others)]
                yop = y[np.ix_(others, ports)]
                yoo = y[np.ix_(others, others)]
                ypp = ypp - ypo @ np.linalg.solve(yoo, yop)
            eye = np.eye(len(ports))
            result.append((eye - z0 * ypp) @ np.linalg.inv(eye + z0 * ypp))
        return np.array(result)

    def impedance(self, plus, minus, grounded, frequency=FREQUENCY, metal_rsh=1.0,
                  temperature=TNOM, cap_cpara=1.0):
        """Impedance between two nodes, every other node not grounded left open."""
        free, y = self.admittance(frequency, grounded, metal_rsh, temperature, cap_cpara)
        current = np.zeros(len(free), dtype=complex)
        if plus in free:
            current[free.index(plus)] += 1
        if minus in free:
            current[free.index(minus)] -= 1
        voltage = np.linalg.solve(y, current)
        return ((voltage[free.index(plus)] if plus in free else 0)
                - (voltage[free.index(minus)] if minus in free else 0))

    def port_q(self, plus, minus, grounded, frequency=FREQUENCY, metal_rsh=1.0, temperature=TNOM):
        """Q of a one-port, Im Z / Re Z, with series and shunt loss."""
        z = self.impedance(plus, minus, grounded, frequency, metal_rsh, temperature)
        return z.imag / z.real


def _proximity(layout, conductors):
    """Length-weighted r_rf of a group of conductors (thesis Appendix A)."""
    q = MESH_Q
    rings = len(layout.rings)
    middle = rings / 4
    total = 0.0
    weighted = 0.0
    for conductor in conductors:
        for piece in conductor.pieces:
            # Kuhn's field rises from the outer to the innermost ring
            n = piece.ring + 1
            field = 0.65 * process.MU_0 / (layout.pitch * 1e-6) * (n - middle) / max(rings - middle, 1e-9)
            c1 = 4 * (1 - q) * ((1 + 3 * q) * field * layout.width * 1e-6 * math.pi
                                / (4 * process.MU_0 * (1 + q))) ** 2
            c2 = q / (4 * (1 + q) ** 2)
            weighted += piece.length * (c1 + c2)
            total += piece.length
    return weighted / total


def _f0(layout):
    # Eq. 2.17 of the thesis with the mesh factor q
    q = MESH_Q
    metal = layout.metal
    return 2 * metal.sheet_ohm * (1 + 3 * q) / (process.MU_0 * layout.width * 1e-6 * (1 - q * q))


def via_ohm(layout):
    """Resistance of one TopVia2 array, in a landing one width wide and two long."""
    count = geometry.via_count(layout.width, geometry.landing(layout.width))
    if count < 1:
        raise ValueError(f"a {layout.width:g} um landing holds no TopVia2")
    return process.TOPVIA2_OHM / count


def _branch(layout, winding, half, nodes):
    """Half-winding from its conductors in parallel, each TopMetal2, TopMetal1 and vias in series.

    The current divides by conductance, so each share of the resistance is
    weighted by the square of its conductor's share of the current.
    """
    conductors = layout.group(winding, half)
    top = layout.metal
    crossing = layout.crossing
    shares = []
    for conductor in conductors:
        rdc_top = top.sheet_ohm * conductor.length_on(top.name) / layout.width
        rdc_crossing = (crossing.sheet_ohm * conductor.length_on(crossing.name) / layout.width
                        + conductor.vias * via_ohm(layout))
        shares.append((rdc_top, rdc_crossing))
    conductance = [1 / (a + b) for a, b in shares]
    total = sum(conductance)
    rdc_top = sum((g / total) ** 2 * a for g, (a, _) in zip(conductance, shares))
    rdc_crossing = sum((g / total) ** 2 * b for g, (_, b) in zip(conductance, shares))
    rf = _proximity(layout, conductors) * rdc_top
    name = f"{winding}{half}"
    start, end = (nodes[0], nodes[1]) if half == 1 else (nodes[1], nodes[2])
    return Branch(name, start, end, rdc_top, rdc_crossing, rf, _f0(layout))


def _runs(layout, nodes):
    """Straight runs of every conductor, merged where pieces continue one another.

    Each run is (start node, end node, position along the branch of its start
    and end, layer, along, axis, lateral coordinate, low and high end).
    """
    runs = []
    for conductor in layout.conductors:
        length = conductor.length
        names = nodes[conductor.winding]
        start, end = (names[0], names[1]) if conductor.half == 1 else (names[1], names[2])
        position = 0.0
        for piece in conductor.pieces:
            (x1, y1), (x2, y2) = piece.start, piece.end
            axis = 0 if abs(x2 - x1) >= abs(y2 - y1) else 1
            lateral = y1 if axis == 0 else x1
            low, high = sorted((x1, x2) if axis == 0 else (y1, y2))
            u1, u2 = position / length, (position + piece.length) / length
            position += piece.length
            if runs and runs[-1]["conductor"] is conductor:
                last = runs[-1]
                if (last["layer"], last["along"], last["axis"], last["ring"]) == \
                        (piece.layer, piece.along, axis, piece.ring) and abs(last["lateral"] - lateral) < 1e-9:
                    last["low"], last["high"] = min(last["low"], low), max(last["high"], high)
                    last["u2"] = u2
                    continue
            runs.append({"conductor": conductor, "start": start, "end": end, "u1": u1, "u2": u2,
                         "layer": piece.layer, "along": piece.along, "axis": axis, "ring": piece.ring,
                         "lateral": lateral, "low": low, "high": high})
    return runs


def _capacitors(layout, nodes, floor_um=0.0):
    """Substrate and inter-ring capacitance split onto the branch end nodes.

    floor_um is the height of the grounded plane under the winding (the top of
    a shield), 0 for the silicon under the field oxide.
    """
    metal = layout.metal
    epsilon = process.EPSILON_0 * process.EPSILON_R
    height = metal.height_um - floor_um
    pitch = layout.pitch
    rings = len(layout.rings)

    # Per unit length (F/um): plate over the pitch, fringe at the two open edges
    plate = {name: epsilon * pitch / (process.metal(name).height_um - floor_um) * 1e-6
             for name in (metal.name, layout.crossing.name)}
    edge = epsilon * 1.4 * (metal.thickness_um / height) ** 0.222 * 1e-6
    w, s, t, h = layout.width, layout.spacing, metal.thickness_um, height
    lateral = epsilon * (0.03 * w / h + 0.83 * t / h - 0.07 * (t / h) ** 0.222) * (s / h) ** -1.34 * 1e-6

    # Per unit area (F/um2) where a crossing run passes under a winding run
    crossing = layout.crossing
    stack = epsilon / (metal.height_um - crossing.height_um - crossing.thickness_um) * 1e-12

    totals = {}

    def add(a, b, value):
        if a == b or value == 0:
            return
        key = tuple(sorted((a, b)))
        totals[key] = totals.get(key, 0.0) + value

    def split(first, second, value):
        # Share a capacitance between the end nodes of two runs by their mid positions
        u = 0.5 * (first["u1"] + first["u2"])
        v = 0.5 * (second["u1"] + second["u2"])
        add(first["start"], second["start"], (1 - u) * (1 - v) * value)
        add(first["start"], second["end"], (1 - u) * v * value)
        add(first["end"], second["start"], u * (1 - v) * value)
        add(first["end"], second["end"], u * v * value)

    runs = _runs(layout, nodes)
    for run in runs:
        length = run["high"] - run["low"]
        c = plate[run["layer"]] * length
        if run["along"] and run["layer"] == metal.name and run["ring"] in (0, rings - 1):
            c += edge * length * (2 if rings == 1 else 1)
        u = 0.5 * (run["u1"] + run["u2"])
        add(run["start"], "sub", (1 - u) * c)
        add(run["end"], "sub", u * c)

    # Couple each winding run to the parallel run one track inward, over their common length
    # Each run is taken half a pitch past its ends, so nested rings couple over the
    # centre line of the gap between them.
    top_runs = [r for r in runs if r["along"] and r["layer"] == metal.name]
    for first in top_runs:
        for second in top_runs:
            if second["ring"] != first["ring"] + 1 or second["axis"] != first["axis"]:
                continue
            if abs(abs(first["lateral"] - second["lateral"]) - pitch) > 1e-6:
                continue
            overlap = (min(first["high"], second["high"]) - max(first["low"], second["low"])) + pitch
            if overlap > 0:
                split(first, second, lateral * overlap)

    # Couple every crossing run to the winding runs of other conductors above it
    def box(run):
        low, high = run["low"] - w / 2, run["high"] + w / 2
        across = (run["lateral"] - w / 2, run["lateral"] + w / 2)
        return ((low, high), across) if run["axis"] == 0 else (across, (low, high))

    for first in runs:
        if first["layer"] != crossing.name:
            continue
        (ax1, ax2), (ay1, ay2) = box(first)
        for second in runs:
            if second["layer"] != metal.name or second["conductor"] is first["conductor"]:
                continue
            (bx1, bx2), (by1, by2) = box(second)
            area = max(0.0, min(ax2, bx2) - max(ax1, bx1)) * max(0.0, min(ay2, by2) - max(ay1, by1))
            if area > 0:
                split(first, second, stack * area)
    return [(a, b, value) for (a, b), value in sorted(totals.items())]


def _silicon(layout, resistivity):
    """Spreading resistance and capacitance of the silicon under the footprint.

    The die is far thicker than the passive is wide and its back is not tied,
    so the footprint is taken as a disc of equal area on a half-space, with
    R = rho / (4 a). The capacitance follows from the same field, R C = rho eps.
    """
    radius = layout.outer * 1e-6 / math.sqrt(math.pi)
    resistance = resistivity / (4 * radius)
    epsilon = process.EPSILON_0 * process.EPSILON_SI
    capacitance = resistivity * epsilon / resistance if resistance > 0 else 0.0
    return resistance, capacitance


def _shield_ohm(layout):
    """Resistance of the shield from under the windings to its vss tie."""
    metal = process.METAL1
    pitch = SHIELD_STRIP_UM + SHIELD_SLOT_UM

    # Each half of the collector ring gathers current evenly and is tied at
    # one end, so the ring acts as a twelfth of its end-to-end resistance
    # (the strap term of the thesis, Eq. 2.9)
    perimeter = 4 * (layout.outer + SHIELD_RING_UM)
    ring = metal.sheet_ohm * perimeter / SHIELD_RING_UM / 12

    # Add the strips, where current from ring k of the winding runs out to
    # the collector, weighted by the square of the ring's share
    lengths = [4 * layout.ring_side(k) for k in range(len(layout.rings))]
    runs = [(layout.outer - layout.ring_side(k)) / 2 for k in range(len(layout.rings))]
    total = sum(lengths)
    strips = metal.sheet_ohm * pitch / (SHIELD_STRIP_UM * total**2) * sum(
        length * run for length, run in zip(lengths, runs))
    return ring + strips


def _underlay(layout, capacitors, substrate, resistivity, shield_scale):
    capacitance = sum(c for a, b, c in capacitors if "sub" in (a, b))
    silicon_ohm, silicon_capacitance = _silicon(layout, resistivity)
    if substrate == "bare":
        return Underlay("bare", capacitance, resistivity, silicon_ohm=silicon_ohm,
                        silicon_capacitance=silicon_capacitance)

    # Strips as drawn and the collector ring, all over field oxide
    strips = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in shield_strips(layout.outer))
    area = strips + 4 * (layout.outer + SHIELD_RING_UM) * SHIELD_RING_UM
    return Underlay("shield", capacitance, resistivity, shield_ohm=shield_scale * _shield_ohm(layout),
                    shield_tc1=process.METAL1.tc1,
                    strip_capacitance=area * process.METAL1_SUBSTRATE_F_UM2,
                    silicon_ohm=silicon_ohm, silicon_capacitance=silicon_capacitance)


def build(name, layout, kind, substrate="shield", resistivity=process.SUBSTRATE_OHM_M,
          shield_scale=1.0):
    """Return the Model of a balun ("balun") or a centre-tapped inductor ("inductor").

    substrate is "shield" (a Metal1 patterned ground shield), "bare" (field
    oxide over the substrate) or None (capacitors tied straight to sub).
    """
    if kind == "balun":
        windings = ("p", "s")
        ports = ("prim", "sp", "sn")
    elif kind == "inductor":
        windings = ("l",)
        ports = ("a", "b")
    else:
        raise ValueError(f"unknown kind {kind!r}")
    if set(layout.turns) != set(windings):
        raise ValueError(f"{name}: turns {layout.turns} do not fit a {kind}")

    groups = [(w, h) for w in windings for h in (1, 2)]
    branches = [_branch(layout, w, h, NODES[w]) for w, h in groups]
    matrix = inductance.group_matrix(layout, groups)
    if substrate not in (*SUBSTRATES, None):
        raise ValueError(f"{name}: substrate must be one of {', '.join(SUBSTRATES)}, got {substrate!r}")

    # Measure the oxide to the top of the shield (thesis, Eq. 2.8)
    floor = process.METAL1.height_um + process.METAL1.thickness_um if substrate == "shield" else 0.0
    capacitors = _capacitors(layout, NODES, floor)
    under = None
    if substrate is not None:
        under = _underlay(layout, capacitors, substrate, resistivity, shield_scale)
    return Model(name, layout, branches, matrix, capacitors, ports, under)
