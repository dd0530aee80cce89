import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import spice

DECK = spice.ROOT / "mixer" / "finger_mismatch.sp"
FORMS = ("instance", "fingers", "single")
PROBES = ("nominal", "gate", "length", "width")
STEPS = ("gate_step", "length_step", "width_step")

# the switch of mixer_core as the deck draws it
FINGERS = 6
FINGER_AREA = 5.0 * 0.13

# sg13_lv_nmos mismatch of the kit: delvto in V um and factuo in um over
# sqrt(m w l), the length and width offsets in m and not scaled
DELVTO = 3.9e-3
FACTUO = 5e-3
LENGTH_OFFSET = 2e-9
WIDTH_OFFSET = 4e-9

SAMPLE_LINE = re.compile(r"^\s*v\.xcopy(\d+)\.x(\w+)\.vsense#branch\s*=\s*(\S+)\s*$", re.MULTILINE)
PROBE_LINE = re.compile(r"^\s*vprobe_(\w+)#branch\s*=\s*(\S+)\s*$", re.MULTILINE)
STEP_LINE = re.compile(r"^\s*(\w+_step)\s*=\s*(\S+)\s*$", re.MULTILINE)


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise spice.SpiceError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise spice.SpiceError(f"{name} = {text} is not finite")
    return value


def named_values(pattern, output, what):
    values = {}
    for match in pattern.finditer(output):
        name = match.group(1).lower()
        if name in values:
            raise spice.SpiceError(f"{what} {name} is printed twice")
        values[name] = number(name, match.group(2))
    return values


def parse(output):
    """Currents of every copy of each form, the currents of the nominal probes and their steps."""
    samples = {}
    for match in SAMPLE_LINE.finditer(output):
        copy, form = int(match.group(1)), match.group(2).lower()
        if form not in FORMS:
            raise spice.SpiceError(f"copy {copy} holds an unknown form {form}")
        currents = samples.setdefault(form, {})
        if copy in currents:
            raise spice.SpiceError(f"copy {copy} of {form} is printed twice")
        currents[copy] = number(f"copy {copy} of {form}", match.group(3))

    missing = [form for form in FORMS if form not in samples]
    if missing:
        raise spice.SpiceError(f"ngspice printed no current of {', '.join(missing)}")
    copies = range(1, max(len(currents) for currents in samples.values()) + 1)
    for form, currents in samples.items():
        if sorted(currents) != list(copies):
            raise spice.SpiceError(f"ngspice printed copies {', '.join(map(str, sorted(currents)))} "
                                   f"of {form}, not 1 to {len(copies)}")

    probes = named_values(PROBE_LINE, output, "probe")
    steps = named_values(STEP_LINE, output, "step")
    for wanted, found, what in ((PROBES, probes, "probe"), (STEPS, steps, "step")):
        if sorted(found) != sorted(wanted):
            raise spice.SpiceError(f"ngspice printed the {what}s {', '.join(sorted(found)) or 'none'}, "
                                   f"not {', '.join(wanted)}")

    currents = {form: np.array([samples[form][copy] for copy in copies]) for form in FORMS}
    for name, values in [*currents.items(), *((name, [value]) for name, value in probes.items())]:
        if np.any(np.asarray(values) <= 0):
            raise spice.SpiceError(f"{name} carries a current that is not positive")
    if any(value <= 0 for value in steps.values()):
        raise spice.SpiceError("a step of the probes is not positive")
    return currents, probes, steps


def write_deck(seed, run_dir, source=DECK):
    models = spice.kit_dir() / "models"
    lines = source.read_text().splitlines()
    deck = [lines[0], f".lib {models / 'cornerMOSlv.lib'} mos_tt_mismatch",
            f".option seed={seed}", *lines[1:]]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / source.name
    path.write_text("\n".join(deck) + "\n")
    return path


def run_seed(seed, run_dir, source=DECK):
    deck = write_deck(seed, run_dir, source)
    return parse(spice.run(deck, run_dir, models=True))


