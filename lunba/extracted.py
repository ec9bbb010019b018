# Drawn cells from Magic's fingers

import argparse
import json
import re
import sys
from collections import Counter, defaultdict

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# Magic's junction figures are per finger, so the merged device leaves them
# out and the kit computes them from w and ng.
JUNCTION = ("as", "ad", "ps", "pd")


class MergeError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def micron(metres):
    return "%gu" % round(metres * 1e6, 6)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_magic(text):
    """Ports, devices (fingers) and capacitors of one flat subcircuit."""
    ports = None
    fingers = []
    capacitors = []
    ended = False
    for line in logical_lines(text):
        lower = line.lower()
        if not line or line.startswith("*"):
            continue
        if ended:
            raise MergeError(f"line after .ends: {line!r}")
        if lower.startswith(".subckt"):
            if ports is not None:
                raise MergeError("more than one .subckt")
            words = line.split()
            if len(words) < 2:
                raise MergeError(f"unreadable .subckt line: {line!r}")
            ports = (words[1], words[2:])
        elif lower.startswith(".ends"):
            ended = True
        elif ports is None:
            raise MergeError(f"line before .subckt: {line!r}")
        elif lower.startswith("x"):
            words = line.split()
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) != 5:
                raise MergeError(f"a device needs four nets and a model: {line!r}")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, text_value = word.partition("=")
                    parameters[key.lower()] = text_value
            fingers.append({"name": words[0], "nets": positional[:4], "model": positional[4],
                            "parameters": parameters})
        elif lower.startswith("c"):
            words = line.split()
            if len(words) != 4:
                raise MergeError(f"a capacitor needs two nets and a value: {line!r}")
            value(words[3])
            capacitors.append(line)
        else:
            raise MergeError(f"unexpected line: {line!r}")
    if ports is None or not ended:
        raise MergeError("no complete .subckt")
    return ports, fingers, capacitors


def group_key(drain, gate, source, bulk, model, width, length):
    # Drain and source are interchangeable, and Magic turns every other finger.
    channel = tuple(sorted((drain, source)))
    return (channel, gate, bulk, model.lower(), round(width * 1e9), round(length * 1e9))


def describe(key):
    channel, gate, bulk, model, width, length = key
    return "%s d/s %s g %s b %s, finger %g x %g um" % (model, "/".join(channel), gate, bulk,
                                                        width / 1e3, length / 1e3)


def finger_key(finger):
    parameters = finger["parameters"]
    for name in ("w", "l"):
        if name not in parameters:
            raise MergeError(f"{finger['name']} has no {name}")
    if value(parameters.get("ng", "1")) != 1 or value(parameters.get("m", "1")) != 1:
        raise MergeError(f"{finger['name']} is not a single finger")
    return group_key(*finger["nets"], finger["model"], value(parameters["w"]), value(parameters["l"]))


def cell_key(cell):
    width = cell["w_um"] * 1e-6 / cell["ng"]
    return group_key(*cell["nets"], cell["model"], width, cell["l_um"] * 1e-6)


def merge(text, cells):
    """Netlist text with one device per drawn cell; raises MergeError unless the fingers add up."""
    (name, ports), fingers, capacitors = parse_magic(text)

    # count Magic's fingers and the drawn cells' fingers by kind and nets
    found = defaultdict(list)
    for finger in fingers:
        found[finger_key(finger)].append(finger)
    wanted = defaultdict(list)
    for cell in cells:
        wanted[cell_key(cell)].append(cell)
    problems = []
    for key in sorted(set(found) | set(wanted)):
        have = len(found.get(key, []))
        need = sum(cell["ng"] for cell in wanted.get(key, []))
        if have != need:
            problems.append("%s: %d fingers extracted, %d drawn" % (describe(key), have, need))
    if problems:
        raise MergeError("fingers do not add up to the drawn cells:\n  " + "\n  ".join(problems))

    # take the flags that every finger of a group shares
    shared = {}
    for key, group in found.items():
        flags = Counter(tuple(sorted((k, v) for k, v in finger["parameters"].items()
                                     if k not in JUNCTION + ("w", "l", "ng", "m")))
                        for finger in group)
        if len(flags) != 1:
            raise MergeError("%s: fingers differ in %s" % (describe(key), sorted(flags)))
        shared[key] = dict(next(iter(flags)))

    # write the drawn cells in their own order
    # A shorted dummy is left out, as LVS drops it: it carries nothing, and
    # its PSP instance only slows every run.
    devices = []
    dummies = 0
    for cell in cells:
        flags = shared[cell_key(cell)]
        rfmode = int(value(flags.get("rfmode", "0")))
        if cell["rfmode"] is not None and cell["rfmode"] != rfmode:
            raise MergeError("%s: drawn with rfmode=%s, extracted with rfmode=%d"
                             % (cell["name"], cell["rfmode"], rfmode))
        if len(set(cell["nets"])) == 1:
            dummies += 1
            continue
        words = [cell["name"]] + cell["nets"] + [cell["model"]]
        words += ["w=" + micron(cell["w_um"] * 1e-6), "l=" + micron(cell["l_um"] * 1e-6), "ng=%d" % cell["ng"]]
        words += ["%s=%s" % item for item in sorted(flags.items())]
        devices.append(" ".join(words))

    lines = ["* %s, extracted by Magic, one device per drawn cell" % name,
             ".subckt %s %s" % (name, " ".join(ports))]
    lines += devices + capacitors + [".ends %s" % name]
    counts = {"fingers": len(fingers), "devices": len(devices), "dummies": dummies, "capacitors": len(capacitors)}
    return "\n".join(lines) + "\n", counts


def wiring_farads(text):
    return sum(value(line.split()[3]) for line in logical_lines(text) if line[:1].lower() == "c")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge Magic's fingers into the drawn cells")
    parser.add_argument("magic", help="Magic's flat netlist")
    parser.add_argument("cells", help="drawn cells written by the layout script")
    parser.add_argument("out", help="netlist to write")
    args = parser.parse_args(argv)

    with open(args.magic) as handle:
        text = handle.read()
    with open(args.cells) as handle:
        cells = json.load(handle)["devices"]
    print("extracted: merging %s against %d drawn cells" % (args.magic, len(cells)))
    try:
        merged, counts = merge(text, cells)
    except MergeError as error:
        print("extracted: refused: %s" % error, file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(merged)
    print("extracted: %d fingers into %d devices and %d shorted dummies left out, %d capacitors of %.1f fF kept"
          % (counts["fingers"], counts["devices"], counts["dummies"], counts["capacitors"],
             wiring_farads(merged) * 1e15))
    print("extracted: wrote %s" % args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
