#!/usr/bin/env python3
import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bench import spice, tones  # noqa: E402
from mixer.analysis import post  # noqa: E402

TYPICAL = "mos_tt"
NETLISTS = ("schematic", "extracted")
DECIMALS = {"dB": 2, "dBm": 2, "mV": 4, "um2": 1, "V": 3, "uA": 1}
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PNG_LIMIT = 150_000
DPI = 100

# worst figures are compared with signoff's table, which prints five significant digits
TABLE_TOLERANCE = 1e-4

# each linearity row's figure against the source's available power, printed by the same run
AVAILABLE = {"twotone.iip3_dbm": "iip3_avail_dbm", "compression.p1db_dbm": "p1db_avail_dbm"}
TONES = {"twotone.iip3_dbm": "tone_dbm"}
NOISE_BENCH = "noise"
RECORD = "record_ns"

# benches whose noise figure is a lower bound, with each switch's noise sized at g_on
LOWER_BOUNDS = (NOISE_BENCH, "noise_transfer")
LOWER_BOUND = (", a lower bound because the switch noise is taken at the on-state conductance, which "
               "the sine LO reaches only at its peak")

PIN_FUNCTIONS = {
    "RFP": "RF input, positive",
    "RFN": "RF input, negative",
    "LOP": "LO input, gates of M1 and M4",
    "LON": "LO input, gates of M2 and M3",
    "IFP": "IF output, positive, capacitive load",
    "IFN": "IF output, negative, capacitive load",
    "BIAS": "replica bias B_LO, common mode for the LO driver; must not be loaded",
    "VDD": "supply of the replica bias",
    "VSS": "ground, substrate, guard rings, shields and dummies",
}
DIRECTIONS = {"in": "input", "out": "output", "inout": "inout"}
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
               "meg": 1e6, "g": 1e9, "t": 1e12}


class DatasheetError(Exception):
    pass


@dataclass
class Spec:
    name: str
    figure: str
    unit: str
    about: str
    low: float | None
    high: float | None
    stretch: bool
    corners: list
    samples: int
    statistic: str
    bench: str | None


@dataclass
class Figures:
    least: float
    typical: float
    greatest: float
    worst: float
    where: str
    margin: float
    met: bool
    bounds: dict


# inputs

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise DatasheetError(f"{where}: '{text}' is not a SPICE number")
    return number(match.group(1), where) * SPICE_SCALE.get(match.group(2), 1.0)


def configuration(path, root):
    path = Path(path)
    try:
        config = tomllib.loads(read_text(path))
        include = config.get("include")
        included = tomllib.loads(read_text(Path(root) / include)) if include else {}
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    corners = [corner["name"] for corner in included.get("corner", []) + config.get("corner", [])]
    vdd = {corner["name"]: corner["vdd"] for corner in included.get("corner", []) + config.get("corner", [])}
    benches = [bench["name"] for bench in config.get("bench", [])]
    if not corners or TYPICAL not in corners:
        raise DatasheetError(f"{path}: no corners, or no {TYPICAL} among them")

    specs = []
    for entry in included.get("spec", []) + config.get("spec", []):
        try:
            bench = entry["figure"].split(".")[0]
            specs.append(Spec(
                name=entry["name"], figure=entry["figure"], unit=entry["unit"],
                about=entry.get("about", entry["name"]), low=entry.get("min"), high=entry.get("max"),
                stretch=bool(entry.get("stretch", False)), corners=entry.get("corners", corners),
                samples=int(entry.get("samples", 0)), statistic=entry.get("statistic", ""),
                bench=bench if bench in benches else None))
        except KeyError as error:
            raise DatasheetError(f"{path}: spec {entry.get('name', '?')} has no {error}") from None
    for spec in specs:
        if spec.low is None and spec.high is None:
            raise DatasheetError(f"{path}: spec {spec.name} has no limit")
        if spec.unit not in DECIMALS:
            raise DatasheetError(f"{path}: spec {spec.name} has the unknown unit {spec.unit}")
        if spec.statistic not in ("", "3sigma"):
            raise DatasheetError(f"{path}: spec {spec.name} has the unknown statistic {spec.statistic}")
    if not specs:
        raise DatasheetError(f"{path}: no spec rows")
    return {"corners": corners, "vdd": vdd, "benches": benches, "specs": specs}


