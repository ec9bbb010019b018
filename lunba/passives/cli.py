# Passive generator command line

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from lunba import mixedmode
from lunba.passives import geometry, lumped, process

ROOT = Path(__file__).resolve().parents[2]

# lunba_obalun is emitted but not drawn yet, because its drawing comes with the driver's layout
DRAWN = ("lunba_balun", "lunba_ldeg", "lunba_lload", "lunba_lgate", "lunba_ltrap")
GEOMETRIES = DRAWN + ("lunba_obalun",)
PORTS = {
    "balun": "prim ref sp sn ct sub",
    "inductor": "a b ct sub",
}

# Subcircuits that name their ports after the driver's nets, each port with its node
PORT_MAPS = {
    "lunba_obalun": (("dp", "sp"), ("dn", "sn"), ("ct", "ct"), ("rfout", "prim"), ("vss", "ref"), ("sub", "sub")),
}

# Output baluns, whose primary on the drains is the centre-tapped s winding. The
# figure is the driver's supply current through the centre tap at full output
# (mA), two devices that each conduct a half sine of 60 mA peak.
OUTPUT_BALUNS = {"lunba_obalun": 2 * 60 / math.pi}

# Via arrays between two layers
CUTS = {("TopMetal1", "TopMetal2"): ("TopVia2", geometry.TOPVIA2),
        ("Metal5", "TopMetal1"): ("TopVia1", geometry.TOPVIA1)}

HOT = {"metal_rsh": 1.32, "temperature": 85.0}

# Nodes tied to ground for the one-port Q; the other winding floats
OPEN = ("ref", "sub")

# Nodes tied to ground for the balun's Touchstone file, as for its figures
GROUNDED = ("ref", "sub", "ct")

# Touchstone grid, 0.1 to 10 GHz in 50 MHz steps, which holds 2.45 GHz exactly
TOUCHSTONE_HZ = np.arange(2, 201) * 50e6


def parse_turns(text):
    parts = str(text).split(":")
    try:
        counts = [int(part) for part in parts]
    except ValueError:
        raise geometry.GeometryError(f"turns must be P:S or N, got {text!r}") from None
    if len(counts) == 2:
        return {"p": counts[0], "s": counts[1]}
    if len(counts) == 1:
        return {"l": counts[0]}
    raise geometry.GeometryError(f"turns must be P:S or N, got {text!r}")


def make(name, style, outer, width, spacing, turns, segments,
         metal="TopMetal2", crossing="TopMetal1", substrate="shield", strict=True):
    counts = parse_turns(turns)
    layout = geometry.build(style, outer, width, spacing, counts, segments, metal, crossing, strict)
    kind = "balun" if "p" in counts else "inductor"
    return lumped.build(name, layout, kind, substrate)


