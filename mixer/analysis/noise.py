import itertools
import math
from pathlib import Path

import numpy as np

from bench import tones

F_LO = 1.40042e9
F_RF = 1.57542e9
F_IF = F_RF - F_LO

# the if noise is averaged over 150 mhz on each side of the if, where the
# output density is flat within about 5 %, so a linear tilt across the band cancels
BAND_HALF_WIDTH = 150e6
SEGMENT = 50e-9
SETTLING = 2e-9

# ngspice's gaussian generator drifts in scale over a run, by the same factor in
# every source (6 % over 800 000 samples was seen), so the reference takes the
# realised density of the source halves, and a source is refused only when it is
# far from its setting
DENSITY_TOLERANCE = 0.25

# runs whose source records correlate this much drew the same noise
SAME_NOISE = 0.1

DENSITY_NAMES = ("nt", "switch_density", "source_density")
NOISE_COLUMNS = ("vif", "sourcep", "sourcen", "switchp", "switchn")
WRITTEN = ("noise.dat", "noise_gain.dat", "noise_densities.txt")

# the transfer bench's tones: lo harmonic, sideband and the if frequency each lands on
PROBE = 1e-3
TRANSFER_TONES = ((1, 1, 175e6), (1, -1, 165e6), (3, 1, 185e6), (3, -1, 195e6),
                  (5, 1, 205e6), (5, -1, 215e6))
LO_HARMONICS = 5


