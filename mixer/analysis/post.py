import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from mixer.analysis import noise as noise_record
from bench import tones

F_LO = 1.40042e9
F_RF = 1.57542e9
F_TONE2 = 1.62542e9
SETTLING = 1e-9
LO_PERIODS = 10
COLUMNS = ("vsrc", "vrf", "vif")

# every product above a few ppm of the record's power is fitted; the residual
# limit then catches a record that holds anything else, such as a failed run
RESIDUAL_LIMIT = 0.02


def products(tones_in, orders=3, harmonics=5):
    """Positive frequencies of sum(m tone) + k f_lo up to the given orders, without dc."""
    found = set()
    ranges = [range(-orders, orders + 1)] * len(tones_in)
    for multiples in np.array(np.meshgrid(*ranges)).T.reshape(-1, len(tones_in)):
        if np.abs(multiples).sum() > orders:
            continue
        base = float(np.dot(multiples, tones_in))
        for k in range(-harmonics, harmonics + 1):
            frequency = abs(base + k * F_LO)
            if frequency > 1e6:
                found.add(round(frequency, 0))
    return sorted(found)


def read(folder, name, columns=COLUMNS):
    path = Path(folder) / name
    waveform = tones.read_waveform(path)
    missing = [column for column in columns if column not in waveform]
    if missing:
        raise tones.ToneError(f"{path}: no column {', '.join(missing)}")
    if waveform["time"][-1] <= SETTLING:
        raise tones.ToneError(f"{path}: the record ends at {waveform['time'][-1]:.4g} s, "
                              f"before the {SETTLING:.3g} s of settling")
    return waveform


def amplitude(waveform, column, frequency, model, residual_limit=RESIDUAL_LIMIT):
    """Amplitude of one tone of a column, fitted with every tone of the model after settling."""
    if frequency not in model:
        model = [frequency, *model]
    fit = tones.fit_tones(waveform["time"], waveform[column], model, start=SETTLING,
                          residual_limit=residual_limit)
    return float(fit.amplitudes[list(fit.frequencies).index(frequency)])


def one_tone(waveform):
    """Source EMF, rf pin and if amplitudes of a one-tone record."""
    model = products([F_RF])
    f_if = F_RF - F_LO
    return (amplitude(waveform, "vsrc", F_RF, [F_RF]), amplitude(waveform, "vrf", F_RF, model),
            amplitude(waveform, "vif", f_if, model))


def conversion(folder):
    emf, rf, intermediate = one_tone(read(folder, "conversion.dat"))
    return {"gain_db": tones.gain_db(intermediate, rf),
            "gain_emf_db": tones.gain_db(intermediate, emf),
            "rf_dbm": tones.dbm_in_100_ohm(rf)}


def numbered(folder, stem):
    """Records stem_1.dat, stem_2.dat and so on, which must be numbered from 1 without a gap."""
    pattern = re.compile(rf"^{re.escape(stem)}_(\d+)\.dat$")
    found = {}
    for path in Path(folder).iterdir():
        match = pattern.match(path.name)
        if match:
            found[int(match.group(1))] = path.name
    if not found:
        raise tones.ToneError(f"{folder}: no {stem}_N.dat record")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise tones.ToneError(f"{folder}: the {stem} records are numbered {sorted(found)}, "
                              f"not 1 to {len(found)}")
    return [found[index] for index in sorted(found)]


def twotone_levels(folder):
    """RF pin and available power of each tone, with the IF tones and IM3 products, at each level."""
    names = numbered(folder, "twotone")
    if len(names) != 2:
        raise tones.ToneError(f"{folder}: {len(names)} twotone records, where two levels are needed")
    model = products([F_RF, F_TONE2])
    wanted = [F_RF - F_LO, F_TONE2 - F_LO]
    unwanted = [2 * F_RF - F_TONE2 - F_LO, 2 * F_TONE2 - F_RF - F_LO]
    pins, available, fundamentals, intermodulation = [], [], [], []
    for name in names:
        waveform = read(folder, name)
        emf = [amplitude(waveform, "vsrc", f, [F_RF, F_TONE2]) for f in (F_RF, F_TONE2)]
        rf = [amplitude(waveform, "vrf", f, model) for f in (F_RF, F_TONE2)]
        fit = tones.fit_tones(waveform["time"], waveform["vif"], model, start=SETTLING,
                              residual_limit=RESIDUAL_LIMIT)
        index = list(fit.frequencies)
        pins.append(tones.dbm_in_100_ohm(np.mean(rf)))
        available.append(tones.available_dbm(np.mean(emf)))
        fundamentals.append([fit.amplitudes[index.index(f)] for f in wanted])
        intermodulation.append([fit.amplitudes[index.index(f)] for f in unwanted])
    return pins, available, fundamentals, intermodulation


def twotone(folder):
    pins, available, fundamentals, intermodulation = twotone_levels(folder)
    iip3, lower, upper = tones.iip3_dbm(pins, fundamentals, intermodulation)
    iip3_available, _, _ = tones.iip3_dbm(available, fundamentals, intermodulation)
    return {"iip3_dbm": iip3, "iip3_avail_dbm": iip3_available,
            "im3_slope_lower": lower, "im3_slope_upper": upper, "tone_dbm": pins[0]}


def compression(folder):
    pins, gains, available, gains_emf = [], [], [], []
    for name in numbered(folder, "compression"):
        emf, rf, intermediate = one_tone(read(folder, name))
        pins.append(tones.dbm_in_100_ohm(rf))
        gains.append(tones.gain_db(intermediate, rf))
        available.append(tones.available_dbm(emf))
        gains_emf.append(tones.gain_db(intermediate, emf))
    return {"p1db_dbm": tones.p1db_dbm(pins, gains),
            "p1db_avail_dbm": tones.p1db_dbm(available, gains_emf)}


def whole_period_mean(time, values, start, period, periods):
    """Mean over exactly `periods` periods from start, by the trapezoid rule."""
    # the simulator may end the record a rounding error short of the last period
    stop = start + periods * period
    if not (time[0] <= start and stop <= time[-1] + 1e-3 * period):
        raise tones.ToneError(f"the record {time[0]:.4g} to {time[-1]:.4g} s does not hold "
                              f"{periods} periods from {start:.4g} s")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


def lo_only(folder):
    waveform = read(folder, "lo_only.dat", ("vrf", "vif"))
    # a balanced sample leaks so little that the rf record is mostly simulator
    # noise, so the leakage fit takes every lo harmonic and holds no residual limit
    harmonics = [k * F_LO for k in range(1, 6)]
    leakage = amplitude(waveform, "vrf", F_LO, harmonics, residual_limit=1.0)
    offset = whole_period_mean(waveform["time"], waveform["vif"], SETTLING, 1 / F_LO, LO_PERIODS)
    return {"if_offset_mv": offset * 1e3, "lo_leakage_dbm": tones.dbm_in_100_ohm(leakage)}


BENCHES = {"conversion": conversion, "twotone": twotone, "compression": compression,
           "lo_only": lo_only, "noise_transfer": noise_record.transfer}


def report(figures, prefix):
    """Print every figure as 'name = value', or none of them when one is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{prefix}: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m mixer.analysis.post {{{'|'.join(BENCHES)}}} [FOLDER]",
              file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except (tones.ToneError, OSError) as error:
        print(f"post: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return report(figures, f"post: {argv[1]}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