def sample(seeds, run_root, workers=2, source=DECK):
    """Currents of each form over every copy of every seed, and the nominal probes."""
    seeds = list(seeds)
    if not seeds or len(set(seeds)) != len(seeds):
        raise ValueError(f"seeds must be distinct and at least one, not {seeds}")
    run_root = Path(run_root)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(lambda seed: run_seed(seed, run_root / f"seed_{seed}", source), seeds))

    # the probes carry no mismatch, so every seed must give the same currents
    probes, steps = runs[0][1], runs[0][2]
    for seed, (_, other, _) in zip(seeds, runs):
        for name in PROBES:
            if not math.isclose(other[name], probes[name], rel_tol=1e-6):
                raise spice.SpiceError(f"probe {name} moves with the seed ({seed}); its mismatch is on")
    currents = {form: np.concatenate([run[0][form] for run in runs]) for form in FORMS}
    return currents, probes, steps


def spread(currents):
    """sigma(I) / I of a set of currents."""
    values = np.asarray(currents, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a spread needs at least two finite currents")
    mean = float(np.mean(values))
    if mean <= 0:
        raise ValueError("the mean current must be positive")
    return float(np.std(values, ddof=1)) / mean


def estimate(probes, steps):
    """sigma(I) / I of each form from the kit's mismatch and the probed sensitivities."""
    nominal = probes["nominal"]
    gm_over_i = (probes["gate"] - nominal) / (steps["gate_step"] * nominal)
    length_slope = (probes["length"] - nominal) / (steps["length_step"] * nominal)
    width_slope = (probes["width"] - nominal) / (steps["width_step"] * nominal)

    threshold = DELVTO / math.sqrt(FINGER_AREA) * gm_over_i
    mobility = FACTUO / math.sqrt(FINGER_AREA)
    length = LENGTH_OFFSET * length_slope
    width = WIDTH_OFFSET * width_slope
    single = math.hypot(threshold, mobility, length, width)

    # one instance averages delvto and factuo over its area but draws one length and
    # one width offset for all its fingers
    root = math.sqrt(FINGERS)
    return {"single": single,
            "fingers": single / root,
            "instance": math.hypot(threshold / root, mobility / root, length, width / FINGERS),
            "threshold": threshold, "mobility": mobility, "length": length, "width": width,
            "gm_over_i": gm_over_i}


def band(count, sigmas=3.0):
    """Bounds of sigma(single) / sigma(six fingers) for count samples of each form.

    The standard error of a sample sigma of n normal values is 1 / sqrt(2 (n - 1)) of it,
    so the log of the ratio of two independent ones has a standard error of 1 / sqrt(n - 1).
    """
    if count < 2:
        raise ValueError("a band needs at least two samples of each form")
    width = sigmas / math.sqrt(count - 1)
    root = math.sqrt(FINGERS)
    return root * math.exp(-width), root * math.exp(width)


def follows(ratio, count, sigmas=3.0):
    low, high = band(count, sigmas)
    return low <= ratio <= high


def report(currents, probes, steps):
    sampled = {form: spread(values) for form, values in currents.items()}
    estimated = estimate(probes, steps)
    counts = {values.size for values in currents.values()}
    if len(counts) != 1:
        raise ValueError(f"the forms hold unequal sample counts {sorted(counts)}")
    count = counts.pop()
    low, high = band(count)
    lines = [f"samples of each form: {count}",
             f"gm/I of one finger: {estimated['gm_over_i']:.3f} 1/V",
             "terms of one finger: " + ", ".join(f"{name} {100 * estimated[name]:.3f} %" for name in
                                                ("threshold", "mobility", "length", "width")),
             "form       sigma(I)/I %   estimate %"]
    for form in FORMS:
        lines.append(f"{form:10} {100 * sampled[form]:12.3f} {100 * estimated[form]:12.3f}")
    for form in ("fingers", "instance"):
        ratio = sampled["single"] / sampled[form]
        verdict = "follows" if follows(ratio, count) else "does not follow"
        lines.append(f"single / {form}: {ratio:.3f}, {verdict} sqrt(6) within "
                     f"{low:.3f} to {high:.3f}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m mixer.analysis.finger_mismatch")
    parser.add_argument("--seeds", type=int, default=200)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default="build/finger_mismatch")
    args = parser.parse_args(argv)
    try:
        text = report(*sample(range(1, args.seeds + 1), spice.ROOT / args.out, args.workers))
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"finger_mismatch: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
