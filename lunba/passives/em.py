# Field-solver check of the passive models

import argparse
import csv
import json
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lunba import mixedmode
from lunba.passives import cli, draw, process

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = "/opt/pdk/ihp-sg13g2"
KIT = "ihp-sg13g2"
XS_FILE = "libs.tech/klayout/tech/xsect/sg13g2_for_EM.xs"
ITF_FILE = "libs.tech/parasitics/itf/sg13g2_typ.itf"

FREQUENCIES_GHZ = (1.0, 2.45, 4.0, 6.0)
PASSIVES = ("lunba_ldeg", "lunba_lload", "lunba_balun")
SUBSTRATES = ("shield", "bare")

# GDS layer and datatype of every kit layer a passive is drawn on, as the drawing writes them
GDS = {name: (number, 0) for name, number in draw.LAYERS.items()}
PIN_DATATYPE = draw.PIN
LABEL_DATATYPE = draw.TEXT
CONDUCTORS = ("Metal5", "TopMetal1", "TopMetal2")
VIAS = ("TopVia1", "TopVia2")
METALS = {"Metal1": process.METAL1, "Metal5": process.METAL5,
          "TopMetal1": process.TOPMETAL1, "TopMetal2": process.TOPMETAL2}

# Flag limits at 2.45 GHz, model against the finer mesh
LIMITS = {"L": 0.05, "Q": 0.10, "k": 0.03}

# Memory ceiling of one solver run, all ranks together
MEMORY_LIMIT_GB = 10.0


class EmError(RuntimeError):
    pass


# Layer stack

@dataclass
class Layer:
    name: str
    bottom: float
    thickness: float

    @property
    def top(self):
        return round(self.bottom + self.thickness, 6)

    @property
    def middle(self):
        return self.bottom + 0.5 * self.thickness


@dataclass
class Dielectric:
    name: str
    bottom: float
    top: float
    permittivity: float
    conductivity: float = 0.0


@dataclass
class Stack:
    layers: dict
    dielectrics: list
    conductivity: dict
    sheet_ohm: dict
    via_ohm: dict


def _evaluate(expression, names):
    if not re.fullmatch(r"[\w\s.+\-*/()]+", expression):
        raise EmError(f"cannot evaluate {expression!r}")
    return float(eval(expression, {"__builtins__": {}}, dict(names)))


def read_xs(text):
    """Layer bottoms and thicknesses (um) by GDS layer, and the deposits above the top metal."""
    names = {}
    masks = {}
    layers = {}
    deposits = []
    z = 0.0
    ignored = re.compile(r"(planarize|output|height)\(.*\)|substrate\s*=\s*bulk")
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line or ignored.fullmatch(line):
            continue
        if match := re.fullmatch(r'(\w+)\s*=\s*layer\("(\d+)/(\d+)"\)', line):
            masks[match[1]] = (int(match[2]), int(match[3]))
        elif match := re.fullmatch(r"(\w+)\s*=\s*mask\((\w+)\)\.grow\((.+)\)", line):
            if match[2] not in masks:
                raise EmError(f"xs line {number}: unknown mask {match[2]}")
            layers[masks[match[2]]] = (z, _evaluate(match[3], names))
        elif match := re.fullmatch(r"(\w+)\s*=\s*deposit\((.+)\)", line):
            arguments = [part.strip() for part in match[2].split(",")]
            deposits.append((match[1], z, _evaluate(arguments[0], names)))
        elif match := re.fullmatch(r"z\s*=\s*(.+)", line):
            z = _evaluate(match[1], {**names, "z": z})
        elif match := re.fullmatch(r"(\w+)\s*=\s*([\w\s.+\-*/()]+)", line):
            names[match[1]] = _evaluate(match[2], names)
        else:
            raise EmError(f"xs line {number}: cannot parse {raw.strip()!r}")
    return layers, deposits


