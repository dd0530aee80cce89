import argparse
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

from bench import spice
from bench.pages import revision, table

ROOT = spice.ROOT
NETLISTS = ("extracted", "schematic")
SAMPLES = 200
RESULTS = "figures.json"
PROBE_CORNER = "mos_tt"
PROBE_SAMPLES = 2

# signoff sim exits 1 when a row is missed or a run gave no figure; the run
# folders decide which
SIM_EXITS = (0, 1)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
REFUSAL = re.compile(r"^post: (.+)$")
SIMULATOR_ERROR = re.compile(r"^\s*error\b.*", re.IGNORECASE)
RANGE = re.compile(rf"(\w+)=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)")
VALUE = re.compile(rf"(\w+)=({NUMBER})(?=,|$)")
FAILED_RUNS = re.compile(r"^(\d+) of (\d+) runs failed")


class YieldError(RuntimeError):
    pass


@dataclass(frozen=True)
class Study:
    """The yield run of one configuration: the cell it names, where its runs and pages go, the
    measured seconds of set-up and of one run of each bench by netlist, the make target and
    module that run it, and a sentence of the page for any bench that needs one."""
    config: Path
    cell: str
    runs: Path
    pages: dict
    times: dict
    make: str
    module: str
    notes: dict = field(default_factory=dict)


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise YieldError(f"cannot read {path}: {error}") from error


def configuration(path):
    """Benches, corners and binding bench rows of a configuration and its includes, in file order."""
    path = Path(path)
    root = path.parent.parent
    files, queue = [], [path]
    while queue:
        current = queue.pop(0)
        if current in files:
            raise YieldError(f"{current} is included twice")
        files.append(current)
        included = read_toml(current).get("include", [])
        queue += [root / name for name in ([included] if isinstance(included, str) else included)]

    benches, corners, rows = {}, [], []
    for current in files:
        data = read_toml(current)
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        corners += [corner["name"] for corner in data.get("corner", [])]
        rows += data.get("spec", [])
    if not corners:
        raise YieldError(f"{path} and its includes give no corner")

    binding = []
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if row.get("stretch", False) or bench not in benches:
            continue
        if "min" not in row and "max" not in row:
            raise YieldError(f"row {row['name']} has neither min nor max")
        if row.get("statistic") not in (None, "3sigma"):
            raise YieldError(f"row {row['name']}: statistic {row['statistic']!r} is not handled")
        binding.append({"name": row["name"], "bench": bench, "figure": figure,
                        "min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", ""),
                        "statistic": row.get("statistic")})
    if not binding:
        raise YieldError(f"{path} has no binding row on a bench")
    used = list(dict.fromkeys(row["bench"] for row in binding))

    # signoff runs a bench without mismatch only when one of its rows, stretch rows
    # included, has no samples
    nominal = {name: any("samples" not in row for row in rows
                         if row.get("figure", "").partition(".")[0] == name) for name in used}
    return {"path": path, "files": files, "benches": {name: benches[name] for name in used},
            "nominal": nominal, "corners": corners, "rows": binding}


def figures_of(config, bench):
    return list(dict.fromkeys(row["figure"] for row in config["rows"] if row["bench"] == bench))


# count and time

def run_count(config, samples=SAMPLES):
    return sum((samples + config["nominal"][bench]) * len(config["corners"])
               for bench in config["benches"])


def part_seconds(config, bench, netlist, cores, times, samples=SAMPLES):
    """Set-up, then the runs in waves of one run a core."""
    if cores < 1:
        raise YieldError(f"{cores} cores")
    try:
        setup, run = times[netlist][bench]
    except KeyError:
        raise YieldError(f"no measured time of bench {bench} on the {netlist} netlist; "
                         f"the probe action measures it") from None
    return setup + math.ceil((samples + config["nominal"][bench]) / cores) * run


def estimate(config, parts, netlist, cores, times, samples=SAMPLES):
    return sum(part_seconds(config, bench, netlist, cores, times, samples) for bench, _ in parts)


def plan(config, netlist, times):
    """Every bench and corner, one corner at a time and the quickest bench first, so that a
    stopped run holds every row at the corners that it finished."""
    order = sorted(config["benches"], key=lambda bench: times.get(netlist, {}).get(bench, (0, 0))[1])
    return [(bench, corner) for corner in config["corners"] for bench in order]


