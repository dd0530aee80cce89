import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench import spice


def command(config, bench, corner, out, settings=None, schematic=False):
    """signoff sim of one bench at one corner on one core, each setting given with --at."""
    line = ["signoff", "sim", str(config), bench, "--corner", corner]
    for name, value in (settings or {}).items():
        line += ["--at", f"{name}={value:g}"]
    return line + ["--out", str(out), "-j", "1"] + (["--schematic"] if schematic else [])


def simulate(line):
    result = subprocess.run(line, cwd=spice.ROOT, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0:
        raise spice.SpiceError(f"{' '.join(line)} exited {result.returncode}: "
                               f"{result.stdout[-400:]}")


def figure_of(out, bench, figure, log="command.log"):
    """The figure that the one run of the bench under out printed into its log."""
    logs = sorted((Path(out) / "spec" / bench).glob(f"*/{log}"))
    if len(logs) != 1:
        raise spice.SpiceError(f"{out}: {len(logs)} runs of bench {bench} with a {log}, not one")
    return spice.printed(logs[0].read_text(errors="replace"), [figure], logs[0])[figure]


def run(config, bench, corner, out, figure, settings=None, schematic=False, log="command.log"):
    """One run of a bench through signoff sim, and the figure that its log gives."""
    simulate(command(config, bench, corner, out, settings, schematic))
    return figure_of(out, bench, figure, log)


def repeat(measure, cases, count, workers):
    """count calls of measure(case, index) for every case, workers at a time; the figures of
    each case in the order of the index."""
    if count < 1:
        raise ValueError(f"{count} runs of each case")
    jobs = [(case, index) for case in cases for index in range(1, count + 1)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        figures = list(pool.map(lambda job: measure(*job), jobs))
    return {case: [figure for (owner, _), figure in zip(jobs, figures) if owner == case]
            for case in cases}


def spread(figures):
    """Largest less least of a list of figures, and their sample standard deviation."""
    if len(figures) < 2 or not all(math.isfinite(value) for value in figures):
        raise ValueError(f"a spread needs at least two finite figures, not {figures}")
    mean = sum(figures) / len(figures)
    deviation = math.sqrt(sum((value - mean) ** 2 for value in figures) / (len(figures) - 1))
    return max(figures) - min(figures), deviation


def summary(label, figures, unit):
    """The printed line of one case: its figures with their mean and spread, or the figure
    alone when there was one run."""
    if not figures:
        raise ValueError(f"{label}: no run gave a figure")
    if not all(math.isfinite(value) for value in figures):
        raise ValueError(f"{label}: the figures {figures} are not all finite")
    if len(figures) == 1:
        return f"{label}: {figures[0]:.3f} {unit} from one run, which gives no spread"
    width, deviation = spread(figures)
    return (f"{label}: " + " ".join(f"{value:.3f}" for value in figures)
            + f"  mean {sum(figures) / len(figures):.3f}, largest less least {width:.3f}, "
            f"standard deviation {deviation:.3f} {unit}")
