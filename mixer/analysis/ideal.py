import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import spice, tones
from mixer.analysis import conductance, switching

DECK = spice.ROOT / "mixer" / "ideal.sp"
SLOPE = 100e-6
V_TH = 0.42
R_VALUES = tuple(round(0.1 * step, 1) for step in range(10))
REGIMES = {"small": 1000.0, "middle": 1.0, "large": 0.005}
TOLERANCE_DB = 0.1
HARMONICS = 31

# the square drive carries LO harmonics up to the step rate, beyond the fitted tones
RESIDUAL_LIMIT = 0.25

# resistive load, R_L = ON_RATIO / g_on from each IF pin to VSS with LOAD_TIME / R_L across it
ON_RATIO = 1000.0
LOAD_TIME = 0.1e-12
RESISTIVE_R = (0.0, 0.1, 0.3, 0.5, 0.7, 0.9)
RESISTIVE_STEPS = 512
RESISTIVE_SETTLE = 5e-9

# the divider lowers Table I by up to 0.035 dB in these cases, and the capacitive bench reads
# up to 0.014 dB off eq. (21)
TABLE1_TOLERANCE_DB = 0.05


@dataclass
class Point:
    name: str
    drive: str
    r: float
    regime: str
    rho: float
    c_pin: float
    bench: float
    exact: float
    limit: float


def cases():
    yield "square", 0.0
    yield "sine", 0.0
    for drive in ("bbm", "mbb"):
        for r in R_VALUES:
            yield drive, r


def resistive_cases():
    yield "square", 0.0
    yield "sine", 0.0
    for drive in ("bbm", "mbb"):
        for r in RESISTIVE_R:
            yield drive, r


def gate_bias(drive, r):
    if drive == "bbm":
        return V_TH - r * switching.A_LO
    if drive == "mbb":
        return V_TH + r * switching.A_LO
    return V_TH


def drive_settings(drive, r):
    return {"square": 1 if drive == "square" else 0, "blo": gate_bias(drive, r), "vth": V_TH,
            "alo": switching.A_LO, "gk": SLOPE}


def switch_waveforms(drive, r):
    g, g_inverse = switching.linear_switch(drive, r)
    scale = SLOPE * switching.A_LO
    return g * scale, g_inverse * scale


def load_resistance(drive, r):
    """R_L with g_on R_L = ON_RATIO, g_on being the peak switch conductance k (B_LO + A_LO - V_th)."""
    return ON_RATIO / (SLOPE * switching.A_LO * switching.peak_conductance(drive, r))


def dead_zone(r):
    """Time per half LO period with both break-before-make switches off."""
    return 2 * math.asin(r) / (2 * math.pi * switching.F_LO)


def deck_text(settings, deck=DECK):
    """The bench with its .param defaults replaced; each name must appear exactly once."""
    return spice.set_params(deck.read_text(), settings, deck.name)