def read_itf(text):
    """Dielectrics (top first), conductors and vias of an ITF file."""
    dielectrics = []
    conductors = {}
    vias = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("$") or line.startswith("TECHNOLOGY"):
            continue
        match = re.fullmatch(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{(.*)\}", line)
        if not match:
            raise EmError(f"itf line {number}: cannot parse {line!r}")
        values = dict(re.findall(r"(\w+)=(\S+)", match[3]))
        if match[1] == "DIELECTRIC":
            dielectrics.append((match[2], float(values["THICKNESS"]), float(values["ER"])))
        elif match[1] == "CONDUCTOR":
            conductors[match[2]] = {"thickness": float(values["THICKNESS"]),
                                    "rpsq": float(values["RPSQ"]), "index": len(dielectrics)}
        else:
            vias[match[2]] = {"from": values["FROM"], "to": values["TO"],
                              "area": float(values["AREA"]), "rpv": float(values["RPV"])}
    return dielectrics, conductors, vias


def _harmonic(layers):
    thickness = sum(t for _, t, _ in layers)
    return thickness / sum(t / er for _, t, er in layers)


def kit_root():
    """The SG13G2 kit folder, from PDK_ROOT whether it names the kit or the folder of kits."""
    root = Path(os.environ.get("PDK_ROOT", PDK_ROOT))
    return root / KIT if (root / KIT).is_dir() else root


def read_stack(pdk_root=None):
    """Return the Stack of the kit's EM cross-section and typical ITF."""
    root = Path(pdk_root) if pdk_root else kit_root()
    try:
        xs_text = (root / XS_FILE).read_text()
        itf_text = (root / ITF_FILE).read_text()
    except OSError as error:
        raise EmError(f"layer stack: {error}") from error
    xs_layers, deposits = read_xs(xs_text)
    dielectrics, conductors, vias = read_itf(itf_text)

    layers = {}
    for name, key in GDS.items():
        if key not in xs_layers:
            raise EmError(f"{XS_FILE} has no layer {key[0]}/{key[1]} ({name})")
        bottom, thickness = xs_layers[key]
        layers[name] = Layer(name, round(bottom, 6), round(thickness, 6))

    # Cross-check the project's sheet resistances and the xs thicknesses against the ITF
    conductivity = {}
    sheet = {}
    for name, metal in METALS.items():
        itf = conductors.get(name)
        if itf is None:
            raise EmError(f"{ITF_FILE} has no conductor {name}")
        if abs(itf["thickness"] - layers[name].thickness) > 1e-6:
            raise EmError(f"{name}: xs thickness {layers[name].thickness} um, ITF {itf['thickness']} um")
        if abs(itf["rpsq"] - metal.sheet_ohm) > 0.01 * metal.sheet_ohm:
            raise EmError(f"{name}: process.py sheet {metal.sheet_ohm} ohm, ITF {itf['rpsq']} ohm")
        sheet[name] = metal.sheet_ohm
        conductivity[name] = 1 / (metal.sheet_ohm * metal.thickness_um * 1e-6)
    # Place each via between the metals it joins, because the xs grows it from the lower metal's bottom
    via_ohm = {}
    for name in VIAS:
        if name not in vias:
            raise EmError(f"{ITF_FILE} has no via {name}")
        via_ohm[name] = vias[name]["rpv"]
        lower, upper = layers[vias[name]["from"]], layers[vias[name]["to"]]
        if abs(upper.bottom - lower.top - layers[name].thickness) > 1e-6:
            raise EmError(f"{name}: xs thickness {layers[name].thickness} um, gap {vias[name]['from']} "
                          f"to {vias[name]['to']} {upper.bottom - lower.top:.3f} um")
        layers[name] = Layer(name, lower.top, round(upper.bottom - lower.top, 6))

    # Split the ITF into passivation above the top metal and the back-end below it
    top_index = conductors["TopMetal2"]["index"]
    active_index = conductors.get("Activ", {"index": len(dielectrics)})["index"]
    above = []
    for name, thickness, er in dielectrics[:top_index]:
        if name != "air" and name not in [n for n, _, _ in above]:
            above.append((name, thickness, er))
    above.reverse()
    below = dielectrics[top_index:active_index]
    if not below:
        raise EmError(f"{ITF_FILE}: no dielectric below TopMetal2")
    oxide = _harmonic(below)

    # Take the passivation thicknesses from the xs deposits above TopMetal2
    top = layers["TopMetal2"].top
    passivation = [d for d in deposits if d[1] >= layers["TopMetal2"].bottom]
    if len(passivation) != len(above):
        raise EmError(f"{len(passivation)} passivation deposits in the xs, {len(above)} ITF dielectrics above TopMetal2")
    layered = []
    for (name, _, thickness), (itf_name, itf_thickness, er) in zip(passivation, above):
        if abs(thickness - itf_thickness) > 1e-6:
            raise EmError(f"passivation {name}: xs {thickness} um, ITF {itf_name} {itf_thickness} um")
        layered.append((itf_name, thickness, er))

    # Lay the passivation flat as one slab of the series permittivity, to keep thin slivers out of the mesh
    cover = round(top + sum(t for _, t, _ in layered), 6)
    stack = [Dielectric("silicon", -math.inf, 0.0, process.EPSILON_SI, 1 / process.SUBSTRATE_OHM_M),
             Dielectric("oxide", 0.0, top, oxide),
             Dielectric("passivation", top, cover, _harmonic(layered)),
             Dielectric("air", cover, math.inf, 1.0)]
    return Stack(layers, stack, conductivity, sheet, via_ohm)


# Drawing

@dataclass
class Pin:
    name: str
    layer: str
    box: tuple


@dataclass
class Drawing:
    name: str
    dbu: float
    regions: dict
    pins: dict


def read_drawing(path, name):
    """Polygons by kit layer and labelled pins of one passive's GDS."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise EmError(f"{path}: {error}") from error
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise EmError(f"{path}: top cells {tops}, expected exactly {name}")
    cell = layout.cell(name)
    regions = {}
    pins = {}
    for layer_name, (number, datatype) in GDS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[layer_name] = region.merged()

        # Match each pin text to its box, and the label layer to the pin layer
        boxes = []
        texts = []
        index = layout.find_layer(number, PIN_DATATYPE)
        if index is not None:
            for shape in cell.begin_shapes_rec(index).each():
                item = shape.shape()
                if item.is_text():
                    texts.append((item.text_string, shape.dtrans() * db.DPoint(item.text_dpos.x, item.text_dpos.y)))
                elif item.is_box() or item.is_polygon():
                    boxes.append(item.dbbox().transformed(shape.dtrans()))
        labels = set()
        index = layout.find_layer(number, LABEL_DATATYPE)
        if index is not None:
            labels = {s.shape().text_string for s in cell.begin_shapes_rec(index).each() if s.shape().is_text()}
        for text, point in texts:
            inside = [b for b in boxes if b.contains(point)]
            if len(inside) != 1:
                raise EmError(f"{path}: pin {text} on {layer_name} lies in {len(inside)} pin boxes")
            if text in pins:
                raise EmError(f"{path}: pin {text} is drawn twice")
            box = inside[0]
            pins[text] = Pin(text, layer_name, (box.left, box.bottom, box.right, box.top))
        missing = labels ^ {text for text, _ in texts}
        if missing:
            raise EmError(f"{path}: labels {sorted(missing)} on {layer_name} differ between datatypes "
                          f"{PIN_DATATYPE} and {LABEL_DATATYPE}")
    return Drawing(name, layout.dbu, regions, pins)


def footprint(passive, folder=None):
    """Outer side (um) and kind from the passive's geometry file."""
    path = Path(folder or ROOT / "passives") / f"{passive}.toml"
    data = tomllib.loads(path.read_text())
    return float(data["outer_um"]), data["kind"]


# Terminations

@dataclass
class Termination:
    """Ports (name, plus pin, minus pin or None for ground) and pins tied to ground.

    Ground is the collector ring and its tie. Every port and strap drops from its
    lead to the ring where the lead crosses it.
    """

    ports: list
    grounded: list


TERMINATIONS = {
    "inductor": Termination([("a", "a", None), ("b", "b", None)], []),
    "balun": Termination([("prim", "prim", None), ("sp", "sp", None), ("sn", "sn", None),
                          ("ct", "ct", None)], ["ref"]),
}


# Meshes

@dataclass
class Density:
    name: str
    metal: float
    shield: float
    near: float
    far: float
    solver: str


# Refine only the metal in the finer mesh, so the change between meshes is the metal's
DENSITIES = {
    "1": Density("1", metal=3.0, shield=2.5, near=8.0, far=80.0, solver="direct"),
    "2": Density("2", metal=2.0, shield=2.5, near=8.0, far=80.0, solver="direct"),
}


@dataclass
class Model3d:
    mesh: Path
    materials: list
    pec: list
    impedance: list
    absorbing: list
    ports: list
    counts: dict = field(default_factory=dict)


def _polygon_loops(polygon, dbu):
    loops = [[(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]]
    for hole in range(polygon.holes()):
        loops.append([(p.x * dbu, p.y * dbu) for p in polygon.each_point_hole(hole)])
    return loops


def _plane(occ, loops, z):
    wires = []
    for loop in loops:
        # Run every loop counter-clockwise, because OCC adds a clockwise hole to the face instead
        if sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(loop, loop[1:] + loop[:1])) < 0:
            loop = loop[::-1]
        points = [occ.addPoint(x, y, z) for x, y in loop]
        lines = [occ.addLine(points[k], points[(k + 1) % len(points)]) for k in range(len(points))]
        wires.append(occ.addCurveLoop(lines))
    return occ.addPlaneSurface(wires)


def _prism(occ, loops, z, height):
    surface = _plane(occ, loops, z)
    out = occ.extrude([(2, surface)], 0, 0, height)
    return [tag for dim, tag in out if dim == 3][0]


def _rectangle(occ, corners):
    points = [occ.addPoint(*c) for c in corners]
    lines = [occ.addLine(points[k], points[(k + 1) % 4]) for k in range(4)]
    return occ.addPlaneSurface([occ.addCurveLoop(lines)])


def _via_clusters(region, dbu):
    """Each via array as its outline and via count."""
    import klayout.db as db

    grow = int(round(0.6 / dbu))
    clusters = []
    for outline in region.sized(grow).merged().sized(-grow).each():
        count = region.interacting(db.Region(outline)).count()
        clusters.append((outline, count))
    return clusters


def _shield_parts(drawing, outer, substrate):
    """Strips over the footprint, the collector ring and the tie tab of Metal1."""
    import klayout.db as db

    metal1 = drawing.regions["Metal1"]
    if metal1.is_empty():
        raise EmError(f"{drawing.name}: no Metal1 shield or collector ring drawn")
    half = int(round(outer / 2 / drawing.dbu))
    inside = db.Region(db.Box(-half, -half, half, half))
    sub = drawing.pins.get("sub")
    if sub is None or sub.layer != "Metal1":
        raise EmError(f"{drawing.name}: no sub pin on Metal1")
    tab_box = db.DBox(*sub.box).to_itype(drawing.dbu)
    tie = metal1 & db.Region(tab_box)
    ring = metal1 - inside - tie
    strips = metal1 & inside
    if ring.is_empty():
        raise EmError(f"{drawing.name}: no Metal1 collector ring outside the {outer:g} um footprint")
    if substrate == "bare":
        strips = db.Region()
    return strips, ring, tie


def _ring_sheet(drawing, pin, ring, tie, stack, ground_z):
    """Vertical rectangle across the pin's lead where it crosses the ring, down to the ring."""
    import klayout.db as db

    box = db.DBox(*pin.box).to_itype(drawing.dbu)
    lead = drawing.regions[pin.layer].interacting(db.Region(box))

    # Prefer the ring to the tie, because a tie under both leads merges with the ring into one
    # crossing whose middle lies off the metal
    crossings = list((lead & ring).each()) or list((lead & tie).each())
    if not crossings:
        raise EmError(f"{drawing.name}: the lead of pin {pin.name} does not cross the collector ring")
    centre = box.center()
    nearest = min(crossings, key=lambda p: p.bbox().center().distance(centre)).bbox()
    x0, y0, x1, y1 = (v * drawing.dbu for v in (nearest.left, nearest.bottom, nearest.right, nearest.top))
    bottom = stack.layers[pin.layer].bottom
    if abs(centre.y) >= abs(centre.x):
        y = 0.5 * (y0 + y1)
        corners = [(x0, y, ground_z), (x1, y, ground_z), (x1, y, bottom), (x0, y, bottom)]
        segment = (x0, y, x1, y)
    else:
        x = 0.5 * (x0 + x1)
        corners = [(x, y0, ground_z), (x, y1, ground_z), (x, y1, bottom), (x, y0, bottom)]
        segment = (x, y0, x, y1)
    return corners, segment


def _gap_port(plus, minus, stack):
    """Horizontal rectangle across the gap between two pins at mid-height, and its direction."""
    if plus.layer != minus.layer:
        raise EmError(f"pins {plus.name} and {minus.name} are on different layers")
    z = stack.layers[plus.layer].middle
    a, b = plus.box, minus.box
    for axis in (0, 1):
        other = 1 - axis
        low = max(a[other], b[other])
        high = min(a[other + 2], b[other + 2])
        if high <= low:
            continue
        if a[axis] >= b[axis + 2]:
            gap, sign = (b[axis + 2], a[axis]), "-"
        elif b[axis] >= a[axis + 2]:
            gap, sign = (a[axis + 2], b[axis]), "+"
        else:
            continue
        if axis == 0:
            corners = [(gap[0], low, z), (gap[1], low, z), (gap[1], high, z), (gap[0], high, z)]
        else:
            corners = [(low, gap[0], z), (high, gap[0], z), (high, gap[1], z), (low, gap[1], z)]
        return corners, sign + "XY"[axis], gap[1] - gap[0]
    raise EmError(f"pins {plus.name} and {minus.name} do not face each other across a gap")


def build_model(drawing, stack, kind, substrate, outer, density, folder, threads=4):
    """Mesh the drawing over its layer stack with gmsh and return the attribute map."""
    import gmsh
    import klayout.db as db

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    dbu = drawing.dbu
    termination = TERMINATIONS[kind]
    shield_z = stack.layers["Metal1"].middle

    gmsh.initialize(["gmsh", "-v", os.environ.get("EM_GMSH_VERBOSITY", "2")])
    try:
        gmsh.model.add(drawing.name)
        occ = gmsh.model.occ
        items = []

        # Extrude conductors and via arrays
        for name in CONDUCTORS:
            layer = stack.layers[name]
            for polygon in drawing.regions[name].each():
                tag = _prism(occ, _polygon_loops(polygon, dbu), layer.bottom, layer.thickness)
                items.append(((3, tag), ("metal", name)))
        for name in VIAS:
            layer = stack.layers[name]
            for outline, count in _via_clusters(drawing.regions[name], dbu):
                area = outline.area() * dbu * dbu
                sigma = layer.thickness * 1e-6 / (stack.via_ohm[name] / count * area * 1e-12)
                tag = _prism(occ, _polygon_loops(outline, dbu), layer.bottom, layer.thickness)
                items.append(((3, tag), ("via", f"{name}:{sigma:.4e}")))

        # Lay the shield as sheets at the middle of Metal1
        strips, ring, tie = _shield_parts(drawing, outer, substrate)
        ground_region = ring + tie
        sheets = []
        for label, region in (("strip", strips), ("ring", ring), ("tie", tie)):
            for polygon in region.each():
                tag = _plane(occ, _polygon_loops(polygon, dbu), shield_z)
                sheets.append(((2, tag), ("sheet", label)))

        # Glue the coplanar sheets to each other first, because a single fragment with the volumes leaves
        # the strip ends and the ring edge unjoined and the volume mesher then fails
        if len(sheets) > 1:
            _, children = occ.fragment([d for d, _ in sheets[:1]], [d for d, _ in sheets[1:]])
            glued = {}
            for (_, label), pieces in zip(sheets, children):
                for piece in pieces:
                    glued[piece] = label
            sheets = list(glued.items())
        items += sheets

        # Add ports and ground straps
        ports = []
        for index, (port, plus, minus) in enumerate(termination.ports, start=1):
            if plus not in drawing.pins or (minus and minus not in drawing.pins):
                raise EmError(f"{drawing.name}: pin {plus if plus not in drawing.pins else minus} not drawn")
            if minus:
                corners, direction, _ = _gap_port(drawing.pins[plus], drawing.pins[minus], stack)
            else:
                corners, segment = _ring_sheet(drawing, drawing.pins[plus], ring, tie, stack, shield_z)
                _check_foot(drawing, ground_region, segment, plus)
                direction = "-Z"
            items.append(((2, _rectangle(occ, corners)), ("port", index)))
            ports.append((index, port, direction))
        for name in termination.grounded:
            if name not in drawing.pins:
                raise EmError(f"{drawing.name}: pin {name} not drawn")
            corners, segment = _ring_sheet(drawing, drawing.pins[name], ring, tie, stack, shield_z)
            _check_foot(drawing, ground_region, segment, name)
            items.append(((2, _rectangle(occ, corners)), ("strap", name)))

        # Stack the dielectric slabs over a silicon block of the footprint's depth
        bbox = db.Region()
        for name in CONDUCTORS + ("Metal1",):
            bbox += drawing.regions[name]
        box = bbox.bbox()
        margin = max(outer, 150.0)
        x0, y0 = box.left * dbu - margin, box.bottom * dbu - margin
        x1, y1 = box.right * dbu + margin, box.top * dbu + margin
        depth = max(outer, 200.0)
        slabs = []
        for dielectric in stack.dielectrics:
            bottom = -depth if dielectric.bottom == -math.inf else dielectric.bottom
            top = stack.dielectrics[-2].top + margin if dielectric.top == math.inf else dielectric.top
            tag = occ.addBox(x0, y0, bottom, x1 - x0, y1 - y0, top - bottom)
            slabs.append(((3, tag), ("dielectric", dielectric.name)))
        occ.synchronize()

        # Fragment everything into one conforming set of entities
        objects = [dimtag for dimtag, _ in slabs]
        tools = [dimtag for dimtag, _ in items]
        _, children = occ.fragment(objects, tools)
        occ.synchronize()
        labels = {}
        for (dimtag, label), pieces in zip(slabs + items, children):
            for piece in pieces:
                # Metal and via labels win over the slab they sit in
                if piece in labels and labels[piece][0] != "dielectric":
                    continue
                labels[piece] = label

        # Group volumes by material and surfaces by boundary condition
        groups = {}
        for (dim, tag), label in labels.items():
            groups.setdefault((dim, label), []).append(tag)
        attribute = 1
        materials, pec, impedance, port_attributes = [], [], [], {}
        by_name = {d.name: d for d in stack.dielectrics}
        for (dim, label), tags in sorted(groups.items(), key=lambda item: str(item[0])):
            kind_, name = label
            if dim == 3 and kind_ == "dielectric":
                d = by_name[name]
                materials.append({"Attributes": [attribute], "Permittivity": d.permittivity,
                                  "Conductivity": d.conductivity, "name": name})
            elif dim == 3 and kind_ == "metal":
                materials.append({"Attributes": [attribute], "Permittivity": 1.0,
                                  "Conductivity": stack.conductivity[name], "name": name})
            elif dim == 3 and kind_ == "via":
                via, sigma = name.split(":")
                materials.append({"Attributes": [attribute], "Permittivity": 1.0,
                                  "Conductivity": float(sigma), "name": via})
            elif dim == 2 and kind_ == "sheet":
                if name in ("tie", "ring"):
                    pec.append(attribute)
                else:
                    impedance.append({"Attributes": [attribute], "Rs": stack.sheet_ohm["Metal1"], "name": name})
            elif dim == 2 and kind_ == "strap":
                pec.append(attribute)
            elif dim == 2 and kind_ == "port":
                port_attributes[name] = attribute
            else:
                continue
            gmsh.model.addPhysicalGroup(dim, tags, attribute)
            attribute += 1

        # Absorb at the outer faces above the silicon and leave the silicon's faces natural
        volumes = gmsh.model.getEntities(3)
        outside = gmsh.model.getBoundary(volumes, combined=True, oriented=False)
        absorbing = []
        for dim, tag in outside:
            if gmsh.model.occ.getCenterOfMass(dim, tag)[2] > 0:
                absorbing.append(tag)
        gmsh.model.addPhysicalGroup(2, absorbing, attribute)
        absorbing_attribute = attribute

        # Size the mesh in the metal, along the shield and near the windings
        metal_volumes = [t for (d, t), (k, _) in labels.items() if d == 3 and k in ("metal", "via")]
        sheets = [t for (d, t), (k, _) in labels.items() if d == 2 and k in ("sheet", "port", "strap")]
        fields = gmsh.model.mesh.field
        inner = fields.add("Constant")
        fields.setNumber(inner, "VIn", density.metal)
        fields.setNumber(inner, "VOut", density.far)
        fields.setNumbers(inner, "VolumesList", metal_volumes)
        fields.setNumber(inner, "IncludeBoundary", 1)
        plane = fields.add("Constant")
        fields.setNumber(plane, "VIn", density.shield)
        fields.setNumber(plane, "VOut", density.far)
        fields.setNumbers(plane, "SurfacesList", sheets)
        fields.setNumber(plane, "IncludeBoundary", 1)
        near = fields.add("Box")
        fields.setNumber(near, "VIn", density.near)
        fields.setNumber(near, "VOut", density.far)
        fields.setNumber(near, "XMin", box.left * dbu - 5)
        fields.setNumber(near, "XMax", box.right * dbu + 5)
        fields.setNumber(near, "YMin", box.bottom * dbu - 5)
        fields.setNumber(near, "YMax", box.top * dbu + 5)
        fields.setNumber(near, "ZMin", -5)
        fields.setNumber(near, "ZMax", stack.dielectrics[-2].top + 5)
        fields.setNumber(near, "Thickness", margin)
        smallest = fields.add("Min")
        fields.setNumbers(smallest, "FieldsList", [inner, plane, near])
        fields.setAsBackgroundMesh(smallest)
        for option, value in (("Mesh.MeshSizeExtendFromBoundary", 0), ("Mesh.MeshSizeFromPoints", 0),
                              ("Mesh.MeshSizeFromCurvature", 0), ("Mesh.MshFileVersion", 2.2),
                              ("Mesh.Binary", 1), ("General.NumThreads", threads),
                              ("Mesh.Algorithm", 6), ("Mesh.Algorithm3D", 1)):
            gmsh.option.setNumber(option, value)
        started = time.perf_counter()
        gmsh.model.mesh.generate(3)
        elapsed = time.perf_counter() - started
        mesh = folder / f"{drawing.name}.msh"
        gmsh.write(str(mesh))
        _, nodes, _ = gmsh.model.mesh.getNodes()
        types, elements, _ = gmsh.model.mesh.getElements(3)
        tetrahedra = sum(len(e) for e in elements)
    finally:
        gmsh.finalize()

    ordered = [(index, name, direction, port_attributes[index]) for index, name, direction in ports]
    return Model3d(mesh, materials, pec, impedance, [absorbing_attribute], ordered,
                   {"nodes": len(nodes) // 3, "tetrahedra": tetrahedra, "mesh_s": round(elapsed, 1)})


def _check_foot(drawing, ground, segment, name):
    """Refuse a port or strap whose foot is not on the ring or tie, or whose sheet cuts other metal."""
    import klayout.db as db

    x0, y0, x1, y1 = segment
    line = db.DPath([db.DPoint(x0, y0), db.DPoint(x1, y1)], 0.01).polygon().to_itype(drawing.dbu)
    foot = db.Region(line)
    if not (foot - ground).is_empty():
        raise EmError(f"{drawing.name}: pin {name} is not above the collector ring, so no port can reach ground")
    pin_layer = drawing.pins[name].layer
    for layer in CONDUCTORS:
        if layer != pin_layer and not (drawing.regions[layer] & foot).is_empty():
            raise EmError(f"{drawing.name}: the sheet under pin {name} would cut {layer}")


# Solver

# Cut the error estimator short, because its projection solve takes longer than the field solve
# and no mesh is refined from it
ESTIMATOR = {"EstimatorTol": 1e-2, "EstimatorMaxIts": 20}

SOLVERS = {
    # Factor the complex matrix itself, because the default real coarse solve stalls GMRES in the metal
    "direct": {"Type": "MUMPS", "KSPType": "GMRES", "Tol": 1e-8, "MaxIts": 50, "MGMaxLevels": 1,
               "ComplexCoarseSolve": True, **ESTIMATOR},
}


# Keep interior boundaries uncracked. Palace cracks them by default, which splits each shield
# strip into two one-sided impedance walls that block the coil's field instead of one thin sheet.
MODEL_OPTIONS = {"CrackInternalBoundaryElements": False}


def palace_config(model, folder, order=1, solver="direct"):
    """Palace driven configuration of one model."""
    materials = [{key: value for key, value in m.items() if key != "name"} for m in model.materials]
    boundaries = {
        "Absorbing": {"Attributes": model.absorbing, "Order": 1},
        "LumpedPort": [{"Index": index, "R": 50.0, "Excitation": index, "Attributes": [attribute],
                        "Direction": direction} for index, _, direction, attribute in model.ports],
    }
    if model.pec:
        boundaries["PEC"] = {"Attributes": model.pec}
    if model.impedance:
        boundaries["Impedance"] = [{"Attributes": i["Attributes"], "Rs": i["Rs"]} for i in model.impedance]
    return {
        "Problem": {"Type": "Driven", "Verbose": 2, "Output": str(Path(folder) / "postpro")},
        "Model": {"Mesh": str(model.mesh), "L0": 1e-6, **MODEL_OPTIONS},
        "Domains": {"Materials": materials},
        "Boundaries": boundaries,
        "Solver": {
            "Order": order,
            "Device": "CPU",
            "Driven": {"Samples": [{"Type": "Point", "Freq": list(FREQUENCIES_GHZ)}], "Save": []},
            "Linear": SOLVERS[solver],
        },
    }


def _tree(root):
    """Process ids of root and all its descendants, with their resident memory (kB)."""
    parents = {}
    memory = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            stat = Path(f"/proc/{entry}/stat").read_text()
            parents[int(entry)] = int(stat.rsplit(")", 1)[1].split()[1])
            for line in Path(f"/proc/{entry}/status").read_text().splitlines():
                if line.startswith("VmRSS:"):
                    memory[int(entry)] = int(line.split()[1])
        except (OSError, ValueError, IndexError):
            continue
    family = {root}
    grew = True
    while grew:
        grew = False
        for pid, parent in parents.items():
            if parent in family and pid not in family:
                family.add(pid)
                grew = True
    return {pid: memory.get(pid, 0) for pid in family}


def run_palace(config_path, log_path, processes=4):
    """Run Palace, watch the memory of all its ranks and return (seconds, peak GB)."""
    command = ["palace", "-np", str(processes), str(config_path)]
    started = time.perf_counter()
    peak = 0
    with open(log_path, "w") as log:
        solver = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT,
                                  cwd=Path(config_path).parent, start_new_session=True)
        while solver.poll() is None:
            family = _tree(solver.pid)
            peak = max(peak, sum(family.values()))
            if peak > MEMORY_LIMIT_GB * 1024 * 1024:
                for pid in family:
                    try:
                        os.kill(pid, signal.SIGTERM)
                    except ProcessLookupError:
                        pass
                solver.wait()
                raise EmError(f"solver passed {MEMORY_LIMIT_GB:g} GB and was stopped, see {log_path}")
            time.sleep(1)
    elapsed = time.perf_counter() - started
    text = Path(log_path).read_text(errors="replace")
    if solver.returncode != 0:
        raise EmError(f"palace exited with {solver.returncode}, see {log_path}")
    if re.search(r"GMRES solver did NOT converge|Linear solver did not converge", text, re.IGNORECASE):
        raise EmError(f"a linear solve did not converge, see {log_path}")
    return elapsed, peak / 1024 / 1024


def read_s(postpro, count):
    """S matrices (one a frequency) from Palace's port-S.csv."""
    path = Path(postpro) / "port-S.csv"
    if not path.exists():
        raise EmError(f"{path} not written")
    with open(path) as handle:
        rows = list(csv.reader(handle))
    header = [h.strip() for h in rows[0]]
    body = [[float(v) for v in row] for row in rows[1:] if row]
    frequency = np.array([row[0] for row in body]) * 1e9
    s = np.zeros((len(body), count, count), dtype=complex)
    seen = set()
    for column, name in enumerate(header):
        match = re.match(r"\|S\[(\d+)\]\[(\d+)\]\| \(dB\)", name)
        if not match:
            continue
        i, j = int(match[1]) - 1, int(match[2]) - 1
        phase = header.index(f"arg(S[{i + 1}][{j + 1}]) (deg.)")
        for k, row in enumerate(body):
            s[k, i, j] = 10 ** (row[column] / 20) * np.exp(1j * np.radians(row[phase]))
        seen.add((i, j))
    if len(seen) != count * count:
        raise EmError(f"{path}: {len(seen)} of {count * count} S parameters")
    if not np.allclose(frequency, np.array(FREQUENCIES_GHZ) * 1e9):
        raise EmError(f"{path}: frequencies {frequency / 1e9} GHz, expected {FREQUENCIES_GHZ}")
    return frequency, s


def s_to_z(s, z0=50.0):
    eye = np.eye(s.shape[-1])
    return np.array([z0 * np.linalg.solve(eye - m, eye + m) for m in s])


# Figures

def one_port(z, frequency):
    """L (nH) and Q of a one-port impedance."""
    omega = 2 * math.pi * frequency
    return z.imag / omega * 1e9, z.imag / z.real


def balun_figures(z4, frequency):
    """Figures of a balun from its Z matrix on prim, sp, sn and ct against ground, ref grounded."""
    omega = 2 * math.pi * frequency

    # Open ct and read each winding alone with the other open
    z = z4[:3, :3]
    zp = z[0, 0]
    zs = z[1, 1] - z[1, 2] - z[2, 1] + z[2, 2]
    zm = z[1, 0] - z[2, 0]
    lp, ls, m = zp.imag / omega, zs.imag / omega, zm.imag / omega
    result = {"Lp": lp * 1e9, "Ls": ls * 1e9, "k": m / math.sqrt(lp * ls),
              "Qp": zp.imag / zp.real, "Qs": zs.imag / zs.real}

    # Ground ct for the three-port
    y3 = np.linalg.inv(z4)[:3, :3]
    eye = np.eye(3)
    s3 = (eye - 50 * y3) @ np.linalg.inv(eye + 50 * y3)
    result["IL"] = float(mixedmode.il_min_db(s3[None])[0])
    amplitude, phase = mixedmode.imbalance(s3[None])
    result["amplitude"] = float(amplitude[0])
    result["phase"] = float(phase[0])
    return result


def lumped_z(passive, nodes, grounded, frequency):
    """Z matrix of a lumped model between named nodes and ground."""
    free, y = passive.admittance(frequency, grounded)
    ports = [free.index(n) for n in nodes]
    others = [k for k in range(len(free)) if k not in ports]
    ypp = y[np.ix_(ports, ports)]
    if others:
        ypp = ypp - y[np.ix_(ports, others)] @ np.linalg.solve(y[np.ix_(others, others)], y[np.ix_(others, ports)])
    return np.linalg.inv(ypp)


def lumped_figures(passive, kind):
    rows = {}
    for f in np.array(FREQUENCIES_GHZ) * 1e9:
        if kind == "inductor":
            z = passive.impedance("a", "b", ("sub",), frequency=f)
            l, q = one_port(z, f)
            rows[f] = {"L": l, "Q": q}
        else:
            z4 = lumped_z(passive, ("prim", "sp", "sn", "ct"), ("ref", "sub"), f)
            rows[f] = balun_figures(z4, f)
    return rows


def solver_figures(s, kind, frequency):
    rows = {}
    z = s_to_z(s)
    for k, f in enumerate(frequency):
        if kind == "inductor":
            zd = z[k, 0, 0] - z[k, 0, 1] - z[k, 1, 0] + z[k, 1, 1]
            l, q = one_port(zd, f)
            rows[f] = {"L": l, "Q": q}
        else:
            rows[f] = balun_figures(z[k], f)
    return rows


# Runs

def _commit():
    try:
        text = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
        return text + ("+" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def unknowns(log):
    """Nedelec unknowns of the solved system from a Palace log, or None."""
    match = re.search(r"ND \(p = \d+\):\s*(\d+)", log)
    return int(match[1]) if match else None


def solve(passive, substrate, density, drawings, runs, processes, order, reuse_only=False):
    """Mesh and solve one case, or reuse its finished run; return its record."""
    folder = Path(runs) / passive / substrate / f"mesh{density.name}"
    record_path = folder / "record.json"
    gds = Path(drawings) / f"{passive}.gds"
    if record_path.exists():
        record = json.loads(record_path.read_text())
        if (record.get("gds_mtime") == gds.stat().st_mtime and record.get("order") == order
                and record.get("density") == density.__dict__ and record.get("model") == MODEL_OPTIONS):
            print(f"  reuse {record_path}")
            return record
    if reuse_only:
        raise EmError(f"no finished run in {folder}")
    outer, kind = footprint(passive)
    stack = read_stack()
    drawing = read_drawing(gds, passive)
    print(f"  mesh {passive} {substrate} mesh {density.name}", flush=True)
    model = build_model(drawing, stack, kind, substrate, outer, density, folder, threads=processes)
    print(f"  {model.counts['tetrahedra']} tetrahedra, {model.counts['nodes']} nodes "
          f"in {model.counts['mesh_s']} s", flush=True)
    config = palace_config(model, folder, order, density.solver)
    config_path = folder / "palace.json"
    config_path.write_text(json.dumps(config, indent=2))
    print(f"  solve with palace -np {processes}", flush=True)
    seconds, peak = run_palace(config_path, folder / "palace.log", processes)
    log = (folder / "palace.log").read_text(errors="replace")
    frequency, s = read_s(folder / "postpro", len(model.ports))
    record = {
        "passive": passive, "substrate": substrate, "mesh": density.name, "order": order,
        "density": density.__dict__, "model": MODEL_OPTIONS, "counts": model.counts, "solve_s": round(seconds, 1),
        "peak_gb": round(peak, 2), "processes": processes, "commit": _commit(),
        "command": f"palace -np {processes} {config_path}", "gds_mtime": gds.stat().st_mtime,
        "unknowns": unknowns(log),
        "ports": [name for _, name, _, _ in model.ports],
        "s_re": s.real.tolist(), "s_im": s.imag.tolist(), "frequency": frequency.tolist(),
    }
    record_path.write_text(json.dumps(record, indent=1))
    print(f"  solved in {seconds:.0f} s, peak {peak:.2f} GB", flush=True)
    return record


def compare(passive, substrate, records, kind):
    """Table rows of one passive and substrate: model, both meshes, change and difference."""
    model = lumped_figures(cli.load_geometry(ROOT / "passives" / f"{passive}.toml")
                           if substrate == "shield" else _bare(passive), kind)
    solved = {}
    for name, record in records.items():
        s = np.array(record["s_re"]) + 1j * np.array(record["s_im"])
        solved[name] = solver_figures(s, kind, np.array(record["frequency"]))
    rows = []
    figures = ["L", "Q"] if kind == "inductor" else ["Lp", "Ls", "k", "Qp", "Qs", "IL", "amplitude", "phase"]
    for figure in figures:
        for f in np.array(FREQUENCIES_GHZ) * 1e9:
            first = solved.get("1", {}).get(f, {}).get(figure)
            second = solved.get("2", {}).get(f, {}).get(figure)
            value = model[f][figure]
            rows.append(_row(passive, substrate, figure, f, value, first, second))
    return rows, model, solved


def _bare(passive):
    path = ROOT / "passives" / f"{passive}.toml"
    data = tomllib.loads(path.read_text())
    return cli.make(data["name"], data["style"], data["outer_um"], data["width_um"], data["spacing_um"],
                    data["turns"], data["segments"], data.get("metal", "TopMetal2"),
                    data.get("crossing", "TopMetal1"), "bare")


def _row(passive, substrate, figure, frequency, model, first, second):
    change = difference = None
    finest = second if second is not None else first
    if first is not None and second is not None:
        change = _relative(figure, second, first)
    if finest is not None:
        difference = _relative(figure, model, finest)
    flag = ""
    limit = LIMITS.get(figure[0] if figure[0] in "LQ" else figure)
    if abs(frequency - 2.45e9) < 1 and difference is not None and limit is not None and abs(difference) > limit:
        flag = "over"
    return {"passive": passive, "substrate": substrate, "figure": figure, "ghz": frequency / 1e9,
            "model": model, "mesh1": first, "mesh2": second, "change": change, "difference": difference,
            "flag": flag}


def _relative(figure, value, reference):
    # k, loss and imbalance compare as differences, L and Q as ratios
    if figure in ("k", "IL", "amplitude", "phase"):
        return value - reference
    return value / reference - 1


UNITS = {"L": "nH", "Lp": "nH", "Ls": "nH", "IL": "dB", "amplitude": "dB", "phase": "deg"}


def _format(value, figure, relative=False):
    if value is None:
        return "not run"
    if relative:
        if figure in ("k", "IL", "amplitude", "phase"):
            return f"{value:+.3f}"
        return f"{100 * value:+.1f} %"
    return f"{value:.3f}" if figure in ("L", "Lp", "Ls", "k", "IL", "amplitude") else f"{value:.2f}"


def write_table(rows, records, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    fields = ["passive", "substrate", "figure", "ghz", "model", "mesh1", "mesh2", "change", "difference", "flag"]
    with open(out / "em_table.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("" if row[key] is None else row[key]) for key in fields})
    lines = ["| passive | substrate | figure | GHz | model | solver mesh 1 | solver mesh 2 | change | model against mesh 2 | flag |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        figure = row["figure"] + (f" ({UNITS[row['figure']]})" if row["figure"] in UNITS else "")
        lines.append(f"| {row['passive']} | {row['substrate']} | {figure} | {row['ghz']:g} | "
                     f"{_format(row['model'], row['figure'])} | {_format(row['mesh1'], row['figure'])} | "
                     f"{_format(row['mesh2'], row['figure'])} | {_format(row['change'], row['figure'], True)} | "
                     f"{_format(row['difference'], row['figure'], True)} | {row['flag']} |")
    lines += ["", "| passive | substrate | mesh | tetrahedra | nodes | unknowns | mesh time (s) | solve time (s) | "
              "peak memory (GB) | ranks | commit |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for record in records:
        counts = record["counts"]
        count = record.get("unknowns")
        # Read the count again from the log for records written before it was parsed
        log = Path(record["command"].split()[-1]).parent / "palace.log"
        if not isinstance(count, int) and log.exists():
            count = unknowns(log.read_text(errors="replace"))
        lines.append(f"| {record['passive']} | {record['substrate']} | {record['mesh']} | {counts['tetrahedra']} | "
                     f"{counts['nodes']} | {count if count else 'not read'} | {counts['mesh_s']} | {record['solve_s']} | "
                     f"{record['peak_gb']} | {record['processes']} | {record['commit']} |")
    text = "\n".join(lines) + "\n"
    (out / "em_table.md").write_text(text)
    return text


def plot(passive, kind, results, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures = ("L", "Q") if kind == "inductor" else ("Lp", "Qp", "Ls", "Qs")
    fig, axes = plt.subplots(1, len(figures), figsize=(3.2 * len(figures), 3.2))
    ghz = np.array(FREQUENCIES_GHZ)
    for axis, figure in zip(axes, figures):
        for (substrate, model, solved), style in zip(results, ("-", "--")):
            axis.plot(ghz, [model[f * 1e9][figure] for f in ghz], "k" + style, label=f"model, {substrate}")
            for mesh, marker in (("1", "s"), ("2", "o")):
                if mesh in solved:
                    axis.plot(ghz, [solved[mesh][f * 1e9][figure] for f in ghz], marker, linestyle=style,
                              fillstyle="none", label=f"Palace mesh {mesh}, {substrate}")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(figure + (" (nH)" if figure.startswith("L") else ""))
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=6)
    fig.suptitle(passive, fontsize=9)
    fig.tight_layout()
    Path(out).mkdir(parents=True, exist_ok=True)
    target = Path(out) / f"{passive}_em.png"
    fig.savefig(target, dpi=110)
    plt.close(fig)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunba.passives.em")
    parser.add_argument("--drawings", default=str(ROOT / "build" / "passives"), help="folder of the passives' GDS")
    parser.add_argument("--runs", default=str(ROOT / "build" / "em" / "runs"), help="folder for meshes and solver runs")
    parser.add_argument("--out", default=str(ROOT / "build" / "em"))
    parser.add_argument("--passive", action="append", choices=PASSIVES, help="passive to run, all when not given")
    parser.add_argument("--substrate", action="append", choices=SUBSTRATES)
    parser.add_argument("--mesh", action="append", choices=sorted(DENSITIES))
    parser.add_argument("--processes", type=int, default=4)
    parser.add_argument("--order", type=int, default=1)
    parser.add_argument("--reuse-only", action="store_true", help="tabulate finished runs and solve nothing")
    arguments = parser.parse_args(argv)

    passives = arguments.passive or list(PASSIVES)
    substrates = arguments.substrate or list(SUBSTRATES)
    meshes = arguments.mesh or sorted(DENSITIES)
    rows, records, failures = [], [], []
    for passive in passives:
        _, kind = footprint(passive)
        results = []
        for substrate in substrates:
            done = {}
            for mesh in meshes:
                print(f"{passive} {substrate} mesh {mesh}", flush=True)
                try:
                    record = solve(passive, substrate, DENSITIES[mesh], arguments.drawings, arguments.runs,
                                   arguments.processes, arguments.order, arguments.reuse_only)
                except (EmError, OSError, ValueError) as error:
                    print(f"  FAILED: {error}", flush=True)
                    failures.append(f"{passive} {substrate} mesh {mesh}: {error}")
                    continue
                done[mesh] = record
                records.append(record)
            if not done:
                continue
            table, model, solved = compare(passive, substrate, done, kind)
            rows += table
            results.append((substrate, model, solved))
        if results:
            print(f"wrote {plot(passive, kind, results, arguments.out)}")
    text = write_table(rows, records, arguments.out)
    print(text)
    for row in rows:
        if row["flag"]:
            print(f"FLAG {row['passive']} {row['substrate']} {row['figure']} at 2.45 GHz: model "
                  f"{_format(row['model'], row['figure'])}, solver {_format(row['mesh2'] if row['mesh2'] is not None else row['mesh1'], row['figure'])}")
    for failure in failures:
        print(f"NOT RUN {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