def read_values(path, netlist):
    lines = read_text(path).splitlines()
    reader = csv.DictReader(lines)
    missing = [column for column in VALUE_COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    values = {}
    for line, record in enumerate(reader, start=2):
        if None in record or any(record[column] in (None, "") for column in VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{line}: garbled record")
        if record["netlist"] != netlist:
            raise DatasheetError(f"{path}:{line}: netlist '{record['netlist']}', not '{netlist}'")
        value = number(record["value"], f"{path}:{line}")
        values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def table_cells(line, where):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{where}: not a table line: {line}")
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0], f"{path}:1") != TABLE_HEADER:
        raise DatasheetError(f"{path}: no table with the columns {', '.join(TABLE_HEADER)}")
    rows = {}
    for index, line in enumerate(lines[2:], start=3):
        cells = table_cells(line, f"{path}:{index}")
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{index}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        rows[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return rows


def table_status(text, netlist, where):
    suffix = " on the schematic" if netlist == "schematic" else ""
    match = re.fullmatch(rf"(met|missed){re.escape(suffix)}( \(stretch\))?", text)
    if not match:
        raise DatasheetError(f"{where}: status '{text}' cannot be read")
    return match.group(1) == "met"


def logged_figures(path):
    """Every 'name = value' line of a post.log or command.log, in order, as (name, value)."""
    try:
        return spice.figures(read_text(path), path)
    except spice.SpiceError as error:
        raise DatasheetError(str(error)) from None


def post_figures(folder):
    return dict(logged_figures(Path(folder) / "post.log"))


def figure_of(folder, name):
    figures = post_figures(folder)
    if name not in figures:
        raise DatasheetError(f"{Path(folder) / 'post.log'}: no figure {name}")
    return figures[name]


# figures of one row

def margin_of(spec, value):
    margins = []
    if spec.low is not None:
        margins.append(value - spec.low)
    if spec.high is not None:
        margins.append(spec.high - value)
    return min(margins)


def corner_of(where):
    """Corner of a value's place, where signoff appends a swept setting such as 'tnoise=1e-06'."""
    match = re.fullmatch(r"(\w+)(?: \w+=\S+)*", where)
    return match.group(1) if match else where


def row_figures(spec, entries, source):
    """Least, typical, greatest and worst of one row's values; entries are (where, value, unit)."""
    for where, _, unit in entries:
        if unit != spec.unit:
            raise DatasheetError(f"{source}: row {spec.name} at {where} is in {unit}, not {spec.unit}")

    if spec.bench is None:
        if len(entries) != 1:
            raise DatasheetError(f"{source}: row {spec.name} has {len(entries)} values, not one")
        where, value, _ = entries[0]
        return Figures(value, value, value, value, where, margin_of(spec, value),
                       margin_of(spec, value) >= 0, {where: (value,)})

    bounds = {}
    for where, value, _ in entries:
        if spec.statistic == "3sigma":
            match = re.fullmatch(r"(\w+), 3sigma of (\d+) samples", where)
            if not match or int(match.group(2)) != spec.samples:
                raise DatasheetError(f"{source}: row {spec.name} has '{where}', not 'CORNER, 3sigma "
                                     f"of {spec.samples} samples'")
            corner = match.group(1)
        else:
            corner = corner_of(where)
        if corner not in spec.corners:
            raise DatasheetError(f"{source}: row {spec.name} has the unknown corner '{corner}'")
        bounds.setdefault(corner, []).append(value)

    expected = 2 if spec.statistic == "3sigma" else 1
    for corner in spec.corners:
        if corner not in bounds:
            raise DatasheetError(f"{source}: row {spec.name} has no value at {corner}")
        if len(bounds[corner]) != expected:
            raise DatasheetError(f"{source}: row {spec.name} has {len(bounds[corner])} values at "
                                 f"{corner}, not {expected}")
    bounds = {corner: tuple(sorted(bounds[corner])) for corner in spec.corners}

    if TYPICAL not in bounds:
        raise DatasheetError(f"{source}: row {spec.name} is not run at {TYPICAL}")
    typical = float(np.mean(bounds[TYPICAL]))
    least = min(pair[0] for pair in bounds.values())
    greatest = max(pair[-1] for pair in bounds.values())

    # ties go to the first corner in the configuration's order, whatever the file's order
    worst, where, margin = None, None, None
    for corner in spec.corners:
        for value in bounds[corner]:
            if margin is None or margin_of(spec, value) < margin:
                worst, where, margin = value, corner, margin_of(spec, value)
    return Figures(least, typical, greatest, worst, where, margin, margin >= 0, bounds)


def check_table(spec, figures, table, netlist, source):
    if spec.about not in table:
        raise DatasheetError(f"{source}: no line for row {spec.name}")
    line = table[spec.about]
    met = table_status(line["Status"], netlist, source)
    worst = number(line["Worst"], f"{source}: row {spec.name}, Worst")
    if abs(worst - figures.worst) > TABLE_TOLERANCE * abs(figures.worst) + 1e-12:
        raise DatasheetError(f"{source}: row {spec.name} is worst at {worst} in the table, "
                             f"{figures.worst:.6g} from its values")
    if met != figures.met:
        raise DatasheetError(f"{source}: row {spec.name} is {line['Status']} in the table, but its "
                             f"worst value {figures.worst:.6g} lies {figures.margin:.6g} inside its limit")


def extracted_rows(config, folder):
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv", "layout")
    table = read_table(folder / "spec" / "table.md")
    rows = {}
    for spec in config["specs"]:
        if spec.name not in values:
            raise DatasheetError(f"{folder / 'spec' / 'values.csv'}: no values of row {spec.name}")
        rows[spec.name] = row_figures(spec, values[spec.name], folder / "spec" / "values.csv")
        check_table(spec, rows[spec.name], table, "extracted", folder / "spec" / "table.md")
    return rows


def schematic_rows(config, folder):
    """Rows of the benches that make prelayout runs, the benches of binding rows."""
    folder = Path(folder)
    binding = {spec.bench for spec in config["specs"] if spec.bench and not spec.stretch}
    rows = {}
    for bench in sorted(binding):
        base = folder / bench
        status = read_text(base / "sim.exit").strip()
        if status != "0":
            raise DatasheetError(f"{base / 'sim.exit'}: the run exited with '{status}'")
        values = read_values(base / "spec" / "values.csv", "schematic")
        table = read_table(base / "spec" / "table.md")
        for spec in config["specs"]:
            if spec.bench != bench:
                continue
            if spec.name not in values:
                raise DatasheetError(f"{base / 'spec' / 'values.csv'}: no values of row {spec.name}")
            rows[spec.name] = row_figures(spec, values[spec.name], base / "spec" / "values.csv")
            check_table(spec, rows[spec.name], table, "schematic", base / "spec" / "table.md")
    return rows


def three_sigma(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2:
        raise DatasheetError(f"{samples.size} samples; three sigma needs at least two")
    mean, sigma = samples.mean(), samples.std(ddof=1)
    return float(mean - 3 * sigma), float(mean + 3 * sigma)


def sample_figures(spec, folder):
    """Each corner's sample figures of a three-sigma row, from the post.log of every sample run."""
    name = spec.figure.split(".", 1)[1]
    base = Path(folder)
    found = {}
    for corner in spec.corners:
        found[corner] = [figure_of(base / f"{corner}_sample_{index}", name)
                         for index in range(1, spec.samples + 1)]
        if (base / f"{corner}_sample_{spec.samples + 1}").exists():
            raise DatasheetError(f"{base}: more than {spec.samples} samples at {corner}")
    return found


def check_samples(spec, figures, samples, source):
    for corner, column in samples.items():
        for got, recorded in zip(three_sigma(column), figures.bounds[corner]):
            if abs(got - recorded) > 1e-9 * max(1.0, abs(recorded)):
                raise DatasheetError(f"{source}: row {spec.name} at {corner}: mean +- 3 sigma of the "
                                     f"samples is {got:.9g}, the values give {recorded:.9g}")


# linearity references

def linearity_figures(spec, figures, folder):
    """Each corner's figure at the RF pins, against the available power and, for IIP3, the pin
    power of each tone, from the post.log of the corner's run."""
    name = spec.figure.split(".", 1)[1]
    wanted = [name, AVAILABLE[spec.figure]] + ([TONES[spec.figure]] if spec.figure in TONES else [])
    found = {}
    for corner in spec.corners:
        path = Path(folder) / corner / "post.log"
        printed = post_figures(path.parent)
        missing = [item for item in wanted if item not in printed]
        if missing:
            raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
        recorded = figures.bounds[corner][0]
        if abs(printed[name] - recorded) > 1e-9 * max(1.0, abs(recorded)):
            raise DatasheetError(f"{path}: {name} = {printed[name]}, the values give {recorded}")
        found[corner] = {"pins": printed[name], "available": printed[AVAILABLE[spec.figure]],
                         "tone": printed.get(TONES.get(spec.figure))}
    return found


def linearity(config, rows, signoff_run, prelayout_run):
    """Linearity figures of every netlist that ran the row, by netlist, row and corner."""
    found = {netlist: {} for netlist in NETLISTS}
    for spec in config["specs"]:
        if spec.figure not in AVAILABLE:
            continue
        folders = {"extracted": Path(signoff_run) / "spec" / spec.bench,
                   "schematic": Path(prelayout_run) / spec.bench / "spec" / spec.bench}
        for netlist, folder in folders.items():
            if spec.name in rows[netlist]:
                found[netlist][spec.name] = linearity_figures(spec, rows[netlist][spec.name], folder)
    return found


def has_available(spec, available):
    return spec.figure in AVAILABLE and any(spec.name in available[netlist] for netlist in NETLISTS)


def available_row(found):
    """Least, typical and greatest against the available power; no limit, so no worst."""
    values = [entry["available"] for entry in found.values()]
    return Figures(min(values), found[TYPICAL]["available"], max(values), None, None, None, None, {})


def sweep_levels(parsed, source):
    """Available power of each level of a deck's sweep in dBm, which must ascend."""
    if "levels" not in parsed["sweeps"]:
        raise DatasheetError(f"{source}: no 'set levels'")
    # the twotone deck moves its levels together by its parameter shift
    shift = number(parsed["parameters"].get("shift", "0"), f"{source}: shift")
    levels = [number(item, f"{source}: levels") + shift for item in parsed["sweeps"]["levels"].split()]
    if len(levels) < 2 or any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise DatasheetError(f"{source}: levels {levels} are not two or more ascending levels")
    return levels


def linearity_sweeps(config, available, signoff_run, prelayout_run):
    """Levels of each linearity row's testbench at the typical corner, equal on both netlists."""
    sweeps = {}
    for spec in config["specs"]:
        if spec.figure not in AVAILABLE:
            continue
        found = {}
        for netlist, base in (("extracted", Path(signoff_run)),
                              ("schematic", Path(prelayout_run) / spec.bench)):
            if spec.name in available[netlist]:
                source = base / "spec" / spec.bench / TYPICAL / "run.sp"
                found[netlist] = sweep_levels(deck(source), source)
        if len(set(map(tuple, found.values()))) > 1:
            raise DatasheetError(f"{spec.bench}: levels {found['schematic']} dBm on the schematic, "
                                 f"{found['extracted']} dBm extracted")
        if found:
            sweeps[spec.figure] = next(iter(found.values()))
    return sweeps


# noise record

def logged_value(figures, name, path):
    """Value of the one line 'name = value' among a log's figures."""
    values = [value for found, value in figures if found == name]
    if len(values) != 1:
        raise DatasheetError(f"{path}: {len(values)} lines '{name} = ...', not one")
    return values[0]


def noise_record(spec, figures, folder):
    """Analysed record in ns of the noise command's run, whose figure must be the row's."""
    name = spec.figure.split(".", 1)[1]
    records = {}
    for corner in spec.corners:
        # a swept setting lengthens the folder's name, as in mos_tt_tnoise_1e-06
        runs = [path for path in sorted(Path(folder).glob(f"{corner}*"))
                if path.is_dir() and (path.name == corner or path.name.startswith(f"{corner}_"))]
        if len(runs) != 1:
            raise DatasheetError(f"{folder}: {len(runs)} runs at {corner}, not one")
        path = runs[0] / "command.log"
        logged = logged_figures(path)
        printed = logged_value(logged, name, path)
        recorded = figures.bounds[corner][0]
        if abs(printed - recorded) > 1e-9 * max(1.0, abs(recorded)):
            raise DatasheetError(f"{path}: {name} = {printed}, the values give {recorded}")
        records[corner] = logged_value(logged, RECORD, path)
        if records[corner] <= 0:
            raise DatasheetError(f"{path}: {RECORD} = {records[corner]} is not a length")
    if len(set(records.values())) != 1:
        raise DatasheetError(f"{folder}: records of {sorted(set(records.values()))} ns at the corners")
    return next(iter(records.values()))


def noise_records(config, rows, signoff_run):
    """Record length of every row of the noise testbench run by the sign-off, by row."""
    return {spec.name: noise_record(spec, rows["extracted"][spec.name],
                                    Path(signoff_run) / "spec" / spec.bench)
            for spec in config["specs"]
            if spec.bench == NOISE_BENCH and spec.name in rows["extracted"]}


# other pages and runs

def section(text, title, source):
    lines = text.splitlines()
    for index in range(len(lines) - 1):
        if lines[index] == title and re.fullmatch(r"-{3,}", lines[index + 1]):
            body = []
            for position in range(index + 2, len(lines)):
                following = lines[position + 1] if position + 1 < len(lines) else ""
                if lines[position] and re.fullmatch(r"-{3,}", following):
                    break
                body.append(lines[position])
            return body
    raise DatasheetError(f"{source}: no section {title}")


def simple_table(lines, source):
    borders = [index for index, line in enumerate(lines) if re.fullmatch(r"=+( +=+)*", line.rstrip())]
    if len(borders) < 3:
        raise DatasheetError(f"{source}: no table")
    first, second, third = borders[:3]
    spans = [match.start() for match in re.finditer(r"=+", lines[first])]

    def cells(line):
        ends = spans[1:] + [len(line)]
        return [line[start:end].strip() for start, end in zip(spans, ends)]

    header = cells(lines[first + 1])
    return [dict(zip(header, cells(line))) for line in lines[second + 1:third] if line.strip()]


def read_yield(path, corners):
    text = read_text(path)
    run = {line["item"]: line["value"] for line in simple_table(section(text, "Run", path), path)}
    for item in ("commit of the runs", "netlist", "samples"):
        if item not in run:
            raise DatasheetError(f"{path}: the Run table has no '{item}'")
    commit = run["commit of the runs"].split()[0]
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError(f"{path}: '{commit}' is not a commit")
    samples = int(number(run["samples"].split()[0], f"{path}: samples"))

    rows = {}
    for line in simple_table(section(text, "Yield", path), path):
        counts = {}
        for corner in corners:
            match = re.fullmatch(r"(\d+) \(([\d.]+) %\)", line.get(corner, ""))
            if not match:
                raise DatasheetError(f"{path}: row {line.get('row')} at {corner}: cannot read "
                                     f"'{line.get(corner)}'")
            counts[corner] = int(match.group(1))
        if line.get("worst corner") not in corners:
            raise DatasheetError(f"{path}: row {line.get('row')} has no worst corner")
        if counts[line["worst corner"]] != min(counts.values()):
            raise DatasheetError(f"{path}: row {line['row']} is worst at {line['worst corner']}, "
                                 f"which does not hold its least yield")
        rows[line["row"]] = {"counts": counts, "worst": line["worst corner"]}
    return {"commit": commit, "netlist": run["netlist"], "samples": samples, "rows": rows}


def read_sizing(path, corners):
    text = read_text(path)
    match = re.search(r"generated by ``make sizing`` .*? at ([0-9a-f]{7,40})", text)
    if not match:
        raise DatasheetError(f"{path}: no line naming the revision that generated it")
    lines = text.splitlines()
    curves = {}
    for index, line in enumerate(lines):
        heading = re.fullmatch(r"(\w+), DC-coupled LO", line.strip())
        if not heading:
            continue
        rows = simple_table(lines[index + 1:], f"{path}: {line}")
        b_lo, gain = [], []
        for row in rows:
            if "B_LO (V)" not in row or "gain (dB)" not in row:
                raise DatasheetError(f"{path}: {line}: no columns B_LO (V) and gain (dB)")
            b_lo.append(number(row["B_LO (V)"], f"{path}: {line}"))
            gain.append(number(row["gain (dB)"], f"{path}: {line}"))
        curves[heading.group(1)] = (np.array(b_lo), np.array(gain))
    for corner in corners:
        if corner not in curves:
            raise DatasheetError(f"{path}: no DC-coupled table at {corner}")
    return {"commit": match.group(1), "curves": curves}


def read_bias(folder, corners):
    levels = {}
    for netlist in NETLISTS:
        for corner in corners:
            base = Path(folder) / netlist / "spec" / "bias" / corner
            text = read_text(base / "run.log")
            found = {}
            for name in ("b_lo", "i_bias_ua"):
                hits = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
                if len(hits) != 1:
                    raise DatasheetError(f"{base / 'run.log'}: {len(hits)} lines '{name} = ...', not one")
                found[name] = number(hits[0], f"{base / 'run.log'}: {name}")
            found["vdd"] = deck(base / "run.sp")["vdd"]
            levels[(netlist, corner)] = found
    return levels


def deck(path):
    """Header, parameters, resistors and sweeps of a deck as signoff ran it."""
    lines = read_text(path).splitlines()
    header = re.fullmatch(r"\* run at (\w+), ([\d.]+) V, ([-\d.]+) C", lines[0].strip()) if lines else None
    if not header:
        raise DatasheetError(f"{path}: no '* run at PROCESS, VDD V, TEMP C' title line")
    parameters, sweeps, resistors = {}, {}, {}
    for line in lines:
        if line.startswith(".param") and "signoff_spare" not in line:
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                parameters.setdefault(name, value)
        match = re.fullmatch(r"set (levels|fixed) = (.+)", line.strip())
        if match:
            sweeps[match.group(1)] = match.group(2).strip("() ")
        match = re.fullmatch(r"(rs[pn]) \S+ \S+ (\S+)", line.strip())
        if match:
            resistors[match.group(1)] = spice_number(match.group(2), f"{path}: {match.group(1)}")
    if "vdd" not in parameters:
        raise DatasheetError(f"{path}: no .param vdd")
    parameters["vdd"] = spice_number(parameters["vdd"], f"{path}: vdd")
    return {"process": header.group(1), "temp": number(header.group(3), f"{path}: temperature"),
            "vdd": parameters["vdd"], "parameters": parameters, "sweeps": sweeps,
            "resistors": resistors}


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}'")
    return report


def read_lef(path, cell):
    text = read_text(path)
    macro = re.search(rf"^MACRO {cell}\s*$(.*?)^END {cell}\s*$", text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise DatasheetError(f"{path}: no MACRO {cell}")
    size = re.findall(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", macro.group(1), re.MULTILINE)
    if len(size) != 1:
        raise DatasheetError(f"{path}: {len(size)} SIZE lines in MACRO {cell}")
    pins = re.findall(r"^\s*PIN (\S+)\s*$", macro.group(1), re.MULTILINE)
    return {"width": float(size[0][0]), "height": float(size[0][1]), "pins": pins,
            "sha256": hashlib.sha256(Path(path).read_bytes()).hexdigest()}


def symbol_pins(path):
    pins = []
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        if line.startswith("B 5 "):
            match = re.search(r"\{name=(\w+) dir=(\w+)\}", line)
            if not match or match.group(2) not in DIRECTIONS:
                raise DatasheetError(f"{path}:{index}: cannot read the pin '{line}'")
            pins.append((match.group(1), DIRECTIONS[match.group(2)]))
    if not pins:
        raise DatasheetError(f"{path}: no pins")
    return pins


# pictures

def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if Path(path).stat().st_size > PNG_LIMIT:
        raise DatasheetError(f"{path}: {Path(path).stat().st_size} bytes, over {PNG_LIMIT}")


def export_symbol(symbol, svg):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DatasheetError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise DatasheetError(f"{rcfile}: no such file")

    # the kit's xschemrc reads the kit's name from PDK, which may name another kit here
    environment = dict(os.environ, PDK="ihp-sg13g2")
    Path(environment.get("HOME", "/tmp"), ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-x", "-q", "--svg", "--plotfile", str(svg), "--rcfile", str(rcfile),
               str(Path(symbol).resolve())]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120,
                                env=environment, cwd=Path(svg).parent)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"xschem: {error}") from None
    if result.returncode != 0 or not Path(svg).is_file() or Path(svg).stat().st_size == 0:
        raise DatasheetError(f"xschem wrote no {svg} (exit {result.returncode}): "
                             f"{result.stderr.strip()[-400:]}")


def draw_symbol(svg, png, pins):
    namespace = "{http://www.w3.org/2000/svg}"
    try:
        tree = ElementTree.parse(svg)
    except ElementTree.ParseError as error:
        raise DatasheetError(f"{svg}: {error}") from None
    root = tree.getroot()
    width, height = float(root.get("width")), float(root.get("height"))

    # recoloured for print: body dark, pins red, text black on white
    colours = {"l4": "#205020", "l5": "#b02000", "l7": "#b02000"}
    figure, axes = plt.subplots(figsize=(4.2, 3.2))
    labels = []
    for element in root:
        tag = element.tag.replace(namespace, "")
        if tag in ("style", "rect"):
            continue
        if tag == "path":
            tokens = re.findall(r"[MLz]|-?[\d.]+(?:e[-+]?\d+)?", element.get("d", ""))
            strokes, points, index = [], [], 0
            while index < len(tokens):
                token = tokens[index]
                if token in "ML":
                    if token == "M" and points:
                        strokes.append(points)
                        points = []
                    points.append((float(tokens[index + 1]), float(tokens[index + 2])))
                    index += 3
                elif token == "z":
                    points.append(points[0])
                    index += 1
                else:
                    raise DatasheetError(f"{svg}: cannot read the path '{element.get('d')}'")
            strokes.append(points)
            colour = colours.get(element.get("class"), "#707070")
            for stroke in strokes:
                xs, ys = zip(*stroke)
                axes.plot(xs, ys, color=colour, linewidth=1.4)
        elif tag == "text":
            match = re.fullmatch(r"translate\(([-\d.]+), ([-\d.]+)\)", element.get("transform", ""))
            if not match:
                raise DatasheetError(f"{svg}: cannot read the text transform '{element.get('transform')}'")
            axes.text(float(match.group(1)), float(match.group(2)), element.text or "", fontsize=9,
                      family="sans-serif", ha="left", va="baseline")
            labels.append(element.text)
        else:
            raise DatasheetError(f"{svg}: unknown element {tag}")
    missing = [name for name, _ in pins if name not in labels]
    if missing:
        raise DatasheetError(f"{svg}: no label of pin {', '.join(missing)}")

    axes.text(width / 2, -20, "mixer", ha="center", va="bottom", fontsize=10, weight="bold")
    axes.set_xlim(0, width)
    axes.set_ylim(height + 10, -70)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.tight_layout()
    save(figure, png)


def draw_layout(gds, lyp, png):
    script = Path(__file__).resolve().parent / "layout_picture.py"
    command = ["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}", "-rd", f"lyp={lyp}",
               "-rd", f"png={png}", "-rd", "width=720", "-rd", "height=800"]
    for path in (gds, lyp):
        if not Path(path).is_file():
            raise DatasheetError(f"{path}: no such file")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"klayout: {error}") from None
    if result.returncode != 0 or not Path(png).is_file() or Path(png).stat().st_size == 0:
        raise DatasheetError(f"klayout wrote no {png} (exit {result.returncode}): "
                             f"{(result.stdout + result.stderr).strip()[-400:]}")
    if Path(png).stat().st_size > PNG_LIMIT:
        raise DatasheetError(f"{png}: {Path(png).stat().st_size} bytes, over {PNG_LIMIT}")


