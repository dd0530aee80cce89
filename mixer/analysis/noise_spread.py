import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench import spice
from mixer.analysis import ideal_noise

CONFIG = "signoff/mixer.toml"
FIGURE = re.compile(r"^nf_ssb_db = (\S+)$", re.MULTILINE)


def run(netlist, record, index, out_root):
    """One run of the noise testbench through signoff sim; its nf_ssb_db from the command's log."""
    out = Path(out_root) / netlist / f"{record * 1e6:g}us_{index}"
    command = ["signoff", "sim", CONFIG, "noise", "--corner", "mos_tt", "--at",
               f"tnoise={record:g}", "--out", str(out), "-j", "1"]
    if netlist == "schematic":
        command.append("--schematic")
    result = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    logs = list(out.glob("spec/noise/*/command.log"))
    if result.returncode != 0 or len(logs) != 1:
        raise spice.SpiceError(f"signoff sim failed for {out}: {result.stdout[-400:]}")
    found = FIGURE.findall(logs[0].read_text())
    if len(found) != 1:
        raise spice.SpiceError(f"{logs[0]}: no single nf_ssb_db line")
    return float(found[0])


def run_ideal(resistance, record, index, out_root):
    """One run of the ideal quad's noise testbench with a resistor in series with each switch."""
    out = Path(out_root) / "ideal" / f"{record * 1e6:g}us_r{resistance:g}_{index}"
    return ideal_noise.run(out.name, resistance, record, out.parent)["nf_ssb_db"]


def spread(figures):
    """Largest less least of a list of figures, and their sample standard deviation."""
    if len(figures) < 2 or not all(math.isfinite(value) for value in figures):
        raise ValueError(f"a spread needs at least two finite figures, not {figures}")
    mean = sum(figures) / len(figures)
    deviation = math.sqrt(sum((value - mean) ** 2 for value in figures) / (len(figures) - 1))
    return max(figures) - min(figures), deviation


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m mixer.analysis.noise_spread")
    parser.add_argument("--netlist", choices=("schematic", "extracted", "ideal"),
                        default="extracted")
    parser.add_argument("--records", default="1e-6,2e-6,4e-6")
    parser.add_argument("--runs", type=int, default=5)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default="build/noise_spread")
    args = parser.parse_args(argv)
    records = [float(text) for text in args.records.split(",")]
    if args.netlist == "ideal":
        cases = [(resistance, record) for resistance in ideal_noise.SERIES_RESISTANCES
                 for record in records]
    else:
        cases = [(None, record) for record in records]

    def measure(job):
        resistance, record, index = job
        if args.netlist == "ideal":
            return run_ideal(resistance, record, index, args.out)
        return run(args.netlist, record, index, args.out)

    jobs = [(resistance, record, index) for resistance, record in cases
            for index in range(1, args.runs + 1)]
    print(f"noise_spread: {len(jobs)} runs of the noise testbench on the {args.netlist} "
          f"netlist, {args.workers} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        figures = list(pool.map(measure, jobs))
    for resistance, record in cases:
        values = [figure for (r, length, _), figure in zip(jobs, figures)
                  if (r, length) == (resistance, record)]
        width, deviation = spread(values)
        label = f"{record * 1e6:g} us" + (f", R = {resistance:g} ohm" if resistance else "")
        print(f"{label}: " + " ".join(f"{value:.3f}" for value in values)
              + f"  mean {sum(values) / len(values):.3f}, largest less least {width:.3f}, "
              f"standard deviation {deviation:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