def with_table(text, gate_voltage, conductance):
    """The bench with gsw() replaced by a piecewise-linear table of a drawn switch."""
    pairs = [f"{v:.6g}, {g:.6g}" for v, g in zip(gate_voltage, conductance)]
    rows = [", ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    body = ".func gsw(x) {pwl(x,\n+ " + ",\n+ ".join(rows) + ")}"
    text, count = re.subn(r"^\.func gsw\(x\) .*$", lambda match: body, text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{DECK.name} defines gsw {count} times, not once")
    return text


def tone_list():
    frequencies = {abs(switching.F_RF + k * switching.F_LO) for k in range(-HARMONICS, HARMONICS + 1)}
    return sorted(frequencies)


def amplitude(fit, frequency):
    (index,) = [k for k, value in enumerate(fit.frequencies) if value == frequency]
    return float(fit.amplitudes[index])


def product(waves, vector, frequency, start):
    """Amplitude of one tone of a vector after start, fitted with every tone of tone_list()."""
    fit = tones.fit_tones(waves["time"], waves[vector], tone_list(), start=start,
                          residual_limit=RESIDUAL_LIMIT)
    return amplitude(fit, frequency)


def simulate(name, settings, run_root, table=None):
    """Run the bench once and return the IF over RF pin amplitude ratio."""
    run_dir = Path(run_root) / name
    run_dir.mkdir(parents=True, exist_ok=True)
    text = deck_text(settings)
    if table is not None:
        text = with_table(text, *table)
    deck = run_dir / "ideal.sp"
    deck.write_text(text)
    (run_dir / "ideal.dat").unlink(missing_ok=True)
    spice.run(deck, run_dir)

    waves = tones.read_waveform(run_dir / "ideal.dat")
    return (product(waves, "vif", switching.F_IF, settings["tsettle"])
            / product(waves, "vrf", switching.F_RF, settings["tsettle"]))


def timing(rho):
    settle = max(5e-9, 12 / (2 * rho * 2 * math.pi * switching.F_LO))
    return {"tstep": 1 / switching.F_LO / 256, "tsettle": settle, "twindow": 6 / switching.F_IF}


def run_point(drive, r, regime, run_root):
    rho = REGIMES[regime]
    g, g_inverse = switch_waveforms(drive, r)
    c_pin = switching.pin_capacitance(g, g_inverse, rho)
    settings = {**drive_settings(drive, r), "cpin": c_pin, **timing(rho)}
    name = f"{drive}_r{r:.1f}_{regime}"
    bench = simulate(name, settings, run_root)

    exact = switching.core_gain(g, g_inverse, c_pin)
    if regime == "small":
        limit = switching.small_limit(drive, r)
    elif regime == "large":
        limit = switching.large_limit(drive, r, g, g_inverse, c_pin)
    else:
        limit = math.nan
    return Point(name, drive, r, regime, rho, c_pin, bench, exact, limit)


def run_resistive(drive, r, run_root):
    """The bench with R_L from each IF pin to VSS and a capacitor small enough to follow every edge."""
    r_load = load_resistance(drive, r)
    c_pin = LOAD_TIME / r_load
    settings = {**drive_settings(drive, r), "cpin": c_pin, "rload": r_load,
                "tstep": 1 / switching.F_LO / RESISTIVE_STEPS, "tsettle": RESISTIVE_SETTLE,
                "twindow": 6 / switching.F_IF}
    name = f"{drive}_r{r:.1f}_resistive"
    bench = simulate(name, settings, run_root)

    g, g_inverse = switch_waveforms(drive, r)
    exact = switching.core_gain(g, g_inverse, c_pin, g_load=1 / r_load)
    return Point(name, drive, r, "resistive", switching.ratio(g, g_inverse, c_pin), c_pin, bench,
                 exact, switching.small_limit(drive, r))


def run_resistive_all(run_root, workers=2):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_resistive, drive, r, run_root) for drive, r in resistive_cases()]
        return [future.result() for future in futures]


def dead_zone_residue(waveform, r, margin, start=RESISTIVE_SETTLE):
    """Largest |IF| inside the dead zones, at least margin from their edges, over the largest |IF|.

    Time zero is a peak of the LO, as in the bench.
    """
    time = waveform["time"]
    vif = np.abs(waveform["vif"])
    after = time >= start
    offset = np.mod(2 * math.pi * switching.F_LO * time, math.pi) - math.pi / 2
    inside = after & (math.asin(r) - np.abs(offset) > 2 * math.pi * switching.F_LO * margin)
    if not np.any(inside):
        raise ValueError(f"no sample lies {margin:.3g} s inside a dead zone at r = {r}")
    peak = vif[after].max()
    if not peak > 0:
        raise ValueError("the IF is zero throughout")
    return float(vif[inside].max() / peak)


def run_drawn(corner, sweep, run_root):
    """The bench with the swept switch of one corner, sine drive at the replica's B_LO, 300 fF per IF pin."""
    g, g_inverse = conductance.switch_waveforms(sweep)
    rho = switching.ratio(g, g_inverse, switching.C_PIN)
    settings = {"square": 0, "blo": sweep.b_lo, "alo": switching.A_LO, "cpin": switching.C_PIN,
                **timing(rho)}
    table = (sweep.gate_voltage, sweep.conductance)
    bench = simulate(f"drawn_{corner}", settings, run_root, table)
    exact = switching.core_gain(g, g_inverse, switching.C_PIN)
    return Point(f"drawn_{corner}", "drawn", math.nan, corner, rho, switching.C_PIN, bench, exact,
                 math.nan)


def run_all(run_root, workers=2):
    points = [(drive, r, regime) for drive, r in cases() for regime in REGIMES]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_point, *point, run_root) for point in points]
        return [future.result() for future in futures]


def difference_db(measured, reference):
    return tones.gain_db(measured, reference)


def agrees(measured, reference, tolerance_db=TOLERANCE_DB):
    return abs(difference_db(measured, reference)) <= tolerance_db


def reaches_table1(measured, reference):
    return agrees(measured, reference, TABLE1_TOLERANCE_DB)
