# Lunba datasheet plots and tables

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

from lunba import measure, mixedmode  # noqa: E402
from lunba.passives import lumped  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lunba.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
MODES = {"hg": "high gain", "lg": "low gain"}
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green", "ss_cold": "tab:purple",
           "ss_hot_rc_fast": "tab:orange"}
LINES = {"hg": "-", "lg": "--"}
BAND_HZ = measure.BAND_HZ

# plot size, 640 x 400 pixels
FIGURE_INCHES = (6.4, 4.0)
DPI = 100

# S11 view around the band, from the sp bench's wide sweep
S11_VIEW_HZ = (1.0e9, 4.0e9)

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(\w+)((?: \w+=[-+.\w]+)*)(?: sample (\d+))?$")
TWOTONE_KEYS = ("iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm", "slope_fundamental", "slope_im3",
                "offset_fundamental_db", "offset_im3_db")
TWOTONE_HEADER = ["level_dbm", "fundamental_dbv", "im3_lower_dbv", "im3_upper_dbv"]

# The fitted lines must cross between the two sidebands' intercepts, within rounding
INTERCEPT_TOLERANCE_DB = 0.05

# Signoff heads each cell with its name, and an extracted one with the tool that extracted it.
DRAWN = {"lunba_core": "core", "lunba_match": "match", "lunba_tank": "tank", "lunba_bias": "bias",
         "lunba_attenuator": "attenuator", "lunba_lna_routes": "routes"}
EXTRACTED_BY = (", extracted by Magic", ", extracted by the project")


class DatasheetError(ValueError):
    pass


@dataclass
class Entry:
    corner: str
    sample: int | None
    value: float
    conditions: str = ""

    @property
    def where(self):
        place = f"{self.corner} {self.conditions}" if self.conditions else self.corner
        return place if self.sample is None else f"{place}, sample {self.sample}"

    @property
    def folder(self):
        # signoff names a run at set conditions corner_temp_85_vdd_1.32
        place = self.corner + "".join(f"_{name}_{value}" for name, value in
                                      (condition.split("=") for condition in self.conditions.split()))
        return place if self.sample is None else f"{place}_sample_{self.sample}"


def progress(text):
    print(text, file=sys.stderr)


def project_path(path):
    path = Path(path)
    return path if path.is_absolute() else ROOT / path


def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path


# Configuration

def load_rows(config):
    """Return the [[spec]] rows of a configuration, included files first."""
    def read(path, seen):
        path = need_file(path)
        if path in seen:
            raise DatasheetError(f"{path}: included twice")
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        includes = data.get("include", [])
        if isinstance(includes, str):
            includes = [includes]
        rows = []
        for include in includes:
            rows += read(ROOT / include, seen)
        return rows + data.get("spec", [])

    rows = read(Path(config), set())
    names = set()
    for row in rows:
        for key in ("name", "figure"):
            if key not in row:
                raise DatasheetError(f"{config}: a [[spec]] row has no {key}")
        if row["name"] in names:
            raise DatasheetError(f"{config}: row {row['name']} appears twice")
        names.add(row["name"])
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{config}: row {row['name']} has no limit")

        # Only every-sample rows are judged here
        if "statistic" in row:
            raise DatasheetError(f"{config}: row {row['name']} has a statistic, which the datasheet cannot judge")
    return rows


def bench_of(row):
    return row["figure"].split(".", 1)[0]


# Run files

