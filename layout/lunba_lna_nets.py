"""Lunba assembly nets"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from lunba_lna import METALS, VIAS, LAYERS  # noqa: E402

# The blocks are held to their own schematics by their own LVS, and signoff
# can't extract a coil, so each block here is a box with its labelled pins as
# terminals, and only the wires between them are traced.
ROUTES = "lunba_lna_routes"
COILS = ("lunba_balun", "lunba_ldeg", "lunba_lload")
DEVICE_LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0)}


def subckts(paths):
    """Port list of every .subckt in the given netlists."""
    ports = {}
    for path in paths:
        text = open(path).read()
        text = re.sub(r"\n\+", " ", text)
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def instances(path, top):
    """Instance name, nets and subcircuit of every X line of the top subcircuit."""
    rows, inside = [], False
    for line in open(path).read().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == top:
            inside, pins = True, words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            rows.append((words[0], words[1:-1], words[-1]))
    return pins, rows


def region(layout, cell, name, trans=db.ICplxTrans()):
    number, datatype = LAYERS[name] if name in LAYERS else DEVICE_LAYERS[name]
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))
    return shapes.transformed(trans).merged()


def own(layout, cell, name, datatype=None):
    # shapes of the cell itself, not of its instances
    number, default = LAYERS[name]
    return db.Region(cell.shapes(layout.layer(number, default if datatype is None else datatype))).merged()


def labels(layout, cell, trans):
    """(text, metal, point) of every label on a metal's text layer, top cell only."""
    found = []
    for name in METALS:
        number, _ = LAYERS[name]
        for shape in cell.shapes(layout.layer(number, 25)).each():
            if shape.is_text():
                found.append((shape.text.string, name, trans * shape.text.trans.disp.to_p()))
    return found


