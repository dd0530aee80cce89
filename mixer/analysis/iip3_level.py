import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from bench import pages, spice, tones, yields  # noqa: E402
from mixer.analysis import mismatch_yield, post  # noqa: E402

BENCH = "twotone"
ROW = "iip3"
NETLISTS = ("schematic", "extracted")

# the specification's level of -30 dBm, 10 dB either side in 5 dB steps, and
# then 1 dB steps past -20 dBm, where the IM3 slope nears the edge of its window
LEVELS = (-40, -35, -30, -25, -20, -19, -18)
RECORD_LEVEL = -30

RUNS = spice.ROOT / "build" / "iip3_level"
PAGE = spice.ROOT / "doc" / "mixer_iip3_level.rst"
PLOT = spice.ROOT / "doc" / "iip3_level" / "iip3_level.png"

# the post script prints four decimals; a figure read again from the records
# must agree to its last digit
PRINTED = 1e-4 + 1e-9
PRINTED_LINE = re.compile(r"^(\w+) = (\S+)$")
REFUSED = "no IIP3 is read from it"

# the source sets the available power of each tone exactly, so the fit of the
# source record finds the level asked for
LEVEL_TOLERANCE = 0.05


class LevelError(RuntimeError):
    pass


@dataclass
class Reading:
    netlist: str
    corner: str
    level: float
    tone_dbm: float
    slopes: tuple
    iip3_dbm: float | None
    iip3_avail_dbm: float | None


def shift(level):
    return float(level - RECORD_LEVEL)


def run_folder(out, corner, level):
    return Path(out) / "spec" / BENCH / f"{corner}_shift_{shift(level):.1f}"


def part_folder(netlist, corner, root=RUNS):
    return Path(root) / netlist / corner


def done(netlist, corner, levels=LEVELS, root=RUNS):
    return all((run_folder(part_folder(netlist, corner, root), corner, level) / "post.log").is_file()
               for level in levels)


def command(netlist, corner, levels, out, jobs):
    line = ["signoff", "sim", "signoff/mixer.toml", BENCH, "--corner", corner,
            "--at", "shift=" + ",".join(f"{shift(level):g}" for level in levels),
            "--out", str(out), "-j", str(jobs)]
    return line + (["--schematic"] if netlist == "schematic" else [])


def printed_figures(path):
    """The post script's 'name = value' lines, or the reason it gave for reading no IIP3."""
    if not path.is_file():
        raise LevelError(f"{path}: no post.log")
    figures, refusal = {}, None
    for line in path.read_text().splitlines():
        match = PRINTED_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise LevelError(f"{path}: {line!r} is not a number") from None
        elif line.startswith("post: ") and REFUSED in line:
            refusal = line
        elif line.strip():
            raise LevelError(f"{path}: unread line {line!r}")
    if bool(figures) == bool(refusal):
        raise LevelError(f"{path}: neither figures alone nor a refusal alone")
    return figures, refusal


def read_run(folder, netlist, corner, level):
    """Tone level, IM3 slopes and IIP3 of one run, read again from its records and held to
    what the post script printed."""
    folder = Path(folder)
    pins, available, fundamentals, intermodulation = post.twotone_levels(folder)
    if abs(available[0] - level) > LEVEL_TOLERANCE:
        raise LevelError(f"{folder}: the tones have {available[0]:.3f} dBm, not {level} dBm")
    slopes = tuple(float(slope) for slope in tones.im3_slopes(pins, intermodulation))
    figures, refusal = printed_figures(folder / "post.log")
    if all(tones.im3_slope_holds(slope) for slope in slopes):
        if refusal:
            raise LevelError(f"{folder}: the slopes {slopes} lie inside the window, but {refusal}")
        iip3 = tones.iip3_dbm(pins, fundamentals, intermodulation)[0]
        iip3_available = tones.iip3_dbm(available, fundamentals, intermodulation)[0]
        for name, value in (("iip3_dbm", iip3), ("iip3_avail_dbm", iip3_available),
                            ("im3_slope_lower", slopes[0]), ("tone_dbm", pins[0])):
            if name not in figures or abs(figures[name] - value) > PRINTED:
                raise LevelError(f"{folder}: {name} reads {value:.4f} from the records, "
                                 f"but the post script printed {figures.get(name)}")
    else:
        if not refusal:
            raise LevelError(f"{folder}: an IM3 slope of {slopes} lies outside the window, "
                             f"but the post script printed an IIP3")
        iip3 = iip3_available = None
    return Reading(netlist, corner, float(level), pins[0], slopes, iip3, iip3_available)


def limit(config=mismatch_yield.STUDY.config):
    rows = [row for row in yields.configuration(config)["rows"] if row["name"] == ROW]
    if len(rows) != 1 or rows[0]["min"] is None:
        raise LevelError(f"{config} holds no single {ROW} row with a least value")
    return rows[0]["min"]