def load_geometry(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    keys = ("name", "kind", "style", "outer_um", "width_um", "spacing_um", "turns", "segments", "substrate")
    missing = [key for key in keys if key not in data]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    result = make(data["name"], data["style"], data["outer_um"], data["width_um"],
                  data["spacing_um"], data["turns"], data["segments"],
                  data.get("metal", "TopMetal2"), data.get("crossing", "TopMetal1"),
                  data["substrate"])
    kind = "balun" if "p" in result.layout.turns else "inductor"
    if kind != data["kind"]:
        raise ValueError(f"{path}: kind {data['kind']} does not match turns {data['turns']}")
    return result


def _k(matrix, first, second):
    m = matrix[np.ix_(first, second)].sum()
    a = matrix[np.ix_(first, first)].sum()
    b = matrix[np.ix_(second, second)].sum()
    return m, m / math.sqrt(a * b)


def transformer_inductance(passive):
    """Return Lp, Ls, M (H) and k of a balun from its inductance matrix alone."""
    matrix = passive.inductance
    lp = matrix[np.ix_([0, 1], [0, 1])].sum()
    ls = matrix[np.ix_([2, 3], [2, 3])].sum()
    m, k = _k(matrix, [0, 1], [2, 3])
    return lp, ls, m, k


def figures(passive):
    """Return the describe figures of a model as an ordered dict."""
    result = {}
    if "p" in passive.layout.turns:
        lp, _ = passive.winding(("p1", "p2"))
        ls, _ = passive.winding(("s1", "s2"))
        m, k = _k(passive.inductance, [0, 1], [2, 3])
        grounded = ("ref", "sub", "ct")
        cold = passive.s_parameters([lumped.FREQUENCY], grounded)
        hot = passive.s_parameters([lumped.FREQUENCY], grounded, **HOT)
        result["lp_nh"] = lp * 1e9
        result["ls_nh"] = ls * 1e9
        result["m_nh"] = m * 1e9
        result["k"] = k
        result["q_p_2g45"] = passive.q(("p1", "p2"))
        result["q_s_2g45"] = passive.q(("s1", "s2"))
        result["q_p_port_2g45"] = passive.port_q("prim", "ref", OPEN)
        result["q_s_port_2g45"] = passive.port_q("sp", "sn", OPEN)
        result["q_p_port_2g45_85c"] = passive.port_q("prim", "ref", OPEN, **HOT)
        result["q_s_port_2g45_85c"] = passive.port_q("sp", "sn", OPEN, **HOT)
        result["il_min_db_27c"] = float(mixedmode.il_min_db(cold)[0])
        result["il_min_db_85c"] = float(mixedmode.il_min_db(hot)[0])
    else:
        l, _ = passive.winding(("l1", "l2"))
        _, k = _k(passive.inductance, [0], [1])
        result["l_nh"] = l * 1e9
        result["k_halves"] = k
        result["q_2g45"] = passive.q(("l1", "l2"))
        result["q_2g45_85c"] = passive.q(("l1", "l2"), **HOT)
        result["q_port_2g45"] = passive.port_q("a", "b", OPEN)
        result["q_port_2g45_85c"] = passive.port_q("a", "b", OPEN, **HOT)
    if passive.under is not None:
        under = passive.under
        result["floor_pf"] = under.capacitance * 1e12
        result["shield_ohm"] = under.shield_ohm
        result["silicon_ohm"] = under.silicon_ohm
    return result


def tuning(s):
    """Capacitance (F) across the pair (2, 3) that makes its input real, and that resistance (ohm).

    The pair's input is taken with port 1 in its reference impedance.
    """
    sdd = mixedmode.mixed_mode(s, ((2, 3),))["balun"][:, 1, 1]
    admittance = (1 - sdd) / (1 + sdd) / 100.0
    return -admittance.imag / (2 * math.pi * lumped.FREQUENCY), 1 / admittance.real


def _path_ohm(layout, conductor):
    ohm = conductor.vias * lumped.via_ohm(layout)
    for piece in conductor.pieces:
        ohm += process.metal(piece.layer).sheet_ohm * piece.length / piece.width
    return ohm


def winding_current(layout, winding):
    """Largest DC current (mA) of a winding within the current-density rule, and what sets it.

    Each half's current divides among its segment paths by their conductance.
    """
    limits = []
    for half in (1, 2):
        conductors = layout.group(winding, half)
        conductance = [1 / _path_ohm(layout, conductor) for conductor in conductors]
        for conductor, g in zip(conductors, conductance):
            share = g / sum(conductance)
            for layer in sorted({piece.layer for piece in conductor.pieces}):
                width = min(piece.width for piece in conductor.pieces if piece.layer == layer)
                limits.append((process.DENSITY_MA_PER_UM[layer] * width / share, f"{width:g} um of {layer}"))
            if conductor.vias:
                count = geometry.via_count(layout.width, geometry.landing(layout.width))
                limits.append((process.VIA_MA["TopVia2"] * count / share, f"arrays of {count} TopVia2"))
    return min(limits)


def tap_current(layout):
    """Largest DC current (mA) of the centre-tap lead and its vias within the rule, and what sets it."""
    limits = [(process.DENSITY_MA_PER_UM[lead.layer] * lead.width, f"{lead.width:g} um of {lead.layer}")
              for lead in layout.leads if lead.node == "ct"]
    for via in layout.vias:
        if via.node == "ct":
            name, rule = CUTS[(via.lower, via.upper)]
            count = geometry.via_count(via.side, rule=rule)
            limits.append((process.VIA_MA[name] * count, f"an array of {count} {name}"))
    if not limits:
        raise ValueError("the layout has no centre-tap lead")
    return min(limits)


def output_figures(passive):
    """Figures of an output balun with its pair (sp, sn) driven and 50 ohm on prim."""
    result = {}
    for label, setting in (("27c", {}), ("85c", HOT)):
        s = passive.s_parameters([lumped.FREQUENCY], GROUNDED, **setting)
        amplitude, phase = mixedmode.imbalance(s)
        capacitance, resistance = tuning(s)
        result[f"il_connected_db_{label}"] = float(mixedmode.il_connected_db(s)[0])
        result[f"amplitude_db_{label}"] = float(amplitude[0])
        result[f"phase_deg_{label}"] = float(phase[0])
        result[f"tune_pf_{label}"] = float(capacitance[0]) * 1e12
        result[f"tune_ohm_{label}"] = float(resistance[0])
    for winding in ("s", "p"):
        result[f"dc_ma_{winding}"], result[f"dc_by_{winding}"] = winding_current(passive.layout, winding)
    result["dc_ma_ct"], result["dc_by_ct"] = tap_current(passive.layout)
    return result


def _output_lines(passive, node):
    """Header lines of an output balun: loss as connected, tuning, imbalance and DC current."""
    numbers = output_figures(passive)
    if numbers["tune_pf_27c"] <= 0:
        raise ValueError(f"{passive.name}: the primary is capacitive at 2.45 GHz, so no capacitor tunes it")
    supply = OUTPUT_BALUNS[passive.name]
    carries = "carries" if numbers["dc_ma_ct"] >= supply else "does not carry"
    order = ", ".join(f"port {k} {node(name)}" for k, name in enumerate(passive.ports, start=1))
    grounded = ", ".join(node(name) for name in GROUNDED)
    return [
        f"* loss as connected at 2.45 GHz, 50 ohm on {node('prim')} and the primary fed from a source "
        f"matched to it: {numbers['il_connected_db_27c']:.2f} dB at 27 C, "
        f"{numbers['il_connected_db_85c']:.2f} dB at 85 C with metal_rsh 1.32",
        f"* {numbers['tune_pf_27c']:.3f} pF across {node('sp')}-{node('sn')} tunes the primary alone to "
        f"{numbers['tune_ohm_27c']:.0f} ohm differential at 27 C, and leaves the loss as connected unchanged",
        f"* imbalance of {node('sp')} against {node('sn')} at 2.45 GHz: "
        f"{numbers['amplitude_db_27c']:.2f} dB and {numbers['phase_deg_27c']:.2f} deg at 27 C, "
        f"{numbers['amplitude_db_85c']:.2f} dB and {numbers['phase_deg_85c']:.2f} deg at 85 C with metal_rsh 1.32",
        f"* DC current within the current-density rule (SG13G2 Process Specification Rev. 1.2, section 2.15, "
        f"{process.DENSITY_REFERENCE_C:g} C): primary {numbers['dc_ma_s']:.0f} mA, set by {numbers['dc_by_s']}, "
        f"secondary {numbers['dc_ma_p']:.0f} mA, set by {numbers['dc_by_p']}",
        f"* the centre-tap lead takes {numbers['dc_ma_ct']:.0f} mA within the rule, set by {numbers['dc_by_ct']}, "
        f"so it {carries} the driver's supply current at full output (about {supply:.0f} mA)",
        f"* {passive.name}.s3p at 27 C and {passive.name}_85c.s3p at 85 C with metal_rsh 1.32: {order}, "
        f"50 ohm, with {grounded} grounded",
    ]


def _under_lines(passive):
    """Header lines that describe the path under the windings."""
    under = passive.under
    if under is None:
        return ["* substrate capacitors tied straight to sub"]
    silicon = (f"the silicon below is {under.silicon_ohm:.0f} ohm || {under.silicon_capacitance * 1e12:.3f} pF "
               f"at {under.resistivity * 100:g} ohm cm")
    if under.kind == "bare":
        return [f"* drawn over bare substrate: {under.capacitance * 1e12:.3f} pF of oxide to the silicon, {silicon}"]
    return [
        f"* drawn over a Metal1 patterned ground shield: strips {lumped.SHIELD_STRIP_UM:g} um, "
        f"slots {lumped.SHIELD_SLOT_UM:g} um, collector ring {lumped.SHIELD_RING_UM:g} um cut opposite its vss tie",
        f"* {under.capacitance * 1e12:.3f} pF to the shield, shield {under.shield_ohm:.3f} ohm to vss "
        f"(tc1 {under.shield_tc1:g}) and {under.strip_capacitance * 1e12:.2f} pF to the silicon, {silicon}",
        "* each capacitor to sub takes a share of the shield and silicon in proportion to its capacitance",
    ]


def _drawn_lines(passive):
    """Header lines on the crossovers, vias and the drawn pieces the model leaves out."""
    layout = passive.layout
    crossing = layout.crossing
    count = geometry.via_count(layout.width, geometry.landing(layout.width))
    lines = [f"* crossovers {layout.crossovers['top']} at the top and {layout.crossovers['bottom']} at the "
             f"bottom, each a {crossing.name} underpass with a TopVia2 array of {count} vias "
             f"({lumped.via_ohm(layout) * 1e3:.1f} mohm) at both ends, in the Rx resistors",
             f"* port leads run {geometry.LEAD_UM:g} um past the outer edge and are part of the windings"]
    roles = {"pm": "the primary's joint between its segments, which carries only their difference current",
             "ct": "the centre-tap lead, which carries no differential current"}
    for lead in layout.leads:
        length = abs(lead.end[0] - lead.start[0]) + abs(lead.end[1] - lead.start[1])
        ohm = process.metal(lead.layer).sheet_ohm * length / lead.width
        role = roles.get(lead.node, f"the {lead.node} bus, which joins the segments' leads at the port")
        lines.append(f"* left out: {role}, {length:g} um of {lead.layer} ({ohm * 1e3:.0f} mohm)")
    return lines


def _number(value):
    return f"{value:.6g}"


def netlist(passive, source):
    """Return the SPICE text of a model."""
    layout = passive.layout
    kind = "balun" if "p" in layout.turns else "inductor"
    turns = ":".join(str(layout.turns[w]) for w in ("p", "s")) if kind == "balun" \
        else str(layout.turns["l"])
    numbers = figures(passive)
    ports = dict((node, port) for port, node in PORT_MAPS.get(passive.name, ()))

    def node(name):
        return ports.get(name, name)

    lines = [
        f"* {passive.name}: generated by `python3 -m lunba.passives build` from {source}, do not edit",
        f"* {layout.style}, square, outer {layout.outer:g} um, width {layout.width:g} um, "
        f"spacing {layout.spacing:g} um, turns {turns}, {layout.segments} segment(s), "
        f"{layout.metal.name} with {layout.crossing.name} crossings",
    ]
    if kind == "balun":
        # Name the windings by their role, where the primary is the s winding
        primary, secondary = ("s", "p") if passive.name in OUTPUT_BALUNS else ("p", "s")
        if passive.name in OUTPUT_BALUNS:
            lines.append(f"* primary {node('sp')} to {node('sn')} with centre tap {node('ct')} on the "
                         f"generator's s winding, secondary {node('prim')} to {node('ref')} on its p winding")
        lines.append(f"* Lp {numbers[f'l{primary}_nh']:.3f} nH, Ls {numbers[f'l{secondary}_nh']:.3f} nH, "
                     f"M {numbers['m_nh']:.3f} nH, k {numbers['k']:.3f}")
        lines.append(f"* Q at 2.45 GHz, each winding alone with the other open, Im Z / Re Z: "
                     f"primary {numbers[f'q_{primary}_port_2g45']:.1f}, "
                     f"secondary {numbers[f'q_{secondary}_port_2g45']:.1f} "
                     f"at 27 C, {numbers[f'q_{primary}_port_2g45_85c']:.1f} and "
                     f"{numbers[f'q_{secondary}_port_2g45_85c']:.1f} at 85 C with metal_rsh 1.32")
        lines.append(f"* Q of the series branches alone at 2.45 GHz: primary {numbers[f'q_{primary}_2g45']:.1f}, "
                     f"secondary {numbers[f'q_{secondary}_2g45']:.1f} (27 C, metal_rsh 1)")
        lines.append(f"* minimum insertion loss at 2.45 GHz: {numbers['il_min_db_27c']:.2f} dB at 27 C, "
                     f"{numbers['il_min_db_85c']:.2f} dB at 85 C with metal_rsh 1.32")
        if passive.name in OUTPUT_BALUNS:
            lines += _output_lines(passive, node)
    else:
        lines.append(f"* L {numbers['l_nh']:.3f} nH differential, k between halves {numbers['k_halves']:.3f}")
        lines.append(f"* Q at 2.45 GHz, a to b with ct open, Im Z / Re Z: {numbers['q_port_2g45']:.1f} at 27 C, "
                     f"{numbers['q_port_2g45_85c']:.1f} at 85 C with metal_rsh 1.32")
        lines.append(f"* Q of the series branches alone at 2.45 GHz: {numbers['q_2g45']:.1f} at 27 C, "
                     f"{numbers['q_2g45_85c']:.1f} at 85 C with metal_rsh 1.32")
    lines += _drawn_lines(passive)
    lines += _under_lines(passive)
    lines.append("* half   L (nH)   Rdc (ohm)   Rf (ohm)   f0 (GHz)")
    for k, branch in enumerate(passive.branches):
        lines.append(f"* {branch.name:<6} {passive.inductance[k, k] * 1e9:7.3f}   {branch.rdc:8.3f}   "
                     f"{branch.rf:8.3f}   {branch.f0 / 1e9:7.2f}")
    names = " ".join(port for port, _ in PORT_MAPS[passive.name]) if passive.name in PORT_MAPS else PORTS[kind]
    lines.append(f".subckt {passive.name} {names}")

    # Half-windings
    top = layout.metal
    crossing = layout.crossing
    for k, branch in enumerate(passive.branches):
        n = branch.name
        lines.append(f"L{n} {node(branch.start)} {n}_1 {_number(passive.inductance[k, k])}")
        if branch.rdc_crossing > 0:
            lines.append(f"Rdc{n} {n}_1 {n}_2 {{{_number(branch.rdc_top)}*metal_rsh}} tc1={top.tc1:g}")
            lines.append(f"Rx{n} {n}_2 {n}_3 {{{_number(branch.rdc_crossing)}*metal_rsh}} "
                         f"tc1={crossing.tc1:g}")
        else:
            lines.append(f"Rdc{n} {n}_1 {n}_3 {{{_number(branch.rdc_top)}*metal_rsh}} tc1={top.tc1:g}")
        lines.append(f"Rf{n} {n}_3 {node(branch.end)} {{{_number(branch.rf)}*metal_rsh}} tc1={top.tc1:g}")
        lines.append(f"Lf{n} {n}_3 {node(branch.end)} {_number(branch.lf)}")

    # Couplings
    count = len(passive.branches)
    for a in range(count):
        for b in range(a + 1, count):
            matrix = passive.inductance
            k = matrix[a, b] / math.sqrt(matrix[a, a] * matrix[b, b])
            first, second = passive.branches[a].name, passive.branches[b].name
            lines.append(f"K{first}{second} L{first} L{second} {k:.6f}")

    # Substrate and inter-winding capacitance
    under = passive.under
    for number, (a, b, value) in enumerate(passive.capacitors, start=1):
        if under is None or "sub" not in (a, b):
            lines.append(f"C{number} {node(a)} {node(b)} {{{_number(value)}*cap_cpara}}")
            continue
        top_node = node(a if b == "sub" else b)
        sub = node("sub")
        shield, strip, silicon, bulk = under.share(value)
        below = f"si{number}"
        if under.kind == "shield":
            below = f"sh{number}"
            lines.append(f"C{number} {top_node} {below} {{{_number(value)}*cap_cpara}}")
            lines.append(f"Rsh{number} {below} {sub} {_number(shield)} tc1={under.shield_tc1:g}")
            lines.append(f"Csh{number} {below} si{number} {{{_number(strip)}*cap_cpara}}")
        else:
            lines.append(f"C{number} {top_node} {below} {{{_number(value)}*cap_cpara}}")
        lines.append(f"Rsi{number} si{number} {sub} {_number(silicon)}")
        lines.append(f"Csi{number} si{number} {sub} {{{_number(bulk)}*cap_cpara}}")
    lines.append(f".ends {passive.name}")
    return "\n".join(lines) + "\n"


def write_balun_touchstone(passive, out):
    """Write the balun's three-port at 27 C and at the hot setting."""
    written = []
    for suffix, setting in (("", {}), ("_85c", HOT)):
        s = passive.s_parameters(TOUCHSTONE_HZ, GROUNDED, **setting)
        target = Path(out) / f"{passive.name}{suffix}.s3p"
        mixedmode.write_touchstone(target, TOUCHSTONE_HZ, s)
        print(f"wrote {target}")
        written.append(target)
    return written


def build(out, geometry_folder=None):
    folder = Path(geometry_folder) if geometry_folder else ROOT / "passives"
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name in GEOMETRIES:
        source = folder / f"{name}.toml"
        passive = load_geometry(source)
        if passive.name != name:
            raise ValueError(f"{source}: name {passive.name} does not match the file")
        target = out / f"{name}.spice"
        target.write_text(netlist(passive, f"passives/{source.name}"))
        print(f"wrote {target}")
        written.append(target)
        if "p" in passive.layout.turns:
            written += write_balun_touchstone(passive, out)
    return written


def draw_all(out, geometry_folder=None, png_folder=None):
    """Write the GDS of every generated passive, and its picture if asked."""
    from lunba.passives import draw

    folder = Path(geometry_folder) if geometry_folder else ROOT / "passives"
    written = []
    for name in DRAWN:
        passive = load_geometry(folder / f"{name}.toml")
        target = Path(out) / f"{name}.gds"
        draw.draw(passive, target)
        print(f"wrote {target}")
        written.append(target)
        if png_folder:
            picture = Path(png_folder) / f"{name}_layout.png"
            draw.render(target, picture)
            print(f"wrote {picture}")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunba.passives")
    commands = parser.add_subparsers(dest="command", required=True)
    describe = commands.add_parser("describe", help="print the figures of one geometry")
    describe.add_argument("--style", choices=geometry.STYLES, default="interleaved")
    describe.add_argument("--outer", type=float, required=True, help="outer side (um)")
    describe.add_argument("--width", type=float, required=True, help="segment width (um)")
    describe.add_argument("--spacing", type=float, required=True, help="spacing (um)")
    describe.add_argument("--turns", required=True, help="P:S for a balun, N for an inductor")
    describe.add_argument("--segments", type=int, default=1)
    describe.add_argument("--substrate", choices=lumped.SUBSTRATES, default="shield",
                          help="what the windings are drawn over")
    describe.add_argument("--output-balun", action="store_true",
                          help="also print the figures of an output balun, whose primary is the s winding")
    emit = commands.add_parser("build", help="emit the subcircuits from passives/*.toml")
    emit.add_argument("--out", default=str(ROOT / "build" / "passives"))
    emit.add_argument("--geometry", default=None, help="folder of the geometry files")
    layout = commands.add_parser("draw", help="write the GDS of every passive from passives/*.toml")
    layout.add_argument("--out", default=str(ROOT / "build" / "passives"))
    layout.add_argument("--geometry", default=None, help="folder of the geometry files")
    layout.add_argument("--png", default=None, help="folder for a picture of each layout")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "describe":
            passive = make("describe", arguments.style, arguments.outer, arguments.width,
                           arguments.spacing, arguments.turns, arguments.segments,
                           substrate=arguments.substrate, strict=False)
            if passive.layout.compressed:
                print("note: the crossover columns are squeezed to fit, so this geometry can't be drawn "
                      "as it is and its figures are approximate", file=sys.stderr)
            numbers = figures(passive)
            if arguments.output_balun:
                if "s" not in passive.layout.turns:
                    raise ValueError("an output balun needs turns P:S")
                numbers.update(output_figures(passive))
            for key, value in numbers.items():
                print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
        elif arguments.command == "draw":
            draw_all(arguments.out, arguments.geometry, arguments.png)
        else:
            build(arguments.out, arguments.geometry)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0