def duration(seconds):
    minutes = round(seconds / 60)
    if minutes < 60:
        return f"{minutes} min"
    return f"{minutes // 60} h {minutes % 60:02d} min"


# one run folder

def first_error(log):
    for line in log.read_text(errors="replace").splitlines():
        if SIMULATOR_ERROR.match(line):
            return line.strip()
    return None


def read_run(folder, figures, post=True):
    """Figures of one run, or {'failed': reason} for a run that the bench or the simulator refused."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise YieldError(f"{folder}: no run.log, so the run did not finish")
    record = folder / "post.log" if post else log
    if not record.is_file():
        reason = first_error(log)
        if reason is None:
            raise YieldError(f"{folder}: no post.log, and run.log shows no simulator error")
        return {"failed": f"ngspice: {reason}"}

    text = record.read_text(errors="replace")
    lines = text.splitlines()
    found = {}
    try:
        logged = spice.figures(text, record, figures)
    except spice.SpiceError as error:
        raise YieldError(str(error)) from None
    for name, value in logged:
        if name in found:
            raise YieldError(f"{record}: {name} is printed twice")
        found[name] = value
    if len(found) == len(figures):
        return found
    if found:
        missing = [name for name in figures if name not in found]
        raise YieldError(f"{record}: {', '.join(missing)} missing beside {', '.join(found)}")

    # a run without figures must carry the post script's refusal or a simulator error;
    # anything else, such as a traceback, is a fault of the bench and stops the corner
    if not post or not lines:
        reason = first_error(log)
        if reason is not None:
            return {"failed": f"ngspice: {reason}"}
    refusals = [match.group(1) for match in map(REFUSAL.match, lines) if match]
    if post and refusals:
        return {"failed": refusals[-1]}
    raise YieldError(f"{record}: no figure of {', '.join(figures)} and no refusal")


def read_part(out, bench, corner, figures, samples, nominal, post=True):
    base = Path(out) / "spec" / bench
    if not base.is_dir():
        raise YieldError(f"{base}: no run folders")
    names = {f"{corner}_sample_{sample}": sample for sample in range(1, samples + 1)}
    if nominal:
        names[corner] = 0
    found = {path.name for path in base.iterdir() if path.is_dir()}
    extra = sorted(found - set(names))
    if extra:
        raise YieldError(f"{base}: unexpected run folder {extra[0]}")
    missing = sorted(names[name] for name in set(names) - found)
    if missing:
        raise YieldError(f"{bench} at {corner}: sample {missing[0]} has no run folder"
                         + (f" ({len(missing)} samples missing)" if len(missing) > 1 else ""))
    runs = {}
    for name, sample in names.items():
        try:
            runs[sample] = read_run(base / name, figures, post)
        except YieldError as error:
            which = "the nominal run" if sample == 0 else f"sample {sample}"
            raise YieldError(f"{bench} at {corner}, {which}: {error}") from None
    return {"nominal": runs.get(0), "samples": [runs[sample] for sample in range(1, samples + 1)]}


def close(value, printed, relative):
    return abs(value - printed) <= 1e-4 + relative * abs(printed)


def check_printed(output, bench, corner, part, figures, rows=()):
    """The ranges that signoff printed for the samples, its nominal figures and its mean - 3 sigma
    and mean + 3 sigma of each three-sigma row must agree with the run folders."""
    prefix = f"{bench} {corner} mismatch: "
    lines = [line[len(prefix):] for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise YieldError(f"signoff printed {len(lines)} mismatch lines of {bench} at {corner}, "
                         f"not one")
    failed = [sample for sample, run in enumerate(part["samples"], 1) if "failed" in run]
    count = FAILED_RUNS.match(lines[0])
    if count:
        if (int(count.group(1)), int(count.group(2))) != (len(failed), len(part["samples"])):
            raise YieldError(f"{bench} at {corner}: signoff counts {count.group(1)} of "
                             f"{count.group(2)} runs failed, the run folders {len(failed)} of "
                             f"{len(part['samples'])}")
    else:
        if failed:
            raise YieldError(f"{bench} at {corner}: sample {failed[0]} gave no figure, but signoff "
                             f"printed no failed run")
        ranges = {match.group(1): tuple(map(float, match.group(2, 3, 4)))
                  for match in RANGE.finditer(lines[0])}
        for name in figures:
            if name not in ranges:
                raise YieldError(f"{bench} at {corner}: signoff printed no range of {name}")
            values = np.array([run[name] for run in part["samples"]])
            least, greatest, sigma = ranges[name]
            if not (close(values.min(), least, 1e-4) and close(values.max(), greatest, 1e-4)
                    and close(values.std(ddof=1), sigma, 1e-2)):
                raise YieldError(f"{bench} at {corner}: {name} of the run folders spans "
                                 f"{values.min():g} to {values.max():g} (sigma "
                                 f"{values.std(ddof=1):.3g}), signoff printed {least:g} to "
                                 f"{greatest:g} (sigma {sigma:g})")
        for row in rows:
            if row["statistic"] != "3sigma":
                continue
            pattern = re.compile(rf"^row {row['name']}, .*3sigma of (\d+) samples; 2 values from "
                                 rf"({NUMBER}) to ({NUMBER})", re.MULTILINE)
            match = pattern.search(output)
            if not match:
                raise YieldError(f"{bench} at {corner}: signoff printed no three-sigma values of "
                                 f"row {row['name']}")
            values = np.array([run[row["figure"]] for run in part["samples"]])
            low = values.mean() - 3 * values.std(ddof=1)
            high = values.mean() + 3 * values.std(ddof=1)
            count, printed_low, printed_high = match.groups()
            if not (int(count) == len(values) and close(low, float(printed_low), 1e-3)
                    and close(high, float(printed_high), 1e-3)):
                raise YieldError(f"{bench} at {corner}: row {row['name']} spans {low:g} to "
                                 f"{high:g} over {len(values)} samples, signoff printed "
                                 f"{printed_low} to {printed_high} over {count}")

    if part["nominal"] is None:
        return
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise YieldError(f"signoff printed {len(lines)} nominal lines of {bench} at {corner}, "
                         f"not one")
    printed = {match.group(1): float(match.group(2)) for match in VALUE.finditer(lines[0])}
    for name in figures:
        if "failed" in part["nominal"]:
            if name in printed:
                raise YieldError(f"{bench} at {corner}: signoff printed a nominal {name}, but the "
                                 f"run folder gives none")
        elif name not in printed or not close(part["nominal"][name], printed[name], 1e-4):
            raise YieldError(f"{bench} at {corner}: nominal {name} is {part['nominal'][name]:g} "
                             f"in the run folder, {printed.get(name, 'nothing')} printed")


# stored parts

def store(path, record):
    """Write the record beside its place, then rename it, so that a stopped run never leaves half
    a record."""
    path = Path(path)
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(temporary, path)


def valid_run(run, figures):
    if not isinstance(run, dict):
        return False
    if "failed" in run:
        return isinstance(run["failed"], str)
    return all(isinstance(run.get(name), (int, float)) and math.isfinite(run[name])
               for name in figures)


def load(path, bench, corner, netlist, figures, samples, nominal):
    """A stored part, or None when there is none or it does not belong to this run."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(record, dict):
        return None
    same = (record.get("bench"), record.get("corner"), record.get("netlist"),
            record.get("samples_per_corner")) == (bench, corner, netlist, samples)
    runs = record.get("samples")
    if not same or not isinstance(runs, list) or len(runs) != samples:
        return None
    if not all(valid_run(run, figures) for run in runs):
        return None
    if nominal != (record.get("nominal") is not None):
        return None
    if nominal and not valid_run(record["nominal"], figures):
        return None
    return record