def meets(reading, least):
    return reading.iip3_dbm is not None and reading.iip3_dbm >= least


def worst(readings):
    """The reading of least IIP3 at the RF pins; one that read none is worse than any, and
    ties go to the first."""
    if not readings:
        raise LevelError("no reading to choose from")
    return min(readings, key=lambda reading: -math.inf if reading.iip3_dbm is None
               else reading.iip3_dbm)


def first_failure(readings, least):
    """The lowest level at which any corner misses the row, with the worst reading there;
    None when every level holds."""
    for level in sorted({reading.level for reading in readings}):
        there = worst([reading for reading in readings if reading.level == level])
        if not meets(there, least):
            return there
    return None


def read_all(corners, levels=LEVELS, root=RUNS):
    return [read_run(run_folder(part_folder(netlist, corner, root), corner, level),
                     netlist, corner, level)
            for netlist in NETLISTS for corner in corners for level in levels]


def run_all(corners, jobs, levels=LEVELS, root=RUNS):
    parts = [(netlist, corner) for netlist in NETLISTS for corner in corners]
    left = [part for part in parts if not done(*part, levels, root)]
    seconds = sum(len(levels) * sum(mismatch_yield.TIMES[netlist][BENCH]) for netlist, _ in left) / jobs
    print(f"iip3_level: {len(parts) * len(levels)} runs of the {BENCH} testbench "
          f"({len(levels)} levels, {len(corners)} corners, {len(NETLISTS)} netlists); "
          f"{len(left) * len(levels)} to run, about {seconds / 60:.0f} min on {jobs} cores",
          flush=True)
    revision = pages.revision()
    for netlist, corner in left:
        out = part_folder(netlist, corner, root)
        start = time.time()
        output = yields.simulate(command(netlist, corner, levels, out, jobs))
        (out / "signoff.log").write_text(output)
        (out / "seconds").write_text(f"{time.time() - start:.0f}\n")
        (out / "revision").write_text(revision + "\n")
        print(f"{netlist} {corner}: {time.time() - start:.0f} s", flush=True)


def number(value, digits=2):
    return "--" if value is None else f"{value:.{digits}f}"


def row_cells(reading):
    return [f"{reading.tone_dbm:.2f}", number(reading.iip3_dbm), number(reading.iip3_avail_dbm),
            f"{reading.slopes[0]:.2f}", f"{reading.slopes[1]:.2f}"]


def level_table(readings, netlist, least):
    rows = []
    for level in sorted({reading.level for reading in readings}):
        there = [reading for reading in readings
                 if reading.netlist == netlist and reading.level == level]
        typical = [reading for reading in there if reading.corner == "mos_tt"]
        if len(typical) != 1:
            raise LevelError(f"{netlist}: no single mos_tt run at {level:g} dBm")
        lowest = worst(there)
        rows.append([f"{level:g}", *row_cells(typical[0]), lowest.corner, *row_cells(lowest)[1:],
                     "met" if meets(lowest, least) else "missed"])
    headers = ["tones", "mos_tt at RF pins", "iip3, RF pins", "iip3, available", "slope lower",
               "slope upper", "worst corner", "iip3, RF pins", "iip3, available", "slope lower",
               "slope upper", "row"]
    return pages.table(headers, rows)


def failure_text(readings, netlist, least):
    mine = [reading for reading in readings if reading.netlist == netlist]
    found = first_failure(mine, least)
    if found is None:
        top = max(reading.level for reading in mine)
        return f"On the {netlist} netlist every corner holds the row up to {top:g} dBm tones."
    there = [reading for reading in mine if reading.level == found.level]
    missed = sum(not meets(reading, least) for reading in there)
    if found.iip3_dbm is None:
        slope = min(found.slopes, key=lambda value: -abs(value - tones.IM3_SLOPE))
        why = (f"{missed} of {len(there)} corners miss it, and at {found.corner} no IIP3 is read, "
               f"because an IM3 product rises {slope:.2f} dB/dB, outside "
               f"{tones.IM3_SLOPE:g} ± {tones.IM3_SLOPE_TOLERANCE:g}")
    else:
        why = (f"{missed} of {len(there)} corners miss it, and IIP3 at {found.corner} is "
               f"{found.iip3_dbm:.2f} dBm, below {least:g} dBm")
    text = f"On the {netlist} netlist the row first fails at {found.level:g} dBm tones, where {why}."
    below = [reading.level for reading in mine if reading.level < found.level]
    if below:
        held = worst([reading for reading in mine if reading.level == max(below)])
        text += (f" At {held.level:g} dBm every corner still holds it, with the least IIP3 "
                 f"{held.iip3_dbm:.2f} dBm at {held.corner}.")
    return text