class Groups:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def check(gds, schematic, netlists):
    """Problems found, and each net's wires by metal, in the assembly's coordinates."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell("lunba_lna")
    ports = subckts(netlists)
    pins, rows = instances(schematic, "lunba_lna")
    by_cell = {cell: (name, nets) for name, nets, cell in rows}
    problems = []

    # collect each placed block's terminals and drawn metal
    blocks, terminals = [], []
    wires = {name: db.Region() for name in METALS + VIAS}
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        trans = instance.cplx_trans
        if cell.name == ROUTES:
            for name in wires:
                wires[name] += region(layout, cell, name, trans)
            continue
        if cell.name not in by_cell:
            problems.append(f"{cell.name} is placed but not in the schematic")
            continue
        name, nets = by_cell[cell.name]
        mapping = dict(zip(ports[cell.name], nets))
        metal = {layer: region(layout, cell, layer, trans) for layer in METALS}
        blocks.append((cell.name, trans, metal))
        # A label's terminal is its whole polygon, unless that polygon holds
        # another port too, as a coil's winding does; then only its pin box.
        found = labels(layout, cell, trans)
        owners = {}
        for text, layer, point in found:
            probe = db.Region(db.Box(point, point).enlarged(1, 1))
            for polygon in metal[layer].interacting(probe).each():
                owners.setdefault((layer, str(polygon)), set()).add(text)
        for text, layer, point in found:
            if text not in mapping:
                problems.append(f"{cell.name}: label {text} is no port of {cell.name}")
                continue
            probe = db.Region(db.Box(point, point).enlarged(1, 1))
            piece = metal[layer].interacting(probe)
            if piece.is_empty():
                problems.append(f"{cell.name}: label {text} lies on no {layer}")
                continue
            if any(len(owners.get((layer, str(polygon)), ())) > 1 for polygon in piece.each()):
                number, _ = LAYERS[layer]
                boxes = db.Region(cell.begin_shapes_rec(layout.layer(number, 2))).transformed(trans)
                piece = boxes.interacting(probe).merged()
                if piece.is_empty():
                    problems.append(f"{cell.name}: label {text} shares its {layer} and has no pin box")
                    continue
            terminals.append(((name, text), mapping[text], layer, piece))

    # add the top cell's own pins
    for shape_net, layer, point in labels(layout, top, db.ICplxTrans()):
        piece = own(layout, top, layer).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        terminals.append((("pin", shape_net), shape_net, layer, piece))
        if shape_net not in pins:
            problems.append(f"top pin {shape_net} is no port of lunba_lna")
    for layer in METALS:
        wires[layer] += own(layout, top, layer)

    # find wires that touch a block's metal away from its terminals
    for cell_name, _, metal in blocks:
        for layer in METALS:
            inner = metal[layer]
            for key, _, terminal_layer, piece in terminals:
                if terminal_layer == layer:
                    inner = inner - piece
            touched = wires[layer] & inner
            if not touched.is_empty():
                box = touched.bbox().to_dtype(layout.dbu)
                problems.append(f"a {layer} wire touches {cell_name} away from its pins at {box}")

    # trace the wires and terminals through the vias
    groups = Groups()
    merged = {layer: wires[layer].dup() for layer in METALS}
    for key, net, layer, piece in terminals:
        merged[layer] += piece
    pieces = {layer: list(merged[layer].merged().each()) for layer in METALS}
    for index, via in enumerate(VIAS):
        below, above = METALS[index], METALS[index + 1]
        for polygon in wires[via].merged().each():
            touching = [(layer, k) for layer in (below, above) for k, piece in enumerate(pieces[layer])
                        if piece.touches(polygon.bbox())]
            for key in touching[1:]:
                groups.join(touching[0], key)
            if not any(layer == below for layer, _ in touching) or not any(layer == above for layer, _ in touching):
                problems.append(f"a {via} at {polygon.bbox().to_dtype(layout.dbu)} lands on one side only")

    # give every terminal its piece
    nets = {}
    for key, net, layer, piece in terminals:
        groups.find(key)
        for k, polygon in enumerate(pieces[layer]):
            if not (db.Region(polygon) & piece).is_empty():
                groups.join(key, (layer, k))
        nets.setdefault(net, set()).add(key)

    # compare the traced nets with the schematic
    owner = {}
    for key, net, _, _ in terminals:
        root = groups.find(key)
        if owner.setdefault(root, net) != net:
            problems.append(f"nets {owner[root]} and {net} are shorted (at {key[0]} {key[1]})")
    for net, keys in sorted(nets.items()):
        roots = {groups.find(key) for key in keys}
        if len(roots) > 1:
            parts = sorted(" ".join(sorted(f"{a}.{b}" for a, b in keys if groups.find((a, b)) == root))
                           for root in roots)
            problems.append(f"net {net} is open, in {len(roots)} pieces: " + " | ".join(parts))
        print(f"lunba_lna_nets: {net}: {len(keys)} pins in {len(roots)} piece(s)")
    for net in pins:
        if net not in nets:
            problems.append(f"port {net} has no pin in the top cell")

    # keep devices from under a coil, and every pin on the cell's edge
    edge = top.bbox()
    coils = db.Region()
    for cell_name, trans, metal in blocks:
        if cell_name in COILS:
            coils += db.Region(layout.cell(cell_name).bbox().transformed(trans))
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        if cell.name in COILS or cell.name == ROUTES:
            continue
        for layer in DEVICE_LAYERS:
            inside = region(layout, cell, layer, instance.cplx_trans) & coils
            if not inside.is_empty():
                problems.append(f"{cell.name}: {layer} under a coil at {inside.bbox().to_dtype(layout.dbu)}")
    for key, net, layer, piece in terminals:
        if key[0] == "pin":
            box = piece.bbox()
            if not (box.left == edge.left or box.right == edge.right or box.bottom == edge.bottom
                    or box.top == edge.top):
                problems.append(f"pin {net} on {layer} is not on the cell's edge")
    # collect each net's wires, without the blocks' terminals
    routed = {}
    for (layer, k), root in ((key, groups.find(key)) for key in list(groups.parent) if isinstance(key[1], int)):
        if root in owner:
            part = db.Region(pieces[layer][k]) & wires[layer]
            routed.setdefault(owner[root], {}).setdefault(layer, db.Region()).insert(part)
    return problems, routed


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: lunba_lna_nets.py LNA.gds lunba_lna.spice NETLIST...")
    found, _ = check(sys.argv[1], sys.argv[2], sys.argv[3:])
    for problem in found:
        print("lunba_lna_nets: FAIL " + problem)
    print("lunba_lna_nets: %s" % ("PASS" if not found else "%d problems" % len(found)))
    sys.exit(1 if found else 0)