def compression_curve(folder):
    """Pin level and gain of every compression record, and the P1dB read from them."""
    try:
        levels, gains = [], []
        for name in post.numbered(folder, "compression"):
            _, rf, intermediate = post.one_tone(post.read(folder, name))
            levels.append(tones.dbm_in_100_ohm(rf))
            gains.append(tones.gain_db(intermediate, rf))
        p1db = tones.p1db_dbm(levels, gains)
    except (tones.ToneError, OSError) as error:
        raise DatasheetError(f"{folder}: {error}") from None
    printed = figure_of(folder, "p1db_dbm")
    if abs(p1db - printed) > 6e-5:
        raise DatasheetError(f"{folder}: P1dB {p1db:.5f} dBm from the records, {printed} in post.log")
    return np.array(levels), np.array(gains), p1db


def twotone_points(folder):
    """Pin level, mean fundamental and both IM3 products (dBV at the IF) of each twotone record."""
    try:
        names = post.numbered(folder, "twotone")
        if len(names) != 2:
            raise tones.ToneError(f"{len(names)} twotone records, not two")
        model = post.products([post.F_RF, post.F_TONE2])
        wanted = [post.F_RF - post.F_LO, post.F_TONE2 - post.F_LO]
        unwanted = [2 * post.F_RF - post.F_TONE2 - post.F_LO, 2 * post.F_TONE2 - post.F_RF - post.F_LO]
        levels, fundamentals, products = [], [], []
        for name in names:
            waveform = post.read(folder, name)
            rf = [post.amplitude(waveform, "vrf", f, model) for f in (post.F_RF, post.F_TONE2)]
            fit = tones.fit_tones(waveform["time"], waveform["vif"], model, start=post.SETTLING,
                                  residual_limit=post.RESIDUAL_LIMIT)
            index = list(fit.frequencies)
            levels.append(tones.dbm_in_100_ohm(np.mean(rf)))
            fundamentals.append([fit.amplitudes[index.index(f)] for f in wanted])
            products.append([fit.amplitudes[index.index(f)] for f in unwanted])
        iip3, _, _ = tones.iip3_dbm(levels, fundamentals, products)
    except (tones.ToneError, OSError) as error:
        raise DatasheetError(f"{folder}: {error}") from None
    printed = figure_of(folder, "iip3_dbm")
    if abs(iip3 - printed) > 6e-5:
        raise DatasheetError(f"{folder}: IIP3 {iip3:.5f} dBm from the records, {printed} in post.log")
    fundamental = 20 * np.log10(np.asarray(fundamentals).mean(axis=1))
    return np.array(levels), fundamental, 20 * np.log10(np.asarray(products)), iip3


