import argparse
import math
import sys
from pathlib import Path

import numpy as np

from bench import tones
from mixer.analysis import post

HARMONICS = 5


def lo_phasor(folder):
    """Complex amplitude of the LO in v(RFP) - v(RFN) of one lo_only run, fitted as post does."""
    waveform = post.read(folder, "lo_only.dat", ("vrf", "vif"))
    fit = tones.fit_tones(waveform["time"], waveform["vrf"],
                          [k * post.F_LO for k in range(1, HARMONICS + 1)],
                          start=post.SETTLING, residual_limit=1.0)
    return complex(fit.amplitudes[0] * np.exp(1j * fit.phases[0]))


def parts(fixed, samples):
    """Leakage of the run without mismatch and rms of what each sample adds to it, in dBm."""
    samples = list(samples)
    if len(samples) < 2:
        raise tones.ToneError(f"{len(samples)} samples; the random part needs at least two")
    power = sum(abs(sample - fixed) ** 2 for sample in samples) / len(samples)
    return {"samples": len(samples),
            "fixed_dbm": tones.dbm_in_100_ohm(abs(fixed)) if fixed else -math.inf,
            "random_rms_dbm": tones.dbm_in_100_ohm(math.sqrt(power))}


def sample_folders(out, corner):
    folders = sorted(Path(out).glob(f"spec/lo_only/{corner}_sample_*"))
    if not folders:
        raise tones.ToneError(f"{out}: no lo_only sample of {corner}")
    return folders


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m mixer.analysis.leakage_parts")
    parser.add_argument("samples", help="folder of a signoff sim lo_only run with samples")
    parser.add_argument("corner")
    parser.add_argument("--fixed", help="folder of the same run with --samples 0; "
                        "without it the fixed part is taken as zero")
    args = parser.parse_args(argv)
    try:
        fixed = lo_phasor(Path(args.fixed) / "spec" / "lo_only" / args.corner) if args.fixed else 0j
        figures = parts(fixed, [lo_phasor(folder) for folder in sample_folders(args.samples, args.corner)])
    except (tones.ToneError, OSError) as error:
        print(f"leakage_parts: {error}", file=sys.stderr)
        return 1
    print(f"samples = {figures['samples']}")
    print(f"fixed_dbm = {figures['fixed_dbm']:.2f}")
    print(f"random_rms_dbm = {figures['random_rms_dbm']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
