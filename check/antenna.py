import argparse
import os
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path
from xml.etree import ElementTree

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RULES = (["Ant.a", "Ant.c", "Ant.g", "Ant.h", "Ant.i"]
         + [f"Ant.{rule}_{metal}" for rule in "be" for metal in METALS]
         + [f"Ant.{rule}_{via}" for rule in "df" for via in VIAS])


def fail(message):
    sys.exit(f"antenna: {message}")


def check(gds, deck, run, timeout):
    cell = gds.stem
    if not gds.is_file():
        return [f"{cell}: no GDS at {gds}"]
    report = run / f"{cell}.lyrdb"
    output = run / f"{cell}.out"

    # klayout exits 0 when the deck cannot save its report, so an old
    # report must not survive into this run
    report.unlink(missing_ok=True)

    # the deck reads paths relative to the GDS folder and takes every core
    # unless told otherwise
    command = ["klayout", "-b", "-r", str(deck.resolve()),
               "-rd", f"input={gds.resolve()}", "-rd", f"topcell={cell}",
               "-rd", f"report={report.resolve()}", "-rd", f"log={(run / f'{cell}.log').resolve()}",
               "-rd", "threads=2", "-rd", "run_mode=deep"]
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        return [f"{cell}: the deck ran longer than {timeout} s"]
    seconds = time.monotonic() - start
    output.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        errors = [line for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line]
        return [f"{cell}: klayout exited {result.returncode}: {(errors or ['see ' + str(output)])[0]}"]

    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        return [f"{cell}: cannot read the report {report}: {error}"]
    if root.findtext("top-cell") != cell:
        return [f"{cell}: the report is for top cell {root.findtext('top-cell')!r}"]
    descriptions = {category.findtext("name"): category.findtext("description")
                    for category in root.iterfind("categories/category")}
    missing = [rule for rule in RULES if rule not in descriptions]
    if missing:
        return [f"{cell}: the report holds no {', '.join(missing)}, so the antenna rules did not run"]

    counts = Counter((item.findtext("category") or "").strip("'") for item in root.iterfind("items/item"))
    if counts:
        return [f"{cell}: {rule} {count} item{'s' * (count > 1)} ({descriptions.get(rule, 'unknown rule')})"
                for rule, count in sorted(counts.items())]
    print(f"antenna: {cell} clean on {len(descriptions)} rules in {seconds:.1f} s")
    return []


def main():
    parser = argparse.ArgumentParser(prog="check/antenna.py")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS files, each holding a top cell of its own name")
    parser.add_argument("--deck", type=Path)
    parser.add_argument("--run", type=Path, default=Path("build/antenna"))
    parser.add_argument("--timeout", type=float, default=600.0)
    arguments = parser.parse_args()

    deck = arguments.deck
    if deck is None:
        if not os.environ.get("PDK_ROOT"):
            fail("PDK_ROOT is not set")
        deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"
    if not deck.is_file():
        fail(f"no antenna deck at {deck}")
    if shutil.which("klayout") is None:
        fail("klayout is not on PATH")
    arguments.run.mkdir(parents=True, exist_ok=True)

    problems = []
    for gds in arguments.gds:
        problems += check(gds, deck, arguments.run, arguments.timeout)
    for problem in problems:
        print(f"antenna: {problem}", file=sys.stderr)
    sys.exit(1 if problems else 0)


main()
