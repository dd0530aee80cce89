import os
import subprocess
import sys
from pathlib import Path

from bench import spice, tones
from mixer.analysis import noise, post

DECK = spice.ROOT / "mixer" / "noise.sp"

# the short record of signoff run, whose nf_ssb spreads by about 0.8 dB (2 sigma) against
# the stretch row's 2.5 dB margin; make noise-spread passes the long record of the figure
# of record through --at tnoise
RECORD = 0.5e-6

# the record is split between runs side by side, one ngspice thread each, so that
# the bench ends in half the time on two cores
RUNS = 2


def deck_text(header, netlist, record):
    """noise.sp for one of the runs: the kit and the cells of signoff, its control files named
    in full and its record set last, where it overrides the header's."""
    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:-1] if lines[-1].strip().lower() == ".end" else lines[1:])
    body = spice.includes_in_full(body, DECK.parent, 2, DECK.name)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body,
                      f".param tnoise={record:.6g}", ".end"]) + "\n"


def simulate(header, netlist, record, folder, runs=RUNS):
    """Start every run, wait for all, and refuse a run that exited non-zero or printed an error."""
    started = []
    for index in range(1, runs + 1):
        run_dir = noise.clear_run(Path(folder) / f"noise_{index}")
        deck = run_dir / "noise.sp"
        deck.write_text(deck_text(header, netlist, record / runs))
        log = open(run_dir / "ngspice.log", "w")
        started.append((run_dir, log, subprocess.Popen(["ngspice", "-b", str(deck)], cwd=run_dir,
                                                       stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for run_dir, log, process in started:
        status = process.wait()
        log.close()
        bad = [line for line in (run_dir / "ngspice.log").read_text().splitlines()
               if spice.ERROR_LINE.match(line)]
        if status != 0 or bad:
            failed.append(f"{run_dir.name}: {bad[0].strip() if bad else f'exit status {status}'}")
    if failed:
        raise spice.SpiceError("ngspice failed in " + "; ".join(failed))
    return [run_dir for run_dir, _, _ in started]


def measure(folders):
    """Figures of the runs together; the gain is read from the first run's tone."""
    emf, _, intermediate = post.one_tone(post.read(folders[0], "noise_gain.dat"))
    records = [noise.record(folder) for folder in folders]
    return {**noise.figures(records, intermediate / emf),
            "gain_emf_db": tones.gain_db(intermediate, emf)}


def main(environment=os.environ):
    try:
        header, netlist, folder = (environment[f"SIGNOFF_{name}"]
                                   for name in ("HEADER", "NETLIST", "DIR"))
    except KeyError as error:
        print(f"noise_bench: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    record = float(environment.get("SIGNOFF_TNOISE", RECORD))
    try:
        values = measure(simulate(header, netlist, record, folder))
    except (spice.SpiceError, tones.ToneError, OSError) as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        return 1
    return post.report(values, "noise_bench")


if __name__ == "__main__":
    sys.exit(main())