def part_folder(netlist, bench, corner, root):
    return Path(root) / netlist / f"{bench}_{corner}"


def stored_parts(config, netlist, root, samples=SAMPLES):
    found = {}
    for bench, corner in plan(config, netlist, {}):
        record = load(part_folder(netlist, bench, corner, root) / RESULTS, bench, corner, netlist,
                      figures_of(config, bench), samples, config["nominal"][bench])
        if record is not None:
            found[(bench, corner)] = record
    return found


# simulation

def signoff_command(config, bench, corner, samples, out, cores, netlist):
    if netlist not in NETLISTS:
        raise YieldError(f"netlist {netlist!r} is neither {' nor '.join(NETLISTS)}")
    command = ["signoff", "sim", os.path.relpath(config["path"], ROOT), bench, "--corner", corner,
               "--samples", str(samples), "--out", str(out), "-j", str(cores)]
    return command + (["--schematic"] if netlist == "schematic" else [])


def environment():
    return {**os.environ, "OMP_NUM_THREADS": "1"}


def simulate(command):
    """Run signoff in its own process group, and take the group down with it if stopped."""
    process = subprocess.Popen(command, cwd=ROOT, env=environment(), stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        output, _ = process.communicate()
    except BaseException:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()
        raise
    if process.returncode not in SIM_EXITS:
        raise YieldError(f"{' '.join(command)} exited {process.returncode}:\n{output}")
    return output


def run_part(config, bench, corner, netlist, cores, started_at, root, samples=SAMPLES):
    out = part_folder(netlist, bench, corner, root)
    out.parent.mkdir(parents=True, exist_ok=True)
    figures = figures_of(config, bench)
    start = time.time()
    output = simulate(signoff_command(config, bench, corner, samples, out, cores, netlist))
    seconds = time.time() - start
    (out / "signoff.log").write_text(output)
    part = read_part(out, bench, corner, figures, samples, config["nominal"][bench],
                     "post" in config["benches"][bench])
    check_printed(output, bench, corner, part, figures,
                  [row for row in config["rows"] if row["bench"] == bench])
    record = {"bench": bench, "corner": corner, "netlist": netlist,
              "samples_per_corner": samples, "revision": started_at, "cores": cores,
              "seconds": round(seconds, 1), **part}
    store(out / RESULTS, record)

    # about 2 GB of waveforms over a full run; the figures are kept, and so are the
    # waveforms of a refused run
    for waveform in out.glob("spec/*/*/*.dat"):
        if (waveform.parent / "post.log").is_file() and "failed" not in read_run(
                waveform.parent, figures, "post" in config["benches"][bench]):
            waveform.unlink()
    return record


def probe(config, netlist, folder):
    """Seconds of set-up and of one run of each bench, from one short run on a single core."""
    figures = {}
    for bench in config["benches"]:
        out = Path(folder) / netlist / bench
        start = time.time()
        simulate(signoff_command(config, bench, PROBE_CORNER, PROBE_SAMPLES, out, 1, netlist))
        stop = time.time()
        decks = list((out / "spec" / bench).glob("*/run.sp"))
        expected = PROBE_SAMPLES + config["nominal"][bench]
        if len(decks) != expected:
            raise YieldError(f"{out}: {len(decks)} runs, not {expected}")
        setup = min(deck.stat().st_mtime for deck in decks) - start
        figures[bench] = (round(setup, 1), round((stop - start - setup) / len(decks), 1))
        print(f"{netlist} {bench}: {setup:.1f} s set-up, "
              f"{(stop - start - setup) / len(decks):.1f} s a run", flush=True)
    return figures


# yield

def meets(value, row):
    return ((row["min"] is None or value >= row["min"])
            and (row["max"] is None or value <= row["max"]))


def statistic(row):
    """What a three-sigma row holds: mean + 3 sigma against a max, mean - 3 sigma against a min,
    and |mean| + 3 sigma against a symmetric pair."""
    if row["min"] is not None and row["max"] is not None:
        if row["min"] != -row["max"]:
            raise YieldError(f"{row['name']}: the limits {row['min']} and {row['max']} are not "
                             f"symmetric, so |mean| + 3 sigma does not apply")
        return "|mean| + 3 sigma", row["max"], "both"
    if row["max"] is not None:
        return "mean + 3 sigma", row["max"], "max"
    return "mean - 3 sigma", row["min"], "min"


def three_sigma(values, row):
    if len(values) < 2:
        raise YieldError(f"{row['name']}: {len(values)} samples give no sigma")
    _, limit, side = statistic(row)
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    if side == "min":
        value = mean - 3 * sigma
        met = value >= limit
    else:
        value = (abs(mean) if side == "both" else mean) + 3 * sigma
        met = value <= limit
    return {"value": value, "limit": limit, "met": met, "mean": mean, "sigma": sigma}


def margin(value, row):
    """Distance of a figure inside the row's nearest limit; negative past it."""
    distances = []
    if row["min"] is not None:
        distances.append(value - row["min"])
    if row["max"] is not None:
        distances.append(row["max"] - value)
    return min(distances)


def row_yield(row, runs):
    """Samples that meet the row, and the sample nearest its limit; a run that gave no figure
    misses the row and is the worst sample of its corner."""
    values = [run[row["figure"]] for run in runs if "failed" not in run]
    failed = [sample for sample, run in enumerate(runs, 1) if "failed" in run]
    met = sum(meets(value, row) for value in values)
    if failed:
        worst = {"sample": failed[0], "value": None, "margin": -math.inf}
    else:
        margins = [margin(run[row["figure"]], row) for run in runs]
        index = int(np.argmin(margins))
        worst = {"sample": index + 1, "value": runs[index][row["figure"]],
                 "margin": margins[index]}
    result = {"met": met, "samples": len(runs), "failed": failed, "values": values,
              "worst": worst}
    if row["statistic"] == "3sigma":
        result["spread"] = None if failed else three_sigma(values, row)
    return result


def worst_corner(results, corners):
    """The corner of least yield; among corners of equal yield, the one whose worst sample lies
    nearest its limit or furthest past it, and then the first in the configuration's order."""
    worst, worst_key = None, None
    for corner in corners:
        if corner not in results:
            continue
        found = results[corner]
        key = (found["met"] / found["samples"], found["worst"]["margin"])
        if worst is None or key < worst_key:
            worst, worst_key = corner, key
    return worst


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g} {row['unit']}"
    if row["max"] is not None:
        return f"at most {row['max']:g} {row['unit']}"
    return f"at least {row['min']:g} {row['unit']}"