def plot_compression(curves, path, caption_run):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for (label, style), (levels, gains, p1db) in curves.items():
        axes.plot(levels, gains, style, label=label, markersize=4, linewidth=1.2)
        axes.plot([p1db], [gains[0] - 1], "kx", markersize=7)
    tt_levels, tt_gains, tt_p1db = curves[(f"extracted {TYPICAL}", "o-")]
    axes.annotate(f"P1dB {tt_p1db:.2f} dBm ({TYPICAL}, extracted)", (tt_p1db, tt_gains[0] - 1),
                  xytext=(-200, -30), textcoords="offset points", fontsize=8,
                  arrowprops={"arrowstyle": "->", "linewidth": 0.8})
    axes.set_xlabel("RF power at the RF pins (dBm in 100 ohm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(caption_run, fontsize=8)
    figure.tight_layout()
    save(figure, path)


def plot_twotone(points, path, caption_run):
    levels, fundamental, products, iip3 = points
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.plot(levels, fundamental, "o", color="C0", label="fundamental (mean of both tones)")
    axes.plot(levels, products[:, 0], "s", color="C3", label="IM3, lower product")
    axes.plot(levels, products[:, 1], "^", color="C1", label="IM3, upper product")

    # the intercept is read at the lower level, from the product that gives the lower IIP3
    worse = int(np.argmin(levels[0] + (fundamental[0] - products[0]) / 2))
    span = np.linspace(levels[0] - 10, iip3 + 3, 50)
    axes.plot(span, fundamental[0] + (span - levels[0]), "-", color="C0", linewidth=0.8, label="slope 1")
    axes.plot(span, products[0, worse] + 3 * (span - levels[0]), "--", color="C3", linewidth=0.8,
              label="slope 3")
    intercept = fundamental[0] + (iip3 - levels[0])
    axes.plot([iip3], [intercept], "kx", markersize=8)
    axes.annotate(f"IIP3 {iip3:.2f} dBm", (iip3, intercept), xytext=(-110, 10),
                  textcoords="offset points", fontsize=8)
    axes.set_xlabel("power of each tone at the RF pins (dBm in 100 ohm)")
    axes.set_ylabel("IF amplitude (dBV)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7)
    axes.set_title(caption_run, fontsize=8)
    figure.tight_layout()
    save(figure, path)


def plot_bias(sizing, levels, corners, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for number_, corner in enumerate(corners):
        b_lo, gain = sizing["curves"][corner]
        axes.plot(b_lo, gain, "-", color=f"C{number_}", label=corner, linewidth=1.2)
        chosen = levels[("extracted", corner)]["b_lo"]
        axes.plot([chosen], [np.interp(chosen, b_lo, gain)], "o", color=f"C{number_}", markersize=5)
    axes.set_xlabel("B_LO (V)")
    axes.set_ylabel("conversion gain (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, title="dots: B_LO of mixer_bias", title_fontsize=7, loc="lower left")
    figure.tight_layout()
    save(figure, path)


def plot_histogram(samples, unit, limits, label, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    pooled = {netlist: np.concatenate([np.asarray(column) for column in by_corner.values()])
              for netlist, by_corner in samples.items()}
    everything = np.concatenate(list(pooled.values()))
    edges = np.linspace(everything.min(), everything.max(), 31)
    for number_, (netlist, values) in enumerate(pooled.items()):
        axes.hist(values, bins=edges, histtype="step", linewidth=1.4, color=f"C{number_}",
                  label=f"{netlist}, {values.size} samples")
    for limit, text in limits:
        axes.axvline(limit, color="k", linestyle=":", linewidth=1)
        axes.annotate(text, (limit, 0.95), xycoords=("data", "axes fraction"), rotation=90,
                      fontsize=7, ha="right", va="top")
    axes.set_xlabel(f"{label} ({unit})")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7)
    figure.tight_layout()
    save(figure, path)


# page

def fmt(value, unit):
    if value is None:
        return "--"
    decimals = DECIMALS[unit]
    return f"{round(value, decimals) + 0.0:.{decimals}f}"


def limit_text(spec):
    if spec.low is not None and spec.high is not None:
        return f"{spec.low:g} to {spec.high:g}"
    if spec.low is not None:
        return f"at least {spec.low:g}"
    return f"at most {spec.high:g}"


def rst_table(header, rows):
    rows = [[str(cell).replace("|", "\\|") for cell in row] for row in rows]
    widths = [max(len(str(header[column])), *(len(row[column]) for row in rows))
              for column in range(len(header))]
    border = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [border, line(header), border, *(line(row) for row in rows), border]


def status_text(figures):
    return "met" if figures.met else "unmet"


def characteristics_rows(config, rows, available=None, records=None, sweeps=None):
    """One line a row: limit, then least, typical, greatest, margin and status on each netlist.
    A linearity row is followed by its figures against the available power, which have no limit,
    and an intercept row names the tone level it is read at."""
    available = available or {netlist: {} for netlist in NETLISTS}
    records = records or {}
    sweeps = sweeps or {}
    lines = []
    for spec in config["specs"]:
        referred = has_available(spec, available)
        tones = [f"{sweeps[spec.figure][0]:g} dBm tones"] if spec.figure in TONES and spec.figure in sweeps else []
        qualifiers = (["RF pins"] if referred else []) + tones + (["stretch"] if spec.stretch else [])
        if spec.name in records:
            qualifiers.append(f"{record_us(records[spec.name])} us record")
        label = spec.name + (f" ({', '.join(qualifiers)})" if qualifiers else "")
        line = [label, limit_text(spec), spec.unit]
        reasons = {}
        for netlist in NETLISTS:
            figures = rows[netlist].get(spec.name)
            if figures is None:
                reasons[netlist] = "layout only" if spec.bench is None else "not run"
                line += ["--", "--", "--", "--", reasons[netlist]]
            else:
                margin_unit = "dB" if spec.unit == "dBm" else spec.unit
                line += [fmt(figures.least, spec.unit), fmt(figures.typical, spec.unit),
                         fmt(figures.greatest, spec.unit), fmt(figures.margin, margin_unit),
                         status_text(figures)]
        lines.append(line)
        if not referred:
            continue

        line = [f"{spec.name} ({', '.join(['available power', *tones])})", "none", spec.unit]
        for netlist in NETLISTS:
            found = available[netlist].get(spec.name)
            if found is None:
                line += ["--", "--", "--", "--", reasons[netlist]]
            else:
                figures = available_row(found)
                line += [fmt(figures.least, spec.unit), fmt(figures.typical, spec.unit),
                         fmt(figures.greatest, spec.unit), "--", "no limit"]
        lines.append(line)
    return lines


def corner_rows(config, available):
    """Header and one line a corner and netlist of the linearity figures of every corner."""
    specs = [spec for spec in config["specs"] if spec.figure in AVAILABLE]
    header = ["corner", "netlist"]
    keys = []
    for spec in specs:
        if spec.figure in TONES:
            header.append("tone at RF pins")
            keys.append((spec, "tone"))
        header += [f"{spec.name}, RF pins", f"{spec.name}, available"]
        keys += [(spec, "pins"), (spec, "available")]
    lines = []
    for corner in config["corners"]:
        for netlist in NETLISTS:
            if not any(spec.name in available[netlist] for spec in specs):
                continue
            line = [corner, netlist]
            for spec, key in keys:
                entry = available[netlist].get(spec.name, {}).get(corner)
                line.append(fmt(entry[key], spec.unit) if entry else "--")
            lines.append(line)
    return header, lines


def linearity_text(config, available, levels):
    """Paragraph and table of the references of IIP3 and P1dB; levels maps a figure to its sweep."""
    specs = {spec.figure: spec for spec in config["specs"] if has_available(spec, available)}
    if not specs:
        return []
    names = " and ".join(spec.name for spec in specs.values())
    text = (f"The rows {names} are referred to the voltage at the RF pins, expressed as power in "
            f"100 ohm (V^2 / 200 ohm, V the differential amplitude at RFP and RFN), and their limits "
            f"are read the same way.")
    for figure, spec in specs.items():
        sweep = levels[figure]
        if figure in TONES:
            text += (f" For {spec.name} the two-tone testbench drives two tones of "
                     f"{' and then '.join(f'{level:g}' for level in sweep)} dBm each in available "
                     f"power of the source, and the intercept is read at the lower level, where each "
                     f"tone reaches the RF pins at the power given in the table below.")
        else:
            text += (f" For {spec.name} the small-signal gain is read at {sweep[0]:g} dBm of "
                     f"available power, the lowest level of the compression testbench.")
    text += (" The rows marked available power give the figures that the same runs printed against "
             "the available power of the source, and are held to no limit.")
    header, lines = corner_rows(config, available)
    return [text, "", "The linearity figures at each corner, in dBm:", "", *rst_table(header, lines), ""]


def record_us(nanoseconds):
    # each run drops its first 2 ns, so 996 ns are analysed of a 1 us record
    return f"{nanoseconds * 1e-3:.2g}"


def noise_text(config, records):
    """Sentences naming the record of each noise row and the page of the figure of record."""
    out = []
    for spec in config["specs"]:
        if spec.name in records:
            out += [f"{spec.name} is a single run of the noise testbench on a record of "
                    f"{record_us(records[spec.name])} us ({records[spec.name]:g} ns after the settling "
                    f"of each run, as the {RECORD} line of its command.log gives it), so "
                    f"it is one draw of a figure that spreads from run to run. The figure of record, the "
                    f"mean of the runs of ``make noise-spread``, is given with the spread against the "
                    f"record length in mixer noise figure, section Spread.", ""]
    return out


def definition_rows(config, available):
    definitions = []
    for spec in config["specs"]:
        bound = LOWER_BOUND if spec.figure.split(".")[0] in LOWER_BOUNDS else ""
        definitions.append([spec.name, spec.about + bound])
        if has_available(spec, available):
            definitions.append([f"{spec.name} (available power)",
                                f"{spec.name} of the same runs, referred to the available power of "
                                f"the source"])
    return definitions


CHARACTERISTICS_HEADER = ["row", "limit", "unit", "sch. min", "sch. typ", "sch. max", "sch. margin",
                          "sch. status", "ext. min", "ext. typ", "ext. max", "ext. margin",
                          "ext. status"]


def write_page(path, context):
    config, rows, levels = context["config"], context["rows"], context["levels"]
    corners = config["corners"]
    revision = context["revision"]
    report, lef = context["report"], context["lef"]
    decks = context["decks"]
    conversion = decks["conversion"]
    parameters = conversion["parameters"]
    b_lo = [levels[("extracted", corner)]["b_lo"] for corner in corners]
    current = [levels[("extracted", corner)]["i_bias_ua"] for corner in corners]
    f_rf = spice_number(parameters["frf"], "frf")
    f_lo = spice_number(parameters["flo"], "flo")
    amplitude = spice_number(parameters["alo"], "alo")
    load = spice_number(parameters["cload"], "cload")
    source = sum(conversion["resistors"].values())
    vdd = conversion["vdd"]
    runs = context["runs"]

    out = ["mixer datasheet", "===============", "",
           f".. generated by ``make datasheet`` (doc/datasheet.py) from the runs at {revision} "
           f"listed under Runs; do not edit", ""]
    out += [
        "mixer is the double-balanced passive CMOS mixer of the GPS front end, after \"A 12-mW Wide "
        "Dynamic Range CMOS Front-End for a Portable GPS Receiver\" (Section III). Four sg13_lv_nmos "
        "switches of 30 um (mixer_core) connect the RF pair to the IF pair, M1 and M4 driven by LOP "
        "and M2 and M3 by LON. The switches carry no DC current and the IF pins drive a capacitive "
        "load. The LO is DC-coupled to the gates, and the replica bias mixer_bias gives the LO driver "
        "its common mode B_LO on the BIAS pin, so that B_LO follows the switch threshold over corners. "
        f"The replica is the only DC path, {fmt(min(current), 'uA')} to {fmt(max(current), 'uA')} uA "
        f"from VDD.", "",
        f"Every figure on this page was read from the runs listed under Runs, all made at revision "
        f"{revision}, except the yield and the gain against B_LO, which are quoted from the yield "
        f"pages and the sizing tables at the revisions given with them.", ""]

    out += ["Block diagram", "-------------", "",
            ".. figure:: datasheet/symbol.png", "",
            "   The symbol mixer/mixer.sym, exported by ``xschem --svg`` without a display and redrawn "
            "with matplotlib from the exported lines and pin labels, in print colours. The export "
            "leaves out the symbol's name texts, so the cell name above the box is added here. "
            "xschem's PNG export writes nothing without a display, so it is not used.", "",
            ".. figure:: datasheet/layout.png", "",
            f"   The layout build/gds/mixer.gds, drawn by the klayout Python module with the kit's "
            f"layer properties (sg13g2.lyp). mixer_bias is the upper block and mixer_core the lower "
            f"one. The GDS was built by ``make`` at {revision}, alongside the LEF whose hash the "
            f"sign-off run recorded.", ""]

    pin_rows = []
    lo_range = f"{fmt(min(b_lo), 'V')} to {fmt(max(b_lo), 'V')} V"
    dc = {"RFP": "0 V (VSS through the source)", "RFN": "0 V (VSS through the source)",
          "LOP": f"B_LO ({lo_range}), swing {fmt(amplitude, 'V')} V peak",
          "LON": f"B_LO ({lo_range}), swing {fmt(amplitude, 'V')} V peak",
          "IFP": "0 V (VSS through the switches)", "IFN": "0 V (VSS through the switches)",
          "BIAS": f"B_LO, {lo_range}", "VDD": f"{vdd:g} V", "VSS": "0 V"}
    for name, direction in context["pins"]:
        if name not in PIN_FUNCTIONS:
            raise DatasheetError(f"the symbol has the unknown pin {name}")
        pin_rows.append([name, direction, dc[name], PIN_FUNCTIONS[name]])
    out += ["Pins", "----", "",
            "The direction is the symbol's. The DC levels of BIAS and the LO pins are B_LO of the bias "
            "testbench on the extracted netlist, and the supply is the testbenches' VDD. The RF and IF "
            "levels follow from the testbenches, whose RF source returns to VSS, and from the switches, "
            "which carry no DC current. No testbench records them.", ""]
    out += rst_table(["pin", "direction", "DC level", "function"], pin_rows) + [""]

    out += ["Operating conditions", "--------------------", "",
            "Every testbench runs at these conditions, read from its deck as signoff ran it.", ""]
    conditions = [
        ["supply VDD", f"{vdd:g} V"],
        ["temperature", f"{conversion['temp']:g} C"],
        ["process corners", ", ".join(corners)],
        ["RF frequency", f"{f_rf / 1e9:.5f} GHz"],
        ["LO frequency", f"{f_lo / 1e9:.5f} GHz"],
        ["IF frequency", f"{(f_rf - f_lo) / 1e6:g} MHz"],
        ["LO drive", f"sine of {fmt(2 * amplitude, 'V')} V differential amplitude about BIAS"],
        ["RF source", f"{source:g} ohm differential, at VSS"],
        ["IF load", f"{load * 1e15:g} fF from each IF pin to VSS"],
    ]
    out += rst_table(["condition", "value"], conditions) + [""]

    level_rows = []
    for corner in corners:
        level_rows.append([corner] + [fmt(levels[(netlist, corner)][key], unit)
                                      for key, unit in (("b_lo", "V"), ("i_bias_ua", "uA"))
                                      for netlist in NETLISTS])
    out += ["B_LO and the supply current come from the bias testbench (mixer/bias.sp), which feeds "
            "VDD and leaves BIAS unloaded.", ""]
    out += rst_table(["corner", "B_LO sch. (V)", "B_LO ext. (V)", "I(VDD) sch. (uA)",
                      "I(VDD) ext. (uA)"], level_rows) + [""]

    out += ["Characteristics", "---------------", "",
            f"Each row of the specification is given on the schematic (``make prelayout``) and on the "
            f"extracted netlist (``signoff run``), over the corners {', '.join(corners)}. The typical "
            f"value is the one at {TYPICAL}, and min and max are the least and greatest over the "
            f"corners. For a three-sigma row, min is the least mean - 3 sigma and max the greatest "
            f"mean + 3 sigma over 40 fixed-seed mismatch samples a corner, and the typical value is the "
            f"sample mean at {TYPICAL}. The margin is the distance of the worst value inside its "
            f"nearest limit, negative past it, in dB for a row in dBm. A row is met when every value "
            f"lies within its limits, the limit included. Stretch rows gate nothing.", ""]
    available, records = context["available"], context["records"]
    out += rst_table(CHARACTERISTICS_HEADER,
                     characteristics_rows(config, rows, available, records, context["sweeps"])) + [""]
    not_run = [spec.name for spec in config["specs"]
               if spec.bench is not None and spec.name not in rows["schematic"]]
    if not_run:
        out += [f"The rows {', '.join(not_run)} were not run on the schematic, because "
                f"``make prelayout`` runs only the benches of binding rows. The noise rows are "
                f"measured at {TYPICAL} alone. core_area is a layout figure.", ""]
    out += linearity_text(config, available, context["sweeps"])
    out += noise_text(config, records)
    out += rst_table(["row", "definition"], definition_rows(config, available)) + [""]

    yields = context["yields"]
    yield_rows = []
    for spec in config["specs"]:
        if spec.bench is None or spec.stretch:
            continue
        cells = [spec.name, limit_text(spec) + f" {spec.unit}"]
        for netlist in NETLISTS:
            page = yields[netlist]
            if spec.name not in page["rows"]:
                raise DatasheetError(f"{runs['yield ' + netlist]}: no yield of row {spec.name}")
            entry = page["rows"][spec.name]
            least = min(entry["counts"].values())
            cells.append(f"{least} of {page['samples']} ({entry['worst']})")
        yield_rows.append(cells)
    out += ["Yield", "-----", "",
            f"Yield of each binding testbench row at {yields['extracted']['samples']} mismatch samples "
            f"a corner, at the worst corner, as Mismatch yield gives it in its section Yield for the "
            f"extracted netlist (runs at {yields['extracted']['commit']}) and for the schematic "
            f"(runs at {yields['schematic']['commit']}). Those runs are older than {revision}. The "
            f"stretch rows and core_area have no yield run.", ""]
    out += rst_table(["row", "limit", "schematic", "extracted"], yield_rows) + [""]

    out += ["Plots", "-----", "",
            ".. figure:: datasheet/compression.png", "",
            f"   Conversion gain against RF power at the five corners on the extracted netlist and at "
            f"{TYPICAL} on the schematic, from the compression records of the sign-off run and of "
            f"``make prelayout`` at {revision}. Each cross marks P1dB, where the gain lies 1 dB under "
            f"its value at the lowest level.", "",
            ".. figure:: datasheet/twotone.png", "",
            f"   Two-tone fundamental and IM3 products at the IF against the power of each tone, "
            f"{TYPICAL}, extracted, from the twotone records of the sign-off run at {revision}. The "
            f"slope-1 and slope-3 lines pass through the points at the lower level, where the "
            f"testbench reads the intercept.", "",
            ".. figure:: datasheet/bias.png", "",
            f"   Conversion gain against B_LO for 30 um switches with a DC-coupled LO, from the tables "
            f"of Switch sizing, section Gate bias (``make sizing`` at {context['sizing']['commit']}), "
            f"on the sizing model with estimated wiring rather than the drawn layout. The dots mark "
            f"B_LO of mixer_bias, extracted, at {revision}.", "",
            ".. figure:: datasheet/offset.png", "",
            f"   Differential IF DC offset of the 40 mismatch samples at each of the five corners, "
            f"pooled, from the lo_only records of the sign-off run and of ``make prelayout`` at "
            f"{revision}. The limits of +-10 mV lie far outside the axis. The same seeds are used at "
            f"every corner.", "",
            ".. figure:: datasheet/leakage.png", "",
            f"   LO leakage at the RF port of the same samples and runs, with the binding limit and the "
            f"stretch target.", ""]

    bench_rows = []
    for bench, parsed in decks.items():
        settings = ", ".join(f"{name}={value}" for name, value in parsed["parameters"].items()
                             if name not in ("vdd", "emf"))
        sweep = parsed["sweeps"].get("levels", "--")
        if "fixed" in parsed["sweeps"]:
            sweep += f" (first {parsed['sweeps']['fixed']} fixed)"
        bench_rows.append([bench, f"``{settings}``", sweep])
    out += ["Testbenches", "-----------", "",
            "The parameters of each testbench deck as signoff ran it at mos_tt. Levels are the "
            "available power of the source in dBm, and every testbench writes its waveforms for "
            "mixer/analysis/post.py, which fits the tones after the first 1 ns. The lo_only testbench "
            "runs 40 mismatch samples a corner with seeds 1 to 40. The noise testbench is a command "
            "that runs its own decks, described in mixer noise figure, and is not listed here.", ""]
    out += rst_table(["testbench", "parameters", "levels (dBm)"], bench_rows) + [""]

    figures = report["figures"]
    for key in ("mixer.area_um2", "mixer_core.area_um2", "mixer.wiring_fF"):
        if key not in figures:
            raise DatasheetError(f"{runs['signoff']}/report.json: no figure {key}")
    out += ["Area and abstract", "-----------------", ""]
    out += rst_table(["item", "value"], [
        ["mixer, bounding box", f"{figures['mixer.area_um2']:.2f} um2"],
        ["mixer_core, bounding box", f"{figures['mixer_core.area_um2']:.2f} um2"],
        ["LEF SIZE of mixer", f"{lef['width']:.3f} x {lef['height']:.3f} um "
                              f"({lef['width'] * lef['height']:.2f} um2)"],
        ["LEF pins", " ".join(lef["pins"])],
        ["wiring capacitance of mixer, sum over nets", f"{figures['mixer.wiring_fF']:.1f} fF"],
    ]) + [""]
    out += ["The LEF was written by Magic (``lef write``) at the same build as the layout picture, and "
            "its SHA-256 equals the one that the sign-off run recorded for build/lef/mixer.lef.", ""]

    check_rows = []
    for name in ("drc", "lvs", "pex", "lef", "spec", "faults"):
        check = report["checks"].get(name)
        if check is None:
            raise DatasheetError(f"{runs['signoff']}/report.json: no check {name}")
        if name in ("spec", "faults"):
            failed = [item["name"] for item in check["items"] if item["status"] != "pass"]
            text = f"{len(check['items']) - len(failed)} of {len(check['items'])} items pass"
            if failed:
                text += f", not {', '.join(failed)}"
        else:
            text = "; ".join(item["text"] for item in check["items"]
                             if item["name"] == "mixer" or item["name"].startswith("mixer/"))
            if not text:
                raise DatasheetError(f"{runs['signoff']}/report.json: check {name} has no item of mixer")
        check_rows.append([name, check["status"], text])
    out += ["Views", "-----", "",
            "Besides this page the block is handed over in these views. The behavioural model, its "
            "parameters and its comparison with the extracted mixer are described in mixer "
            "behavioural model.", ""]
    out += rst_table(["view", "files", "made by"], [
        ["schematic", "mixer/mixer.sch, mixer_core.sch, mixer_bias.sch", "xschem, netlisted by ``make``"],
        ["symbol", "mixer/mixer.sym", "xschem"],
        ["layout", "build/mag/mixer.mag, build/gds/mixer.gds", "``make`` (Magic, mixer/layout.tcl)"],
        ["abstract", "build/lef/mixer.lef", "``make`` (Magic, ``lef write``)"],
        ["behavioural model", "model/mixer.va, model/mixer_corners.lib",
         "OpenVAF, into build/model/mixer.osdi by ``make``"],
    ]) + [""]
    out += ["Runs", "----", "",
            f"The page was generated by ``make datasheet`` (doc/datasheet.py) with REVISION={revision} "
            f"from these runs, which do not record their revision themselves.", ""]
    out += rst_table(["source", "command", "folder"], [
        ["sign-off, extracted", "``signoff run signoff/mixer.toml``", runs["signoff"]],
        ["pre-layout, schematic", "``make prelayout``", runs["prelayout"]],
        ["bias testbench", "``signoff sim signoff/mixer.toml bias`` and ``--schematic`` (``make bias``)",
         runs["bias"]],
        ["yield, extracted", f"``make yield`` at {yields['extracted']['commit']}", runs["yield extracted"]],
        ["yield, schematic", f"``make yield NETLIST=schematic`` at {yields['schematic']['commit']}",
         runs["yield schematic"]],
        ["gain against B_LO", f"``make sizing`` at {context['sizing']['commit']}", runs["sizing"]],
    ]) + [""]
    out += [f"The sign-off run ended {report['verdict']}. Its checks of the cell mixer:", ""]
    out += rst_table(["check", "status", "items"], check_rows) + [""]
    pending = [f"{item['name']} ({item['pending']})" for item in report["checks"]["faults"]["items"]
               if item["status"] != "pass" and "pending" in item]
    if pending:
        text = "The faults that were not caught are on the pending list: " + "; ".join(pending) + "."
        out += [text.replace("|", "\\|"), ""]
    out += ["The P1dB and IIP3 of the plots are read again from the records here and must agree with "
            "the figures that the post script printed, and the three-sigma values of the table are "
            "recomputed from every sample's figure. The figures against the available power and the "
            "power of each tone at the RF pins are read from the post.log of each corner's run, whose "
            "figure at the RF pins must equal the run's value, and the record of the noise figure from "
            "the command.log of the noise run, whose noise figure must equal the row's. The generator "
            "stops on any disagreement and on a figure or record that is missing.", ""]

    Path(path).write_text("\n".join(out).rstrip() + "\n")


# driver

def arguments(argv):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py")
    parser.add_argument("--revision", required=True, help="commit at which the runs were made")
    parser.add_argument("--signoff-run", required=True)
    parser.add_argument("--prelayout-run", required=True)
    parser.add_argument("--bias-run", required=True)
    parser.add_argument("--config", default=str(ROOT / "signoff" / "mixer.toml"))
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--yield-extracted", default=str(ROOT / "doc" / "mixer_yield.rst"))
    parser.add_argument("--yield-schematic", default=str(ROOT / "doc" / "mixer_yield_schematic.rst"))
    parser.add_argument("--sizing", default=str(ROOT / "doc" / "sizing" / "bias.rst"))
    parser.add_argument("--symbol", default=str(ROOT / "mixer" / "mixer.sym"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "mixer.gds"))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef" / "mixer.lef"))
    parser.add_argument("--lyp", default=None)
    parser.add_argument("--out", default=str(ROOT / "doc"))
    return parser.parse_args(argv)


def generate(options):
    if not re.fullmatch(r"[0-9a-f]{7,40}", options.revision):
        raise DatasheetError(f"revision '{options.revision}' is not a commit")
    if options.lyp is None:
        if not os.environ.get("PDK_ROOT"):
            raise DatasheetError("PDK_ROOT is not set")
        options.lyp = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" /
                          "tech" / "sg13g2.lyp")

    config = configuration(options.config, options.root)
    corners = config["corners"]
    signoff_run, prelayout_run = Path(options.signoff_run), Path(options.prelayout_run)

    # tables
    rows = {"extracted": extracted_rows(config, signoff_run),
            "schematic": schematic_rows(config, prelayout_run)}
    report = read_report(signoff_run)
    for spec in config["specs"]:
        recorded = report["figures"].get(f"spec.{spec.name}")
        if recorded is None or abs(recorded - rows["extracted"][spec.name].worst) > 1e-9 * max(1, abs(recorded)):
            raise DatasheetError(f"{signoff_run / 'report.json'}: spec.{spec.name} is {recorded}, the "
                                 f"values give {rows['extracted'][spec.name].worst}")

    samples = {}
    for spec in config["specs"]:
        if spec.statistic != "3sigma":
            continue
        folders = {"extracted": signoff_run / "spec" / spec.bench,
                   "schematic": prelayout_run / spec.bench / "spec" / spec.bench}
        for netlist, folder in folders.items():
            if spec.name in rows[netlist]:
                found = sample_figures(spec, folder)
                check_samples(spec, rows[netlist][spec.name], found, folder)
                samples.setdefault(spec.figure, {})[netlist] = found

    available = linearity(config, rows, signoff_run, prelayout_run)
    records = noise_records(config, rows, signoff_run)

    levels = read_bias(options.bias_run, corners)
    yields = {"extracted": read_yield(options.yield_extracted, corners),
              "schematic": read_yield(options.yield_schematic, corners)}
    for netlist, page in yields.items():
        if page["netlist"] != netlist:
            raise DatasheetError(f"yield page of the {netlist} netlist says '{page['netlist']}'")
    sizing = read_sizing(options.sizing, corners)

    decks = {}
    for bench in ("conversion", "twotone", "compression", "lo_only"):
        folder = signoff_run / "spec" / bench / (TYPICAL if bench != "lo_only" else f"{TYPICAL}_sample_1")
        decks[bench] = deck(folder / "run.sp")
    sweeps = linearity_sweeps(config, available, signoff_run, prelayout_run)
    for bench, parsed in decks.items():
        for corner in corners:
            if parsed["vdd"] != config["vdd"][corner]:
                raise DatasheetError(f"{bench}: VDD {parsed['vdd']} V, the configuration says "
                                     f"{config['vdd'][corner]} V at {corner}")

    pins = symbol_pins(options.symbol)
    lef = read_lef(options.lef, "mixer")
    if sorted(lef["pins"]) != sorted(name for name, _ in pins):
        raise DatasheetError(f"{options.lef}: pins {lef['pins']}, the symbol has {[p for p, _ in pins]}")
    recorded = report["inputs"].get("build/lef/mixer.lef")
    if recorded != lef["sha256"]:
        raise DatasheetError(f"{options.lef}: SHA-256 {lef['sha256'][:12]}, the sign-off run recorded "
                             f"{str(recorded)[:12]}; the LEF and layout are not the ones signed off")

    # pictures
    pictures = Path(options.out) / "datasheet"
    pictures.mkdir(parents=True, exist_ok=True)
    for old in pictures.glob("*.png"):
        old.unlink()
    with tempfile.TemporaryDirectory() as scratch:
        svg = Path(scratch) / "mixer.svg"
        export_symbol(options.symbol, svg)
        draw_symbol(svg, pictures / "symbol.png", pins)
    draw_layout(options.gds, options.lyp, pictures / "layout.png")

    curves = {}
    for corner in corners:
        curves[(f"extracted {corner}", "o-" if corner == TYPICAL else ".-")] = \
            compression_curve(signoff_run / "spec" / "compression" / corner)
    curves[(f"schematic {TYPICAL}", "s--")] = \
        compression_curve(prelayout_run / "compression" / "spec" / "compression" / TYPICAL)
    plot_compression(curves, pictures / "compression.png", f"compression records, {options.revision}")
    plot_twotone(twotone_points(signoff_run / "spec" / "twotone" / TYPICAL), pictures / "twotone.png",
                 f"twotone records, {TYPICAL}, extracted, {options.revision}")
    plot_bias(sizing, levels, corners, pictures / "bias.png")

    specs = {spec.name: spec for spec in config["specs"]}
    for name, label, path in (("if_offset", "differential IF DC offset", "offset.png"),
                              ("lo_leakage", "LO power at the RF port", "leakage.png")):
        spec = specs.get(name)
        if spec is None or spec.figure not in samples:
            raise DatasheetError(f"no samples of row {name}")
        limits = [(spec.high, f"{name} limit")] if name == "lo_leakage" else []
        if name == "lo_leakage" and "lo_leakage_low" in specs:
            limits.append((specs["lo_leakage_low"].high, "stretch target"))
        plot_histogram(samples[spec.figure], spec.unit, limits, label, pictures / path)

    runs = {"signoff": str(signoff_run), "prelayout": str(prelayout_run), "bias": str(options.bias_run),
            "yield extracted": "Mismatch yield (extracted)", "yield schematic": "Mismatch yield (schematic)",
            "sizing": "Switch sizing, section Gate bias"}
    context = {"config": config, "rows": rows, "levels": levels, "revision": options.revision,
               "report": report, "lef": lef, "decks": decks, "pins": pins, "yields": yields,
               "sizing": sizing, "runs": runs, "available": available, "records": records,
               "sweeps": sweeps}
    write_page(Path(options.out) / "mixer_datasheet.rst", context)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        generate(options)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