def read_values(path, rows):
    """Return the values of every row, keyed by row name."""
    path = need_file(path)
    units = {row["name"]: row.get("unit", "") for row in rows}
    values = {row["name"]: [] for row in rows}
    seen = set()
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit, _ = line
        if name not in values:
            raise DatasheetError(f"{path}:{number}: row {name!r} is not in the configuration")
        match = WHERE.match(where)
        if not match:
            raise DatasheetError(f"{path}:{number}: unreadable place {where!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        if unit != units[name]:
            raise DatasheetError(f"{path}:{number}: unit {unit!r} of row {name}, expected {units[name]!r}")
        if (name, where) in seen:
            raise DatasheetError(f"{path}:{number}: row {name} at {where} appears twice")
        seen.add((name, where))
        sample = int(match.group(3)) if match.group(3) else None
        values[name].append(Entry(match.group(1), sample, value, match.group(2).strip()))
    return values


def read_report(path):
    path = need_file(path)
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("name", "version", "verdict", "inputs", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if "spec" not in report["checks"] or "items" not in report["checks"]["spec"]:
        raise DatasheetError(f"{path}: no spec check with items")
    return report


def read_twotone(path):
    """Return the header figures and the columns of one two-tone file."""
    path = need_file(path)
    figures = {}
    header = None
    data = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("#"):
            if header is not None:
                raise DatasheetError(f"{path}:{number}: figure line after the header")
            name, _, text = line[1:].partition("=")
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: unreadable figure line {line!r}")
            figures[name.strip()] = value
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            if fields != TWOTONE_HEADER:
                raise DatasheetError(f"{path}:{number}: header is not {','.join(TWOTONE_HEADER)}")
            header = fields
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unreadable number in {line!r}") from None
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise DatasheetError(f"{path}:{number}: expected {len(header)} finite numbers")
        data.append(row)

    missing = [key for key in TWOTONE_KEYS if key not in figures]
    if missing:
        raise DatasheetError(f"{path}: missing {', '.join(missing)}")
    if len(data) < 3:
        raise DatasheetError(f"{path}: fewer than three levels")
    table = np.array(data)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: levels do not rise")

    # Check the fitted lines against the intercepts they came from
    crossing = (figures["offset_fundamental_db"] - figures["offset_im3_db"]) / 2
    low = min(figures["iip3_lower_dbm"], figures["iip3_upper_dbm"]) - INTERCEPT_TOLERANCE_DB
    high = max(figures["iip3_lower_dbm"], figures["iip3_upper_dbm"]) + INTERCEPT_TOLERANCE_DB
    if not low <= crossing <= high:
        raise DatasheetError(f"{path}: the fitted lines cross at {crossing:.2f} dBm, outside the "
                             f"sidebands' intercepts {figures['iip3_lower_dbm']:.2f} and "
                             f"{figures['iip3_upper_dbm']:.2f} dBm")
    figures["crossing_dbm"] = crossing
    return figures, {name: table[:, k] for k, name in enumerate(TWOTONE_HEADER)}


def read_curve(path, names):
    try:
        table = measure.read_table(need_file(path))
        return [measure.column(table, name, path) for name in names]
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_s11(path):
    try:
        frequency, s = mixedmode.read_wrdata(need_file(path))
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    return frequency, 20 * np.log10(np.abs(s[:, 0, 0]))


def netlist_source(spec, bench, entries):
    """Name the netlists that a bench ran on, from its cells file."""
    places = sorted({entry.folder for entry in entries}, key=lambda folder: (folder != "tt", folder))
    cells = need_file(spec / bench / places[0] / "cells.spice")
    lines = set(cells.read_text().splitlines())
    extracted, schematic = [], []
    for cell, name in DRAWN.items():
        if any(f"* {cell}{mark}" in lines for mark in EXTRACTED_BY):
            extracted.append(name)
        elif f"* {cell}" in lines:
            schematic.append(name)
    if not extracted and not schematic:
        raise DatasheetError(f"{cells}: no drawn block is in it")
    if len(extracted) == len(DRAWN):
        return "extracted blocks and routes"
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return "; ".join(parts)


# Judging

def worst(row, entries):
    """Return the entry nearest to failing, or failing the most."""
    lowest = min(entries, key=lambda entry: entry.value)
    highest = max(entries, key=lambda entry: entry.value)
    if "max" not in row:
        return lowest
    if "min" not in row:
        return highest

    # A row with both limits is judged on its upper side unless the lower one fails
    if lowest.value - row["min"] < min(0.0, row["max"] - highest.value):
        return lowest
    return highest


def holds(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def number(value):
    return f"{value:.5g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def judge(row, entries, report_status, source):
    unit = f" {row['unit']}" if row.get("unit") else ""
    result = {"name": row["name"], "about": row.get("about", ""), "limit": limit_text(row),
              "tt": "", "worst": "", "where": "", "source": source}
    if not entries:
        result["status"] = "not measured"
    else:
        typical = [entry for entry in entries if entry.corner == "tt" and not entry.conditions]
        nominal = [entry for entry in typical if entry.sample is None]
        if nominal:
            result["tt"] = number(nominal[0].value) + unit
        elif typical:
            low = min(entry.value for entry in typical)
            high = max(entry.value for entry in typical)
            result["tt"] = f"{number(low)} to {number(high)}{unit} ({len(typical)} samples)"
        else:
            result["tt"] = "not run at tt"
        picked = worst(row, entries)
        result["worst"] = number(picked.value) + unit
        result["where"] = picked.where
        met = all(holds(row, entry.value) for entry in entries)

        # A run that gave no value leaves the row unmet, whatever the others gave
        if report_status == "error":
            result["status"] = "unmet, a run gave no value"
        elif report_status in ("pass", "fail") and met != (report_status == "pass"):
            raise DatasheetError(f"row {row['name']}: the report says {report_status}, but the values "
                                 f"are {'met' if met else 'unmet'}")
        else:
            result["status"] = "met" if met else "unmet"
    if row.get("stretch"):
        result["status"] = f"stretch, {result['status']}"
    return result


# Run identity

def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)
    except OSError as error:
        raise DatasheetError(f"git {' '.join(arguments)}: {error}") from None
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def run_identity(report):
    changed = 0
    for name, digest in report["inputs"].items():
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed += 1
    commit = git("rev-parse", "--short", "HEAD").strip()
    dirty = bool(git("status", "--porcelain").strip())
    return {
        "name": report["name"], "version": report["version"], "verdict": report["verdict"],
        "release": bool(report.get("release")), "inputs": len(report["inputs"]), "changed": changed,
        "commit": commit, "dirty": dirty,
    }


def identity_sentence(run, identity):
    tree = "with uncommitted changes" if identity["dirty"] else "with a clean working tree"
    release = ", a release run" if identity["release"] else ""
    if identity["changed"]:
        verb = "differs" if identity["changed"] == 1 else "differ"
        inputs = (f"{identity['changed']} of its {identity['inputs']} input files {verb} from the "
                  f"working tree")
    else:
        inputs = f"all {identity['inputs']} of its input files match the working tree"
    return (f"The figures come from the sign-off run of {identity['name']} in ``{run}`` "
            f"(signoff {identity['version']}, verdict {identity['verdict']}{release}). "
            f"The datasheet was generated on commit {identity['commit']} {tree}, and {inputs}.")


# Writers

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for cells in [header, *rows]:
        for k, cell in enumerate(cells):
            lines.append(f"   {'*' if k == 0 else ' '} -{' ' + cell if cell else ''}")
    return lines


RESULTS_NOTE = (
    "The source names the netlists of the drawn blocks that the row's bench ran on, read from the run's "
    "cells files, and extracted blocks and routes means every drawn block and the routes between them "
    "from their extraction. A row whose source is model is measured on the behavioural model.")


def write_results(path, run, identity, judged, title="Results", note=RESULTS_NOTE, generator="lunba/datasheet.py"):
    header = ["Row", "About", "Limit", "tt", "Worst", "Where", "Status", "Source"]
    rows = [[item["name"], item["about"], item["limit"], item["tt"], item["worst"],
             item["where"], item["status"], item["source"]] for item in judged]
    lines = [
        f".. Generated by make datasheet ({generator}), do not edit.",
        "",
        title,
        "=" * len(title),
        "",
        identity_sentence(run, identity),
        "",
        "Worst is the highest value over every corner and mismatch sample for a row with an upper "
        "limit, and the lowest for a row with only a lower limit. A row with both limits takes its "
        "lowest value only when that value fails the lower limit. " + note,
        "",
        *list_table(header, rows),
        "",
    ]
    path.write_text("\n".join(lines))


README_START = "<!-- results table, generated by make datasheet -->"
README_END = "<!-- end of results table -->"
README_MODES_START = "<!-- mode table, generated by make datasheet -->"
README_MODES_END = "<!-- end of mode table -->"


def replace_block(path, text, start, end, lines):
    if text.count(start) != 1 or text.count(end) != 1:
        raise DatasheetError(f"{path}: needs one '{start}' and one '{end}' line")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return head + "\n".join([start, "", *lines, "", end]) + tail


def markdown_rows(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |" for cells in rows]
    return lines


def write_readme(path, judged, modes, floorplan=None):
    """Replace the README's results, mode and floorplan tables with the datasheet's."""
    path = Path(path)
    text = need_file(path).read_text()
    rows = [[f"{item['about']} ({item['name']})", item["limit"], item["tt"], item["worst"],
             item["where"], item["status"], item["source"]] for item in judged]
    text = replace_block(path, text, README_START, README_END,
                         markdown_rows(["Row", "Limit", "tt", "Worst", "Where", "Status", "Source"], rows))
    text = replace_block(path, text, README_MODES_START, README_MODES_END, markdown_rows(MODES_HEADER, modes))
    if floorplan is not None:
        size, areas, pins = floorplan
        text = replace_block(path, text, README_FLOORPLAN_START, README_FLOORPLAN_END,
                             markdown_rows(AREA_HEADER, area_rows(areas)) + [""]
                             + markdown_rows(PIN_HEADER, pin_rows(size, pins)))
    path.write_text(text)


# Mode table: the printed figure of each cell, read from every corner's run folder
MODES_HEADER = ["Mode", "Figure", "tt", "Lowest", "Highest"]
MODE_CELLS = {
    "high gain": [("Supply current", "power", "supply_ma", "mA"),
                  ("Gain at 2.45 GHz", "ac", "gain_2g45_db", "dB"), ("Noise figure", "noise", "nf_max_db", "dB"),
                  ("S11 in band, either gain mode", "sp", "s11_max_db", "dB"),
                  ("IIP3, model", "model", "iip3_dbm", "dBm")],
    "low gain": [("Gain at 2.45 GHz", "ac", "gain_lg_db", "dB"), ("IIP3, model", "model", "iip3_lg_dbm", "dBm"),
                 ("Entry from high gain", "tran", "mode_settle_ns", "ns")],
    "off": [("Current", "off", "off_current_ua", "uA"), ("Gain in band", "off", "gain_off_db", "dB"),
            ("S11 in band", "sp", "s11_off_max_db", "dB"), ("Shut-down", "shutdown", "shutdown_ns", "ns"),
            ("Wake-up to high gain", "wakeup", "wakeup_ns", "ns")],
}
MODE_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_rc_fast")


def read_printed(folder, name):
    """Return a figure that a run printed as 'name = number' in its deck, post or command log."""
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() == name:
                try:
                    return float(parts[1])
                except ValueError:
                    raise DatasheetError(f"{path}: {name} is not a number: {parts[1].strip()!r}") from None
    raise DatasheetError(f"{folder}: no printed figure {name}")


# the model bench's intercepts, which it may withhold in a mode, by figure name
WITHHELD_MODES = {"iip3_dbm": "hg", "iip3_lg_dbm": "lg"}


def withheld(folder, name):
    """True where the model bench printed that it withheld this intercept at this corner."""
    if name not in WITHHELD_MODES:
        return False
    log = folder / "command.log"
    if not log.is_file():
        return False
    line = f"modelbench: no intercept in {WITHHELD_MODES[name]}, because "
    return any(text.strip().startswith(line) for text in log.read_text(errors="replace").splitlines())


def mode_rows(spec):
    rows = []
    for mode, cells in MODE_CELLS.items():
        for label, bench, name, unit in cells:
            values = {}
            for corner in MODE_CORNERS:
                folder = spec / bench / corner
                values[corner] = None if withheld(folder, name) else read_printed(folder, name)
            given = {corner: value for corner, value in values.items() if value is not None}
            if not given:
                raise DatasheetError(f"{spec / bench}: {name} is withheld at every corner")
            low = min(given, key=given.get)
            high = max(given, key=given.get)
            missing = [corner for corner in MODE_CORNERS if values[corner] is None]
            typical = "withheld" if values["tt"] is None else f"{number(values['tt'])} {unit}"
            cell = f"{label} ({bench}.{name})"
            if missing:
                cell += f", withheld at {', '.join(missing)}"
            rows.append([mode, cell, typical,
                         f"{number(given[low])} {unit} ({low})", f"{number(given[high])} {unit} ({high})"])
    return rows


def write_modes(path, rows):
    lines = [
        ".. Generated by make datasheet (lunba/datasheet.py), do not edit.",
        "",
        *list_table(MODES_HEADER, rows),
        "",
    ]
    path.write_text("\n".join(lines))


def write_balun(path, figures):
    header = ["Figure at 2.45 GHz", "27 C, metal_rsh 1.0", "85 C, metal_rsh 1.32"]
    rows = [
        ["Minimum insertion loss", f"{figures['27']['loss']:.2f} dB", f"{figures['85']['loss']:.2f} dB"],
        ["Amplitude imbalance", f"{figures['27']['amplitude']:.3f} dB", f"{figures['85']['amplitude']:.3f} dB"],
        ["Phase imbalance", f"{figures['27']['phase']:.2f} deg", f"{figures['85']['phase']:.2f} deg"],
    ]
    lines = [
        ".. Generated by make datasheet (lunba/datasheet.py), do not edit.",
        "",
        "Balun",
        "=====",
        "",
        "The balun's three-port runs from the primary against ref (port 1) to sp (port 2) and sn "
        "(port 3), with ref, sub and ct grounded. The figures are read from the Touchstone files "
        "that ``python3 -m lunba.passives build`` writes, lunba_balun.s3p at 27 C and "
        "lunba_balun_85c.s3p at 85 C with the top metals' sheet resistance at 1.32 times nominal. "
        "The minimum insertion loss is taken in mixed mode against the differential output, and "
        "the imbalance compares sp with sn, the phase as its departure from 180 deg.",
        "",
        *list_table(header, rows),
        "",
    ]
    path.write_text("\n".join(lines))


# Floorplan

# sign-off runs that measure each drawn cell's area, in the order of the table
AREA_RUNS = ("lunba_lna", "lunba_core", "lunba_attenuator", "lunba_bias", "lunba_tank", "lunba_match",
             "lunba_passives")
README_FLOORPLAN_START = "<!-- floorplan tables, generated by make datasheet -->"
README_FLOORPLAN_END = "<!-- end of floorplan tables -->"
AREA_HEADER = ["Cell", "Area (um2)", "Share of the IP"]
PIN_HEADER = ["Pin", "Layer", "Edge", "Centre (um)", "Width (um)"]


def read_areas(folder):
    """Area of every drawn cell, from the LVS figures of each block's sign-off run."""
    areas = {}
    for name in AREA_RUNS:
        path = need_file(folder / name / "report.json")
        try:
            report = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        figures = report.get("checks", {}).get("lvs", {}).get("figures", {})
        found = {key[:-len(".area_um2")]: figure["value"] for key, figure in figures.items()
                 if key.endswith(".area_um2")}
        if not found:
            raise DatasheetError(f"{path}: no area figure in its lvs check")
        areas.update(found)
    return areas


def read_lef(path):
    """Size and pins (layer, rectangle) of the one macro of a LEF abstract."""
    size, pins, pin, layer = None, {}, None, None
    for number, line in enumerate(need_file(path).read_text().splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            pin = words[1]
        elif words[0] == "END" and pin is not None and words[1:] == [pin]:
            pin = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and pin is not None:
            if pin in pins:
                raise DatasheetError(f"{path}:{number}: pin {pin} has more than one rectangle")
            pins[pin] = (layer, tuple(float(word) for word in words[1:5]))
    if size is None or not pins:
        raise DatasheetError(f"{path}: no SIZE or no PIN")
    return size, pins


def pin_rows(size, pins):
    rows = []
    width, height = size
    for name, (layer, (x1, y1, x2, y2)) in sorted(pins.items()):
        edges = [edge for edge, on in (("bottom", y1 == 0), ("top", y2 == height), ("left", x1 == 0),
                                       ("right", x2 == width)) if on]
        if len(edges) != 1:
            raise DatasheetError(f"pin {name} lies on {len(edges)} edges of the LEF's size")
        along = edges[0] in ("bottom", "top")
        centre = (x1 + x2) / 2 if along else (y1 + y2) / 2
        span = (x2 - x1) if along else (y2 - y1)
        axis = "x" if along else "y"
        rows.append([name, layer, edges[0], f"{axis} = {centre:.2f}", f"{span:.2f}"])
    return rows


def area_rows(areas):
    if "lunba_lna" not in areas:
        raise DatasheetError("no area of lunba_lna")
    total = areas["lunba_lna"]
    return [[cell, f"{area:,.0f}", f"{100 * area / total:.1f} %"] for cell, area in areas.items()]


def write_floorplan(path, size, areas, pins):
    lines = [
        ".. Generated by make datasheet (lunba/datasheet.py), do not edit.",
        "",
        "Floorplan",
        "=========",
        "",
        f"The assembled IP measures {size[0]:.1f} x {size[1]:.1f} um. The areas come from the LVS "
        "figures of each drawn cell's sign-off run (``signoff run signoff/NAME.toml``), the pins "
        "from the LEF abstract ``build/layout/lunba_lna.lef``, with the origin at the lower left "
        "corner.",
        "",
        *list_table(AREA_HEADER, area_rows(areas)),
        "",
        *list_table(PIN_HEADER, pin_rows(size, pins)),
        "",
    ]
    path.write_text("\n".join(lines))


def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=FIGURE_INCHES, dpi=DPI)
    return figure, axes


def finish(figure, path, title, source, run):
    figure.suptitle(f"{title}\n{source}, run {run}", fontsize=9)
    figure.text(0.995, 0.005, f"generated by make datasheet from {run}", ha="right", va="bottom",
                fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    progress(f"wrote {path}")


def mark_band(axes):
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9", zorder=0, label="2.40 to 2.50 GHz")


def plot_gain(path, run, source, curves):
    figure, axes = new_figure()
    mark_band(axes)
    for (corner, mode), (frequency, gain) in curves.items():
        axes.plot(frequency / 1e9, gain, LINES[mode], color=COLOURS[corner], label=f"{corner}, {MODES[mode]}")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Voltage gain (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    finish(figure, path, "Voltage gain", f"ac bench on the {source}", run)


def plot_noise(path, run, source, curves, limit):
    figure, axes = new_figure()
    for corner, (frequency, nf) in curves.items():
        axes.plot(frequency / 1e9, nf, "o-", markersize=3, color=COLOURS[corner], label=corner)
    axes.axhline(limit, color="black", linestyle=":", label=f"limit {number(limit)} dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, path, "Noise figure, high gain", f"noise bench on the {source}", run)


def plot_s11(path, run, source, wide, band, limit):
    figure, axes = new_figure()
    mark_band(axes)
    for (corner, mode), (frequency, s11) in wide.items():
        view = (frequency >= S11_VIEW_HZ[0]) & (frequency <= S11_VIEW_HZ[1])
        axes.plot(frequency[view] / 1e9, s11[view], LINES[mode], color=COLOURS[corner],
                  label=f"{corner}, {MODES[mode]}")
        frequency, s11 = band[(corner, mode)]
        axes.plot(frequency / 1e9, s11, ".", color=COLOURS[corner], markersize=3)
    axes.axhline(limit, color="black", linestyle=":", label=f"limit {number(limit)} dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    finish(figure, path, "Input reflection", f"sp bench on the {source}", run)


def plot_phase_spread(path, run, source, samples, limit):
    # Show the whole range up to the limit beside a close view, because the spread is narrow
    figure, (whole, close) = plt.subplots(1, 2, figsize=FIGURE_INCHES, dpi=DPI, sharey=True,
                                          gridspec_kw={"width_ratios": [1, 2]})
    everything = [value for values in samples.values() for value in values]
    low, high = min(everything), max(everything)
    width = (high - low) / 15 or 0.01
    top = max(limit, high) * 1.05
    bins = np.arange(0, top + width, width)
    for axes in (whole, close):
        for corner, values in samples.items():
            axes.hist(values, bins=bins, histtype="step", linewidth=1.2,
                      color=COLOURS.get(corner), label=f"{corner}, {len(values)} samples")
        axes.grid(alpha=0.3)
    whole.axvline(limit, color="black", linestyle=":", label=f"limit {number(limit)} deg")
    whole.set_xlim(0, top)
    close.set_xlim(low - 2 * width, high + 2 * width)
    whole.set_ylabel("Samples")
    whole.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    close.set_xlabel("Phase imbalance, worse mode, 2.40 to 2.50 GHz (deg)")
    whole.set_xlabel("Whole range (deg)")
    handles, labels = whole.get_legend_handles_labels()
    close.legend(handles, labels, fontsize=7)
    finish(figure, path, "Phase imbalance with mismatch", f"ac bench on the {source}", run)


def read_twotone_or_withheld(folder, mode):
    """The two-tone file of one mode, or (None, reason) where the model bench printed
    that it withheld that mode's intercept; neither is an error."""
    path = Path(folder) / f"twotone_{mode}.csv"
    if path.is_file():
        return read_twotone(path)
    log = Path(folder) / "command.log"
    if log.is_file():
        for line in log.read_text().splitlines():
            match = re.fullmatch(rf"modelbench: no intercept in {mode}, because (.+)", line.strip())
            if match:
                return None, match.group(1)
    return read_twotone(path)


def plot_twotone(path, run, twotone):
    figure, panels = new_figure(columns=2)
    for axes, (mode, (figures, table)) in zip(panels, twotone.items()):
        if figures is None:
            # the bench withheld this mode's intercept; say why in the panel
            axes.set_title(MODES[mode], fontsize=8)
            axes.text(0.5, 0.5, "No intercept at tt:\n" + textwrap.fill(table, 40), ha="center", va="center",
                      fontsize=7, transform=axes.transAxes)
            axes.set_xticks([])
            axes.set_yticks([])
            continue
        level = table["level_dbm"]
        crossing = figures["crossing_dbm"]
        line = np.linspace(level[0], max(level[-1], crossing) + 2, 50)
        axes.plot(level, table["fundamental_dbv"], "o", markersize=3, color="tab:blue", label="fundamental")
        axes.plot(level, table["im3_lower_dbv"], "v", markersize=3, color="tab:red", label="IM3 lower")
        axes.plot(level, table["im3_upper_dbv"], "^", markersize=3, color="tab:orange", label="IM3 upper")
        axes.plot(line, line + figures["offset_fundamental_db"], "-", color="tab:blue", linewidth=0.8,
                  label="slope 1 fit")
        axes.plot(line, 3 * line + figures["offset_im3_db"], "-", color="tab:red", linewidth=0.8,
                  label="slope 3 fit")
        axes.plot([crossing], [crossing + figures["offset_fundamental_db"]], "kx")
        axes.annotate(f"IIP3 {figures['iip3_dbm']:.1f} dBm", (crossing, crossing + figures["offset_fundamental_db"]),
                      textcoords="offset points", xytext=(-70, 8), fontsize=7)
        axes.set_title(MODES[mode], fontsize=8)
        axes.set_xlabel("Input per tone (dBm)")
        axes.set_ylabel("Output (dBV)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6)
    finish(figure, path, "Two-tone test at tt", "model bench", run)


# Generator

def spec_limit(rows, name, side):
    for row in rows:
        if row["name"] == name:
            if side not in row:
                raise DatasheetError(f"row {name} has no {side} limit")
            return row[side]
    raise DatasheetError(f"the configuration has no row {name}")


def judge_run(run, config, source_of):
    """Read a sign-off run against its configuration's rows and judge every row."""
    spec = run / "spec"
    progress(f"reading {config}")
    rows = load_rows(project_path(config))
    progress(f"reading {spec / 'values.csv'}")
    values = read_values(spec / "values.csv", rows)
    report = read_report(run / "report.json")
    statuses = {item["name"]: item.get("status") for item in report["checks"]["spec"]["items"]}

    # Drop values outside a row's own corners, which signoff sim gives for every corner asked
    for row in rows:
        if "corners" in row:
            kept = [entry for entry in values[row["name"]] if entry.corner in row["corners"]]
            dropped = len(values[row["name"]]) - len(kept)
            if dropped:
                progress(f"note: {dropped} values of row {row['name']} lie outside its corners "
                         f"{', '.join(row['corners'])} and are left out")
            values[row["name"]] = kept
    identity = run_identity(report)

    # Name the netlist of each bench from every value it gave
    sources = {}
    for row in rows:
        bench = bench_of(row)
        entries = [entry for other in rows if bench_of(other) == bench for entry in values[other["name"]]]
        if entries and bench not in sources:
            sources[bench] = source_of(bench, entries)
    judged = []
    for row in rows:
        bench = bench_of(row)
        item = judge(row, values[row["name"]], statuses.get(row["name"]), sources.get(bench, source_of(bench, [])))
        item.update(bench=bench, measured=bench in sources)
        judged.append(item)
    return rows, values, judged, identity


def lunba_source(spec, bench, entries):
    if bench == "model":
        return "model"
    if not entries:
        return "extracted blocks and routes"
    return netlist_source(spec, bench, entries)


def generate(run, out, config, passives):
    run_label = run
    run = project_path(run)
    spec = run / "spec"
    out = project_path(out)
    if not run.is_dir():
        raise DatasheetError(f"{run}: no such run folder")

    rows, values, judged, identity = judge_run(run, config, lambda bench, entries: lunba_source(spec, bench, entries))
    sources = {item["bench"]: item["source"] for item in judged if item["measured"]}

    # Read every curve before drawing any
    progress("reading the bench curves")
    gain, noise, s11_wide, s11_band = {}, {}, {}, {}
    for corner in CORNERS:
        for mode in MODES:
            frequency, curve = read_curve(spec / "ac" / corner / f"ac_{mode}.txt", ("frequency", "gain"))
            gain[(corner, mode)] = (frequency.real, curve.real)
            s11_wide[(corner, mode)] = read_s11(spec / "sp" / corner / f"sp2_{mode}.txt")
            s11_band[(corner, mode)] = read_s11(spec / "sp" / corner / f"s11_{mode}.txt")
        frequency, nf = read_curve(spec / "noise" / corner / "noise_nf.txt", ("frequency", "nf"))
        noise[corner] = (frequency.real, nf.real)
    for bench in ("ac", "noise", "sp"):
        if bench not in sources:
            raise DatasheetError(f"{spec / 'values.csv'}: no values of the {bench} bench")

    samples = {}
    for entry in values["phase_imbalance"]:
        if entry.sample is not None:
            samples.setdefault(entry.corner, []).append(entry.value)
    if not samples:
        raise DatasheetError(f"{spec / 'values.csv'}: no mismatch samples of phase_imbalance")

    twotone = {mode: read_twotone_or_withheld(spec / "model" / "tt", mode) for mode in MODES}

    # Read the balun's Touchstone files
    balun = {}
    for label, name in (("27", "lunba_balun.s3p"), ("85", "lunba_balun_85c.s3p")):
        path = need_file(project_path(passives) / name)
        try:
            network = mixedmode.load(path)
        except ValueError as error:
            raise DatasheetError(str(error)) from None
        index = np.flatnonzero(network.f == lumped.FREQUENCY)
        if len(index) != 1:
            raise DatasheetError(f"{path}: no point at exactly 2.45 GHz")
        s = network.s[index]
        amplitude, phase = mixedmode.imbalance(s)
        balun[label] = {"loss": float(mixedmode.il_min_db(s)[0]), "amplitude": float(amplitude[0]),
                        "phase": float(phase[0])}

    # Write the tables and plots
    out.mkdir(parents=True, exist_ok=True)
    write_results(out / "datasheet_results.rst", run_label, identity, judged)
    progress(f"wrote {out / 'datasheet_results.rst'}")
    modes = mode_rows(spec)
    write_modes(out / "datasheet_modes.rst", modes)
    progress(f"wrote {out / 'datasheet_modes.rst'}")
    write_balun(out / "datasheet_balun.rst", balun)
    progress(f"wrote {out / 'datasheet_balun.rst'}")
    plot_gain(out / "datasheet_gain.png", run_label, sources["ac"], gain)
    plot_noise(out / "datasheet_nf.png", run_label, sources["noise"], noise,
               spec_limit(rows, "noise_figure", "max"))
    plot_s11(out / "datasheet_s11.png", run_label, sources["sp"], s11_wide, s11_band,
             spec_limit(rows, "s11", "max"))
    plot_phase_spread(out / "datasheet_phase_spread.png", run_label, sources["ac"], samples,
                      spec_limit(rows, "phase_imbalance", "max"))
    plot_twotone(out / "datasheet_twotone.png", run_label, twotone)
    return judged, modes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunba.datasheet")
    parser.add_argument("--run", required=True, help="sign-off run folder, e.g. build/signoff/lunba")
    parser.add_argument("--out", required=True, help="folder of the plots and tables")
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration of the run")
    parser.add_argument("--passives", default="build/passives",
                        help="folder of the balun's Touchstone files")
    parser.add_argument("--readme", default=None, help="README whose results table is rewritten")
    parser.add_argument("--floorplan", default=None,
                        help="folder of every configuration's sign-off run, for the area and pin tables")
    parser.add_argument("--lef", default="build/layout/lunba_lna.lef", help="LEF abstract of the assembly")
    arguments = parser.parse_args(argv)
    try:
        judged, modes = generate(arguments.run, arguments.out, arguments.config, arguments.passives)
        floorplan = None
        if arguments.floorplan:
            size, pins = read_lef(project_path(arguments.lef))
            floorplan = (size, read_areas(project_path(arguments.floorplan)), pins)
            write_floorplan(project_path(arguments.out) / "datasheet_floorplan.rst", *floorplan)
            progress(f"wrote {project_path(arguments.out) / 'datasheet_floorplan.rst'}")
        if arguments.readme:
            write_readme(arguments.readme, judged, modes, floorplan)
            progress(f"wrote the results table of {arguments.readme}")
    except (DatasheetError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