def remaining_seconds(config, missing, parts, netlist, cores, times, samples):
    """Time of the missing parts at the rate that each bench ran here, or at the probe's rate for
    a bench that has not run."""
    total = 0.0
    for bench, corner in missing:
        done = [record for (name, _), record in parts.items() if name == bench]
        if done:
            total += sum(record["seconds"] * record["cores"] for record in done) / len(done) / cores
        else:
            total += part_seconds(config, bench, netlist, cores, times, samples)
    return total


def measured(config, results):
    """Each row and corner that has results, in the configuration's order."""
    for row in config["rows"]:
        for corner in config["corners"]:
            if corner in results[row["name"]]:
                yield row, corner, results[row["name"]][corner]


def page(study, config, parts, netlist, samples=SAMPLES, failures=None, generator=None):
    """The text of the yield page from the stored parts."""
    if not parts:
        raise YieldError(f"no part of the {netlist} run is stored in {Path(study.runs) / netlist}")
    corners = config["corners"]
    order = plan(config, netlist, study.times)
    missing = [part for part in order if part not in parts]
    revisions = {}
    for record in parts.values():
        revisions[record["revision"]] = revisions.get(record["revision"], 0) + 1
    used = sorted({record["cores"] for record in parts.values()})
    seconds = sum(record["seconds"] for record in parts.values())
    runs = sum(samples + config["nominal"][bench] for bench, _ in parts)
    commands = {name: study.make + (" NETLIST=schematic" if name == "schematic" else "")
                for name in NETLISTS}
    command = commands[netlist]
    generator = generator or command
    other = "schematic" if netlist == "extracted" else "extracted"
    sampled = ", ".join(bench for bench in config["benches"] if not config["nominal"][bench])
    named = [os.path.relpath(path, ROOT) for path in config["files"]]
    limits = ", ".join(named[1:] or named[:1])
    notes = "".join(study.notes[bench] + " " for bench in config["benches"] if bench in study.notes)

    text = ["Mismatch yield", "==============", "",
            f".. generated by ``{generator}`` (bench/yields.py) at {revision()}; do not "
            f"edit", ""]
    text.append(
        f"The binding rows of the specification that a bench measures are run here at "
        f"{samples} mismatch samples a corner, on the {netlist} netlist of the cell {study.cell}. "
        f"Every bench and corner is one call of ``signoff sim {named[0]} BENCH --corner CORNER "
        f"--samples {samples}``"
        + (" with ``--schematic``" if netlist == "schematic" else "")
        + f", which draws the samples with seeds 1 to {samples} from the kit's mismatch "
        f"sections and adds a run without mismatch (the nominal run) for every bench but "
        f"{sampled}. The figure of each sample is read from its own run folder and must agree "
        f"with the range and sigma that signoff prints. The same run on the {other} netlist is "
        f"``{commands[other]}`` and writes {os.path.relpath(study.pages[other], ROOT)}.")
    text.append("")
    text.append(
        f"A sample meets a row when its figure lies within the row's limits in {limits}, the "
        "limit itself included, and the yield is the share of the samples that meet it. A run "
        "that the bench or the simulator refused prints no figure. It is counted as a sample "
        "that misses every row of its bench and is listed under Failed runs, and the three-sigma "
        "figure of a corner with such a run is not given. "
        + notes
        + "A run folder that is missing or holds a figure that cannot be read stops its "
        "bench and corner, which is then not stored and is listed as missing. The worst corner "
        "of a row is the corner of least yield. Among corners of equal yield it is the one "
        "whose worst sample lies nearest the row's limit, or furthest past it, and a corner "
        "with a failed run counts as furthest past it. Only an exact tie of both goes to the "
        f"first tied corner in the order of the configuration ({', '.join(corners)}).")
    text += ["", "Run", "---", ""]
    facts = [["command", f"``{command}``"],
             ["commit of the runs", ", ".join(f"{name} ({count} pair{'s' if count > 1 else ''})"
                                             for name, count in sorted(revisions.items()))],
             ["netlist", netlist],
             ["samples", f"{samples} a corner, seeds 1 to {samples}"],
             ["ngspice runs", f"{runs} of {run_count(config, samples)}"],
             ["cores", ", ".join(map(str, used))],
             ["wall-clock time", f"{duration(seconds)}, the sum of the signoff calls"]]
    text.append(table(["item", "value"], facts))
    if missing:
        rows = sorted({row["name"] for row in config["rows"]
                       for bench, _ in missing if row["bench"] == bench})
        need = remaining_seconds(config, missing, parts, netlist, max(used), study.times,
                                 samples)
        text.append(
            f"The run is partial. {len(missing)} of {len(order)} bench and corner pairs are "
            f"missing, which leaves out rows {', '.join(rows)} at the corners below. They need "
            f"about {duration(need)} more on {max(used)} cores, at the rate measured here for "
            f"benches that ran and at the probe's rate for the others.")
        text.append("")
        listed = [[bench, corner, (failures or {}).get((bench, corner), "not stored")]
                  for bench, corner in missing]
        text.append(table(["bench", "corner", "state"], listed))

    text += ["Yield", "-----", ""]
    text.append(f"Each entry gives the samples that meet the row, of {samples}.")
    text.append("")
    results = {}
    rows = []
    for row in config["rows"]:
        results[row["name"]] = {corner: row_yield(row, parts[(row["bench"], corner)]["samples"])
                                for corner in corners if (row["bench"], corner) in parts}
        found = results[row["name"]]
        entries = [f"{found[corner]['met']} ({100 * found[corner]['met'] / samples:.1f} %)"
                   if corner in found else "--" for corner in corners]
        worst = worst_corner(found, corners)
        if worst is not None and len(found) < len(corners):
            worst += f" of {len(found)}"
        rows.append([row["name"], limit_text(row), *entries, worst or "--"])
    text.append(table(["row", "limit", *corners, "worst corner"], rows))
    if any(len(found) < len(corners) for found in results.values()):
        text.append("A worst corner marked \"of N\" is the worst of the N corners that finished.")
        text.append("")

    text += ["Worst samples", "-------------", ""]
    text.append("The sample of each row and corner whose figure lies nearest the row's limit, "
                "and its margin, the distance inside the nearest limit (negative past it).")
    text.append("")
    rows = []
    for row, corner, found in measured(config, results):
        worst = found["worst"]
        if worst["value"] is None:
            rows.append([row["name"], corner, worst["sample"], "failed", "--"])
        else:
            # a margin between two dBm figures is in dB
            difference = "dB" if row["unit"] == "dBm" else row["unit"]
            rows.append([row["name"], corner, worst["sample"],
                         f"{worst['value']:.4g} {row['unit']}",
                         f"{worst['margin']:.4g} {difference}"])
    text.append(table(["row", "corner", "sample", "figure", "margin"], rows))

    text += ["Three-sigma rows", "----------------", ""]
    text.append(f"The statistic of each three-sigma row over the {samples} samples, with sigma "
                f"taken with N - 1, against the row's limit.")
    text.append("")
    rows = []
    for row in config["rows"]:
        if row["statistic"] != "3sigma":
            continue
        found = results[row["name"]]
        entries = []
        for corner in corners:
            if corner not in found:
                entries.append("--")
            elif found[corner]["spread"] is None:
                entries.append(f"none ({len(found[corner]['failed'])} failed)")
            else:
                entries.append(f"{found[corner]['spread']['value']:.4g}")
        label, limit, _ = statistic(row)
        label = label.replace("|", "\\|")
        rows.append([row["name"], f"{label} ({row['unit']})", f"{limit:g}", *entries])
    text.append(table(["row", "statistic", "limit", *corners], rows))

    text += ["Figures", "-------", ""]
    text.append(f"The spread of each row's figure over the {samples} samples, with the nominal "
                f"run where the bench has one.")
    text.append("")
    rows = []
    for row, corner, found in measured(config, results):
        values = np.array(found["values"])
        nominal = parts[(row["bench"], corner)]["nominal"]
        if nominal is None:
            shown = "--"
        elif "failed" in nominal:
            shown = "failed"
        else:
            shown = f"{nominal[row['figure']]:.4g}"
        spread = ([f"{values.min():.4g}", f"{values.mean():.4g}", f"{values.max():.4g}",
                   f"{values.std(ddof=1):.4g}"] if len(values) > 1 else ["--"] * 4)
        rows.append([row["name"], corner, row["unit"], shown, *spread])
    text.append(table(["row", "corner", "unit", "nominal", "least", "mean", "greatest", "sigma"],
                      rows))

    text += ["Failed runs", "-----------", ""]
    failed = []
    for bench, corner in order:
        if (bench, corner) not in parts:
            continue
        record = parts[(bench, corner)]
        if record["nominal"] is not None and "failed" in record["nominal"]:
            failed.append([bench, corner, "nominal", record["nominal"]["failed"]])
        failed += [[bench, corner, str(sample), run["failed"]]
                   for sample, run in enumerate(record["samples"], 1) if "failed" in run]
    if failed:
        text.append(table(["bench", "corner", "sample", "reason"], failed))
    else:
        text.append("Every stored run printed its figures.")
        text.append("")
    return "\n".join(text).rstrip() + "\n"


