import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "mixer.toml"
RUNS = ROOT / "build" / "yield"
PAGE = ROOT / "doc" / "mixer_yield.rst"
SAMPLES = 200
NETLISTS = ("extracted", "schematic")
PROBE_CORNER = "mos_tt"
PROBE_SAMPLES = 2

# signoff sim exits 1 when a row is missed or a run gave no figure; the run
# folders decide which
SIM_EXITS = (0, 1)


class YieldError(RuntimeError):
    pass


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise YieldError(f"cannot read {path}: {error}") from error


def configuration(path=CONFIG):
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
    return {"benches": {name: benches[name] for name in used}, "nominal": nominal,
            "corners": corners, "rows": binding}


def signoff_command(bench, corner, samples, out, cores, netlist, config=CONFIG):
    if netlist not in NETLISTS:
        raise YieldError(f"netlist {netlist!r} is neither {' nor '.join(NETLISTS)}")
    command = ["signoff", "sim", str(Path(config).relative_to(ROOT)), bench, "--corner", corner,
               "--samples", str(samples), "--out", str(out), "-j", str(cores)]
    return command + (["--schematic"] if netlist == "schematic" else [])


def environment():
    return {**os.environ, "OMP_NUM_THREADS": "1"}


def probe(netlist, folder=RUNS / "probe"):
    """Seconds of set-up and of one run of each bench, from one short run on a single core."""
    config = configuration()
    figures = {}
    for bench in config["benches"]:
        out = Path(folder) / netlist / bench
        command = signoff_command(bench, PROBE_CORNER, PROBE_SAMPLES, out, 1, netlist)
        start = time.time()
        result = subprocess.run(command, cwd=ROOT, env=environment(), capture_output=True,
                                text=True)
        stop = time.time()
        if result.returncode not in SIM_EXITS:
            raise YieldError(f"{' '.join(command)} exited {result.returncode}:\n{result.stdout}"
                             f"{result.stderr}")
        decks = list((out / "spec" / bench).glob("*/run.sp"))
        expected = PROBE_SAMPLES + config["nominal"][bench]
        if len(decks) != expected:
            raise YieldError(f"{out}: {len(decks)} runs, not {expected}")
        setup = min(deck.stat().st_mtime for deck in decks) - start
        figures[bench] = (round(setup, 1), round((stop - start - setup) / len(decks), 1))
        print(f"{netlist} {bench}: {setup:.1f} s set-up, "
              f"{(stop - start - setup) / len(decks):.1f} s a run", flush=True)
    return figures