def clear_run(run_dir):
    """The run folder, made if missing, without the files that the last run of a noise deck
    wrote, so that a run that writes none cannot pass on old records."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for name in WRITTEN:
        (run_dir / name).unlink(missing_ok=True)
    return run_dir


def read_densities(path):
    """The trnoise step and the two densities that the deck wrote, one 'name value' a line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise tones.ToneError(f"{path}: cannot read the densities: {error.strerror}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in DENSITY_NAMES:
            raise tones.ToneError(f"{path}:{number}: expected 'name value' with a name of "
                                  f"{', '.join(DENSITY_NAMES)}, not {line.strip()!r}")
        if fields[0] in found:
            raise tones.ToneError(f"{path}:{number}: {fields[0]} is given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise tones.ToneError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise tones.ToneError(f"{path}:{number}: {fields[0]} must be positive, not {value}")
        found[fields[0]] = value
    missing = [name for name in DENSITY_NAMES if name not in found]
    if missing:
        raise tones.ToneError(f"{path}: no {', '.join(missing)}")
    return found


def uniform_step(time):
    # ngspice adds up its output times, so they drift by parts per million of a step
    steps = np.diff(time)
    step = float(np.median(steps))
    if np.any(np.abs(steps - step) > 1e-3 * step):
        at = time[int(np.argmax(np.abs(steps - step)))]
        raise tones.ToneError(f"the record is not evenly sampled: a step at {at:.6g} s differs "
                              f"from {step:.6g} s (was interp set?)")
    return step


def welch_density(values, step, segment):
    """One-sided power density of a record, Hann windows overlapped by half; (frequencies, density)."""
    length = int(round(segment / step))
    if length < 16:
        raise tones.ToneError(f"a segment of {segment:.3g} s holds {length} samples of "
                              f"{step:.3g} s, fewer than 16")
    if values.size < 2 * length:
        raise tones.ToneError(f"{values.size} samples hold fewer than two segments of {length}")
    window = np.hanning(length)
    hop = length // 2
    starts = range(0, values.size - length + 1, hop)
    total = np.zeros(length // 2 + 1)
    for start in starts:
        piece = values[start:start + length]
        spectrum = np.fft.rfft((piece - piece.mean()) * window)
        total += np.abs(spectrum) ** 2
    density = total / len(starts) * step / np.sum(window ** 2)
    density[1:-1] *= 2
    return np.fft.rfftfreq(length, step), density


def band_density(values, step, centre, half_width, segment=SEGMENT):
    """Mean one-sided density over centre +- half_width."""
    frequencies, density = welch_density(values, step, segment)
    inside = np.abs(frequencies - centre) <= half_width
    if np.count_nonzero(inside) < 4:
        raise tones.ToneError(f"the band {centre - half_width:.4g} to {centre + half_width:.4g} Hz "
                              f"holds {np.count_nonzero(inside)} bins of "
                              f"{frequencies[1]:.4g} Hz; at least 4 are needed")
    return float(density[inside].mean())


def source_density(values, step):
    """Density of a trnoise record sampled on its own grid, 2 NT times its mean square."""
    return float(2 * step * np.mean(values ** 2))


def record(folder):
    """The IF density over the band and the density that the source halves realised, of one run."""
    folder = Path(folder)
    densities = read_densities(folder / "noise_densities.txt")
    waveform = tones.read_waveform(folder / "noise.dat")
    missing = [column for column in NOISE_COLUMNS if column not in waveform]
    if missing:
        raise tones.ToneError(f"{folder / 'noise.dat'}: no column {', '.join(missing)}")
    time = waveform["time"]
    step = uniform_step(time)
    if abs(step - densities["nt"]) > 1e-6 * densities["nt"]:
        raise tones.ToneError(f"the noise record steps {step:.6g} s, not the trnoise step "
                              f"{densities['nt']:.6g} s")
    keep = time >= SETTLING

    # each source must carry about the density it was given
    realised = {}
    for column in NOISE_COLUMNS[1:]:
        nominal = densities["source_density" if column.startswith("source") else "switch_density"]
        realised[column] = source_density(waveform[column][keep], step)
        if abs(realised[column] / nominal - 1) > DENSITY_TOLERANCE:
            raise tones.ToneError(f"{column} carries {realised[column]:.4g} V2/Hz where "
                                  f"{nominal:.4g} was set")

    return {"output": band_density(waveform["vif"][keep], step, F_IF, BAND_HALF_WIDTH),
            "source": (realised["sourcep"] + realised["sourcen"]) / 2, "densities": densities,
            "length": float(time[-1] - time[keep][0]), "sourcep": waveform["sourcep"][keep]}


def figures(records, gain):
    """Noise figures of the runs of a noise bench, given the gain from the source EMF to the IF."""
    if not records:
        raise tones.ToneError("no noise record to measure")
    densities = records[0]["densities"]
    if any(other["densities"] != densities for other in records[1:]):
        raise tones.ToneError("the runs were given different densities")

    # runs that drew the same noise would add no statistics
    for first, second in itertools.combinations(range(len(records)), 2):
        size = min(records[first]["sourcep"].size, records[second]["sourcep"].size)
        correlation = np.corrcoef(records[first]["sourcep"][:size],
                                  records[second]["sourcep"][:size])[0, 1]
        if not abs(correlation) < SAME_NOISE:
            raise tones.ToneError(f"runs {first + 1} and {second + 1} drew the same noise "
                                  f"(correlation {correlation:.3f})")
    output = float(np.mean([one["output"] for one in records]))
    source = float(np.mean([one["source"] for one in records]))
    factor = noise_figure(output, gain, source, densities["nt"])
    return {"nf_ssb_db": 10 * math.log10(factor), "if_noise_nv": math.sqrt(output) * 1e9,
            "switch_ohm": 50 * densities["switch_density"] / densities["source_density"],
            "record_ns": sum(one["length"] for one in records) * 1e9,
            "source_scale": source / densities["source_density"]}


def measure(folder, gain):
    """Noise figures of one run folder of a noise bench."""
    return figures([record(folder)], gain)


def shaping(frequency, step):
    """Density of a trnoise source at a frequency over its white density.

    ngspice draws a sample every step and joins the samples by straight lines.
    """
    return float(np.sinc(frequency * step) ** 4)


def transfer(folder):
    """Noise figure from the gain of every band that the lo folds onto the if, against the rf band."""
    folder = Path(folder)
    densities = read_densities(folder / "noise_densities.txt")
    waveform = tones.read_waveform(folder / "noise_transfer.dat")
    if "vif" not in waveform:
        raise tones.ToneError(f"{folder / 'noise_transfer.dat'}: no column vif")
    outputs = [output for _, _, output in TRANSFER_TONES]
    model = outputs + [k * F_LO for k in range(1, LO_HARMONICS + 1)]

    # the probes also mix with other lo harmonics, far from the if, so no residual limit
    fit = tones.fit_tones(waveform["time"], waveform["vif"], model, start=SETTLING,
                          residual_limit=1.0)
    amplitudes = fit.amplitudes[:len(outputs)]
    weights = (amplitudes / amplitudes[0]) ** 2
    inputs = [k * F_LO + sign * output for k, sign, output in TRANSFER_TONES]
    shaped = [shaping(frequency, densities["nt"]) / shaping(F_RF, densities["nt"])
              for frequency in inputs]
    added = 1 + densities["switch_density"] / densities["source_density"]

    def band(harmonic):
        return 10 * math.log10(sum(weight for (k, _, _), weight in zip(TRANSFER_TONES, weights)
                                   if k == harmonic))

    return {"nf_transfer_db": 10 * math.log10(added * weights.sum()),
            "nf_trnoise_db": 10 * math.log10(added * float(np.dot(weights, shaped))),
            "image_db": 10 * math.log10(weights[1]), "harmonic3_db": band(3),
            "harmonic5_db": band(5), "probe_gain_db": tones.gain_db(amplitudes[0], PROBE)}


def noise_figure(output_density, gain, source_half_density, step):
    """SSB noise factor: if noise over the noise of both source halves at the rf, converted by gain."""
    for name, value in (("output density", output_density), ("gain", gain),
                        ("source density", source_half_density), ("step", step)):
        if not (math.isfinite(value) and value > 0):
            raise tones.ToneError(f"the {name} must be positive and finite, not {value}")
    reference = gain ** 2 * 2 * source_half_density * shaping(F_RF, step)
    return output_density / reference


def ideal_factor(series_resistance):
    """SSB noise factor of the square-driven quad into a negligible load, a resistor in series with each switch."""
    return (1 + series_resistance / 50) * math.pi ** 2 / 4
