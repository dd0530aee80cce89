import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
MINIMUM_ROWS = 16
SAMPLES_PER_UNKNOWN = 4
RESOLVED_PERIODS = 4
STEPS_PER_PERIOD = 4
IM3_SLOPE = 3.0
IM3_SLOPE_TOLERANCE = 0.3
COARSEST_BRACKET_DB = 3.0
REFERENCE_COMPRESSION_DB = 0.02


class ToneError(ValueError):
    pass


@dataclass(frozen=True)
class ToneFit:
    """Tones as amplitude * cos(2 pi f t + phase), in the order the frequencies were asked for."""
    frequencies: np.ndarray
    amplitudes: np.ndarray
    phases: np.ndarray
    dc: float
    residual: float


def read_waveform(path, scale="time"):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ToneError(f"{path}: cannot read the waveform: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise ToneError(f"{path}: the waveform file is empty")

    number, names = lines[0]
    if all(_is_float(name) for name in names):
        raise ToneError(f"{path}:{number}: no header of vector names (was wr_vecnames set?)")
    if names[0].lower() != scale:
        raise ToneError(f"{path}:{number}: the first column is {names[0]!r}, not {scale}")
    if len(set(names)) != len(names):
        raise ToneError(f"{path}:{number}: a vector name appears twice in the header")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ToneError(f"{path}:{number}: {len(fields)} fields where the header names "
                            f"{len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_float(field))
            raise ToneError(f"{path}:{number}: {bad!r} is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise ToneError(f"{path}:{number}: a value is NaN or infinite")
        rows.append(row)
    if len(rows) < MINIMUM_ROWS:
        raise ToneError(f"{path}: {len(rows)} rows of data, fewer than {MINIMUM_ROWS}")

    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise ToneError(f"{path}:{lines[row + 1][0]}: {scale} {table[row, 0]:.9g} does not "
                        f"follow {table[row - 1, 0]:.9g}")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _is_float(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def fit_tones(time, values, frequencies, start=None, stop=None, residual_limit=1e-2):
    """Weighted least-squares fit of dc and every listed tone over a Blackman-Harris window."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)

    # inputs
    if time.ndim != 1 or values.shape != time.shape:
        raise ToneError(f"time and values must be 1-D of one length, not {time.shape} and "
                        f"{values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ToneError("time or values hold NaN or infinite entries")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ToneError("time must hold at least two strictly increasing samples")
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise ToneError("no frequency to fit")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ToneError(f"every frequency must be positive and finite: {frequencies.tolist()}")
    if np.unique(frequencies).size != frequencies.size:
        raise ToneError(f"a frequency is listed twice: {frequencies.tolist()}")
    if not (math.isfinite(residual_limit) and residual_limit > 0):
        raise ToneError(f"residual limit {residual_limit} must be positive")

    # span
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ToneError(f"span {start:.6g} to {stop:.6g} s is empty or reaches outside the "
                        f"record {time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time >= start) & (time <= stop)
    time, values = time[inside], values[inside]
    unknowns = 1 + 2 * frequencies.size
    if time.size < SAMPLES_PER_UNKNOWN * unknowns:
        raise ToneError(f"{time.size} samples in the span for {unknowns} unknowns; at least "
                        f"{SAMPLES_PER_UNKNOWN * unknowns} are needed")
    length = time[-1] - time[0]
    steps = np.diff(time)

    # sampling and resolution
    highest = frequencies.max()
    if steps.max() > 1 / (STEPS_PER_PERIOD * highest):
        at = time[int(np.argmax(steps))]
        raise ToneError(f"under-sampled: a step of {steps.max():.4g} s at {at:.6g} s is longer "
                        f"than a quarter period of {highest:.6g} Hz")
    ordered = np.concatenate(([0.0], np.sort(frequencies)))
    spacings = np.diff(ordered)
    closest = int(np.argmin(spacings))
    if length < RESOLVED_PERIODS / spacings[closest]:
        lower = "dc" if closest == 0 else f"{ordered[closest]:.6g} Hz"
        raise ToneError(f"a span of {length:.4g} s does not resolve {lower} from "
                        f"{ordered[closest + 1]:.6g} Hz; it must last "
                        f"{RESOLVED_PERIODS / spacings[closest]:.4g} s")

    # weights
    phase = 2 * np.pi * (time - time[0]) / length
    window = sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS))
    quadrature = np.zeros_like(time)
    quadrature[:-1] += steps / 2
    quadrature[1:] += steps / 2
    weights = window * quadrature

    # solve
    angles = 2 * np.pi * np.outer(time, frequencies)
    design = np.column_stack([np.ones_like(time), np.cos(angles), np.sin(angles)])
    root = np.sqrt(weights)
    solution, _, rank, _ = np.linalg.lstsq(design * root[:, None], values * root, rcond=None)
    if rank < unknowns:
        raise ToneError(f"the tone model is rank-deficient ({rank} of {unknowns}) over the span")

    # residual
    mean = np.sum(weights * values) / np.sum(weights)
    spread = np.sum(weights * (values - mean) ** 2)
    if not spread > 0:
        raise ToneError("the waveform is constant over the span; there is nothing to fit")
    residual = math.sqrt(np.sum(weights * (values - design @ solution) ** 2) / spread)
    if not residual <= residual_limit:
        raise ToneError(f"residual ratio {residual:.3g} exceeds {residual_limit:.3g}: the "
                        f"waveform holds content that the tone list does not model")

    cosines = solution[1:1 + frequencies.size]
    sines = solution[1 + frequencies.size:]
    return ToneFit(frequencies=frequencies, amplitudes=np.hypot(cosines, sines),
                   phases=np.arctan2(-sines, cosines), dc=float(solution[0]), residual=residual)


def _positive(value, what):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ToneError(f"{what} must be positive and finite, not {value}")
    return value


def dbm_in_100_ohm(amplitude):
    """Differential peak voltage at the RF pins as power in 100 ohm, V^2 / (2 x 100 ohm)."""
    amplitude = _positive(amplitude, "amplitude")
    return 10 * math.log10(amplitude ** 2 / (2 * 100) / 1e-3)


def available_dbm(emf_amplitude):
    """Power available from a 100 ohm differential source of this peak EMF."""
    emf_amplitude = _positive(emf_amplitude, "EMF amplitude")
    return 10 * math.log10(emf_amplitude ** 2 / (8 * 100) / 1e-3)


def gain_db(output_amplitude, input_amplitude):
    output_amplitude = _positive(output_amplitude, "output amplitude")
    input_amplitude = _positive(input_amplitude, "input amplitude")
    return 20 * math.log10(output_amplitude / input_amplitude)


def im3_slopes(levels_dbm, products):
    """Rise of the lower and the upper IM3 product in dB per dB of tone level, between two levels."""
    levels = np.asarray(levels_dbm, dtype=float)
    unwanted = 20 * np.log10(np.asarray(products, dtype=float))
    return (unwanted[1] - unwanted[0]) / (levels[1] - levels[0])


def im3_slope_holds(slope):
    # the edges are inclusive, with room for rounding in the dB arithmetic
    return abs(slope - IM3_SLOPE) <= IM3_SLOPE_TOLERANCE + 1e-9


def iip3_dbm(levels_dbm, fundamentals, products):
    """Two-tone IIP3 in dBm; returns (worst iip3 at the lower level, lower slope, upper slope)."""
    levels = np.asarray(levels_dbm, dtype=float)
    fundamentals = np.asarray(fundamentals, dtype=float)
    products = np.asarray(products, dtype=float)

    if levels.shape != (2,) or fundamentals.shape != (2, 2) or products.shape != (2, 2):
        raise ToneError(f"two levels, each with a pair of fundamentals and a pair of products, "
                        f"are needed; the shapes are {levels.shape}, {fundamentals.shape} and "
                        f"{products.shape}")
    if not np.all(np.isfinite(levels)) or not levels[1] > levels[0]:
        raise ToneError(f"levels {levels.tolist()} dBm must be finite and ascending")
    for name, amplitudes in (("fundamental", fundamentals), ("product", products)):
        if not (np.all(np.isfinite(amplitudes)) and np.all(amplitudes > 0)):
            raise ToneError(f"every {name} amplitude must be positive and finite: "
                            f"{amplitudes.tolist()}")

    wanted = 20 * np.log10(fundamentals.mean(axis=1))
    unwanted = 20 * np.log10(products)
    slopes = im3_slopes(levels, products)
    for side, slope in zip(("lower", "upper"), slopes):
        if not im3_slope_holds(slope):
            raise ToneError(f"the {side} IM3 product rises {slope:.3f} dB/dB, outside "
                            f"{IM3_SLOPE} +- {IM3_SLOPE_TOLERANCE}; no IIP3 is read from it")
    intercepts = levels[0] + (wanted[0] - unwanted[0]) / 2
    return float(intercepts.min()), float(slopes[0]), float(slopes[1])


def p1db_dbm(levels_dbm, gains_db):
    """Input level in dBm where the gain is 1 dB below the small-signal gain read at the lowest level."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)

    if levels.ndim != 1 or levels.size < 2 or gains.shape != levels.shape:
        raise ToneError(f"at least two levels, each with one gain, are needed; the shapes are "
                        f"{levels.shape} and {gains.shape}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise ToneError("levels or gains hold NaN or infinite entries")
    if np.any(np.diff(levels) <= 0):
        raise ToneError(f"levels {levels.tolist()} dBm are not ascending")

    drops = gains[0] - gains
    powers = 10 ** (levels / 10)
    ratios = 10 ** (-drops / 20)

    # refuse a compressed reference, because P1dB then reads late by about four times that
    # compression; on a third-order curve it is the first drop scaled by p0 / (p1 - p0)
    reference = 1 - (1 - ratios[1]) * powers[0] / (powers[1] - powers[0])
    if reference < 10 ** (-REFERENCE_COMPRESSION_DB / 20):
        raise ToneError(f"the lowest level {levels[0]:g} dBm is already compressed by about "
                        f"{-20 * math.log10(max(reference, 1e-12)):.3f} dB; start the sweep "
                        f"lower")

    compressed = np.flatnonzero(drops >= 1)
    if compressed.size == 0:
        raise ToneError(f"no compression found in range: the gain falls at most "
                        f"{drops.max():.3f} dB up to {levels[-1]:g} dBm")
    k = int(compressed[0])
    if drops[k] > COARSEST_BRACKET_DB:
        raise ToneError(f"the gain is already {drops[k]:.2f} dB down at {levels[k]:g} dBm, the "
                        f"step after {levels[k - 1]:g} dBm; the bracket is too coarse to "
                        f"interpolate")

    target = 10 ** (-1 / 20)
    fraction = (ratios[k - 1] - target) / (ratios[k - 1] - ratios[k])
    power = powers[k - 1] + fraction * (powers[k] - powers[k - 1])
    return float(10 * math.log10(power))
