import argparse
import sys
from pathlib import Path

from bench import repeated
from mixer.analysis import ideal_noise

CONFIG = "signoff/mixer.toml"
BENCH = "noise"
CORNER = "mos_tt"
FIGURE = "nf_ssb_db"


def run(netlist, record, index, out_root):
    """One run of the noise testbench through signoff sim; its nf_ssb_db from the command's log."""
    out = Path(out_root) / netlist / f"{record * 1e6:g}us_{index}"
    return repeated.run(CONFIG, BENCH, CORNER, out, FIGURE, {"tnoise": record},
                        schematic=netlist == "schematic")


def run_ideal(resistance, record, index, out_root):
    """One run of the ideal quad's noise testbench with a resistor in series with each switch."""
    out = Path(out_root) / "ideal" / f"{record * 1e6:g}us_r{resistance:g}_{index}"
    return ideal_noise.run(out.name, resistance, record, out.parent)["nf_ssb_db"]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m mixer.analysis.noise_spread")
    parser.add_argument("--netlist", choices=("schematic", "extracted", "ideal"),
                        default="extracted")
    parser.add_argument("--records", default="1e-6,2e-6,4e-6")
    parser.add_argument("--runs", type=int, default=5)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default="build/noise_spread")
    args = parser.parse_args(argv)
    if args.runs < 1:
        parser.error(f"--runs {args.runs}")
    records = [float(text) for text in args.records.split(",")]
    if args.netlist == "ideal":
        cases = [(resistance, record) for resistance in ideal_noise.SERIES_RESISTANCES
                 for record in records]
    else:
        cases = [(None, record) for record in records]

    def measure(case, index):
        resistance, record = case
        if args.netlist == "ideal":
            return run_ideal(resistance, record, index, args.out)
        return run(args.netlist, record, index, args.out)

    count = len(cases) * args.runs
    print(f"noise_spread: {count} run{'s' if count > 1 else ''} of the noise testbench on the "
          f"{args.netlist} netlist, {args.workers} at a time", flush=True)
    figures = repeated.repeat(measure, cases, args.runs, args.workers)
    for (resistance, record), values in figures.items():
        label = f"{record * 1e6:g} us" + (f", R = {resistance:g} ohm" if resistance else "")
        print(repeated.summary(label, values, "dB"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