# commands

def main(argv, study):
    parser = argparse.ArgumentParser(prog=f"python -m {study.module}")
    parser.add_argument("action", choices=("run", "plan", "report", "probe"))
    parser.add_argument("--netlist", choices=NETLISTS, default="extracted")
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    netlist, cores = arguments.netlist, arguments.cores
    if cores < 1:
        parser.error(f"--cores {cores}")

    try:
        config = configuration(study.config)
        if arguments.action == "probe":
            print(json.dumps(probe(config, netlist, Path(study.runs) / "probe")))
            return 0
        order = plan(config, netlist, study.times)
        parts = stored_parts(config, netlist, study.runs)
        left = [part for part in order if part not in parts]
        print(f"yield: {netlist} netlist, {len(config['benches'])} benches x "
              f"{len(config['corners'])} corners x ({SAMPLES} samples + nominal where a bench has "
              f"one) = {run_count(config)} ngspice runs; {len(parts)} of {len(order)} bench and "
              f"corner pairs stored, {len(left)} to run, about "
              f"{duration(estimate(config, left, netlist, cores, study.times))} on {cores} cores",
              flush=True)
        if arguments.action == "plan":
            return 0

        failures = {}
        if arguments.action == "run":
            # the benches and the design are read as they stood when the run began
            started_at = revision()
            # a stop by kill must reach the simulations as well
            signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(128 + number))
            for index, (bench, corner) in enumerate(left, 1):
                started = time.time()
                try:
                    record = run_part(config, bench, corner, netlist, cores, started_at,
                                      study.runs)
                except YieldError as error:
                    failures[(bench, corner)] = "failed: " + str(error).splitlines()[0][:160]
                    print(f"yield: {bench} at {corner} FAILED: {error}", file=sys.stderr,
                          flush=True)
                    continue
                parts[(bench, corner)] = record
                refused = sum("failed" in run for run in record["samples"])
                print(f"yield: [{index}/{len(left)}] {bench} at {corner}: {SAMPLES} samples, "
                      f"{refused} failed runs, {time.time() - started:.0f} s", flush=True)

        path = Path(study.pages[netlist])
        generator = None
        if arguments.action == "report":
            generator = f"python -m {study.module} report" + (
                " --netlist schematic" if netlist == "schematic" else "")
        path.write_text(page(study, config, parts, netlist, failures=failures,
                             generator=generator))
        missing = [part for part in order if part not in parts]
        print(f"yield: {os.path.relpath(path, ROOT)} written from {len(parts)} of {len(order)} bench "
              f"and corner pairs", flush=True)
        if failures:
            print(f"yield: {len(failures)} bench and corner pairs failed", file=sys.stderr)
        if missing:
            print(f"yield: the table is partial; {len(missing)} bench and corner pairs are "
                  f"missing", file=sys.stderr)
            return 1
        return 0
    except YieldError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