def plot(readings, path, stamp):
    figure, (intercepts, slopes) = plt.subplots(1, 2, figsize=(11, 4.2))
    styles = {"schematic": "--", "extracted": "-"}
    for netlist in NETLISTS:
        mine = [reading for reading in readings if reading.netlist == netlist]
        levels = sorted({reading.level for reading in mine})
        typical = [next(reading for reading in mine if reading.level == level
                        and reading.corner == "mos_tt") for level in levels]
        lowest = [worst([reading for reading in mine if reading.level == level])
                  for level in levels]
        for label, chosen, marker in (("mos_tt", typical, "o"), ("worst corner", lowest, "s")):
            for reference, field in (("RF pins", "iip3_dbm"), ("available", "iip3_avail_dbm")):
                points = [(reading.level, getattr(reading, field)) for reading in chosen
                          if getattr(reading, field) is not None]
                intercepts.plot(*zip(*points), styles[netlist], marker=marker,
                                label=f"{netlist}, {label}, {reference}")
            line, = slopes.plot(levels, [reading.slopes[0] for reading in chosen], styles[netlist],
                                marker=marker, label=f"{netlist}, {label}")
            slopes.plot(levels, [reading.slopes[1] for reading in chosen], styles[netlist],
                        marker=marker, color=line.get_color(), fillstyle="none")
    intercepts.axhline(limit(), color="red", linewidth=0.8)
    intercepts.set_xlabel("tone level, available power of each tone (dBm)")
    intercepts.set_ylabel("IIP3 (dBm)")
    intercepts.legend(fontsize=6)
    for edge in (-1, 1):
        slopes.axhline(tones.IM3_SLOPE + edge * tones.IM3_SLOPE_TOLERANCE, color="red",
                       linewidth=0.8)
    slopes.set_xlabel("tone level, available power of each tone (dBm)")
    slopes.set_ylabel("IM3 slope (dB/dB), lower product filled, upper open")
    slopes.legend(fontsize=6)
    figure.suptitle(f"mixer IIP3 against tone level, {stamp}", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def run_record(corners, root=RUNS):
    """Seconds of the signoff calls, summed, and the commits they ran at."""
    seconds, revisions = 0.0, []
    for netlist in NETLISTS:
        for corner in corners:
            folder = part_folder(netlist, corner, root)
            seconds += float((folder / "seconds").read_text())
            revisions.append((folder / "revision").read_text().strip())
    return seconds, ", ".join(dict.fromkeys(revisions))


def page(readings, corners, stamp, seconds, revisions):
    least = limit()
    runs = len(readings)
    lines = [
        "IIP3 against tone level",
        "=======================",
        "",
        f".. generated by ``make iip3-level`` (mixer/analysis/iip3_level.py) at {stamp}; "
        "do not edit",
        "",
        f"The iip3 row holds IIP3 at the RF pins to at least {least:g} dBm, read by the twotone "
        f"testbench at tones of {RECORD_LEVEL} dBm and 5 dB above, each tone given as the "
        "available power of the source, and the deck's parameter shift moves both levels together. A passive mixer's third-order product does not rise "
        "at exactly 3 dB/dB, so the intercept depends on the level at which it is read. "
        f"``make iip3-level`` ran the same testbench and post script with the lower level set to "
        f"{', '.join(f'{level:g}' for level in LEVELS)} dBm at the corners {', '.join(corners)}, "
        f"on the schematic and after extraction, {runs} runs at {revisions} that took "
        f"{seconds / 60:.0f} min in all. "
        "Each run's IIP3 and slopes were read again from its records and agree with what the "
        "post script printed to its last digit. The table gives the power of each tone at the "
        "RF pins at mos_tt, IIP3 against both references, and the slopes of the lower and the "
        "upper IM3 product between the two levels, at mos_tt and at the corner of least IIP3 "
        "at that level. A run whose slope leaves the window of "
        f"{tones.IM3_SLOPE:g} ± {tones.IM3_SLOPE_TOLERANCE:g} reads no IIP3 (--) and misses the row.",
        "",
    ]
    for netlist in NETLISTS:
        lines += [f"{netlist.capitalize()}, in dBm and dB/dB:", "", level_table(readings, netlist, least)]
    lines += [" ".join(failure_text(readings, netlist, least) for netlist in NETLISTS), "",
              f".. image:: {PLOT.relative_to(PAGE.parent)}", ""]
    PAGE.write_text("\n".join(lines))
    plot(readings, PLOT, stamp)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m mixer.analysis.iip3_level")
    parser.add_argument("step", choices=("run", "page", "all"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--root", type=Path, default=RUNS)
    args = parser.parse_args(argv)
    corners = yields.configuration(mismatch_yield.STUDY.config)["corners"]
    try:
        if args.step in ("run", "all"):
            run_all(corners, args.jobs, root=args.root)
        if args.step in ("page", "all"):
            readings = read_all(corners, root=args.root)
            page(readings, corners, pages.revision(), *run_record(corners, args.root))
    except (LevelError, tones.ToneError, yields.YieldError, OSError, ValueError) as error:
        print(f"iip3_level: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
