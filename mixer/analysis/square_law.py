import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from bench import spice
from mixer.analysis import conductance

DECK = spice.ROOT / "mixer" / "replica_iv.sp"
WAVEFORM = "replica_iv.dat"
COLUMNS = ("v_gs", "i_d")

VDD = 1.08
GATE_STEP = 1e-3
LEAKAGE = 1e-9
FINGERS = 4
UNITS = 16
FINGER_WIDTH = 5.0

# a factor of two either side of the 9 uA a finger that the chain sets
FIT_RANGE = (4.5e-6, 18e-6)
RANGES = ((1e-6, 4e-6), (2e-6, 8e-6), FIT_RANGE, (10e-6, 40e-6), (25e-6, 100e-6),
          (100e-6, 400e-6))
WORST_ERROR = 0.10
MINIMUM_POINTS = 8

# the earlier hand check: 2.6 mA/V2 per um from the conductance figures of the tool notes
TOOL_NOTES_K = 13e-3
TOOL_NOTES_V_TH = 0.419


class FitError(ValueError):
    pass


class Sweep(NamedTuple):
    gate_voltage: np.ndarray
    drain_current: np.ndarray
    b_lo: float
    current: float


class Fit(NamedTuple):
    k: float
    v_th: float
    worst: float
    worst_current: float
    points: int


class Check(NamedTuple):
    sweep: Sweep
    fit: Fit
    r_unit: float
    b_lo: float
    current: float


def parse(output, waveform):
    columns = conductance.read_sweep(waveform, COLUMNS, VDD, GATE_STEP)
    gate_voltage = columns["v_gs"]

    drain_current = columns["i_d"]
    worst = int(np.argmin(drain_current))
    if drain_current[worst] < -LEAKAGE:
        raise spice.SpiceError(f"{waveform} gives {drain_current[worst]:.3e} A at "
                               f"{gate_voltage[worst]:.3f} V; the drain current has the wrong sign")

    values = spice.printed(output, ["b_lo", "i_bias"])
    b_lo, current = values["b_lo"], values["i_bias"]
    if not (math.isfinite(b_lo) and 0 < b_lo < VDD):
        raise spice.SpiceError(f"b_lo = {b_lo} V lies outside the supply")
    if not (math.isfinite(current) and current > 0):
        raise spice.SpiceError(f"i_bias = {current} A does not flow from the supply")
    return Sweep(gate_voltage, drain_current, b_lo, current)


def sweep(run_dir, corner="tt", netlists=conductance.NETLISTS):
    deck = conductance.write_deck(corner, run_dir, netlists, source=DECK)

    # clear the last run's waveform so that a run that writes none cannot pass on old data
    waveform = Path(run_dir) / WAVEFORM
    waveform.unlink(missing_ok=True)

    output = spice.run(deck, run_dir, models=True)
    return parse(output, waveform)


def fit(gate_voltage, drain_current, low=FIT_RANGE[0], high=FIT_RANGE[1]):
    """k and V_th of I_D = (k/2)(V_GS - V_th)^2 over the points with low <= I_D <= high."""
    v = np.asarray(gate_voltage, dtype=float)
    i = np.asarray(drain_current, dtype=float)
    if v.ndim != 1 or v.shape != i.shape:
        raise FitError("gate voltage and drain current must be equal 1-d arrays")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise FitError("gate voltage and drain current must be finite")
    if np.any(np.diff(v) <= 0):
        raise FitError("gate voltage must rise at every point")
    if not 0 < low < high:
        raise FitError(f"the fit range {low:g} A to {high:g} A is not a positive interval")
    if v.size == 0 or i.max() < high:
        reached = i.max() if v.size else 0.0
        raise FitError(f"the sweep reaches {reached * 1e6:.3g} uA, short of the fit range's "
                       f"{high * 1e6:.3g} uA")

    inside = (i >= low) & (i <= high)
    points = int(np.count_nonzero(inside))
    if points < MINIMUM_POINTS:
        raise FitError(f"{points} points between {low * 1e6:.3g} and {high * 1e6:.3g} uA, "
                       f"fewer than {MINIMUM_POINTS}")
    v, i = v[inside], i[inside]

    # sqrt(I_D) is linear in V_GS under the square law, so a straight line fits it
    slope, intercept = np.polyfit(v, np.sqrt(i), 1)
    if slope <= 0:
        raise FitError("the drain current does not rise with the gate voltage")
    k = 2 * slope ** 2
    v_th = -intercept / slope
    if np.any(v <= v_th):
        raise FitError(f"the fitted threshold {v_th:.4f} V lies inside the fit range")

    error = np.abs(k / 2 * (v - v_th) ** 2 / i - 1)
    worst = int(np.argmax(error))
    if error[worst] > WORST_ERROR:
        raise FitError(f"the square law misses I_D by {error[worst] * 100:.1f} % at "
                       f"{i[worst] * 1e6:.3g} uA, over the {WORST_ERROR * 100:g} % allowed")
    return Fit(float(k), float(v_th), float(error[worst]), float(i[worst]), points)


def hand(k, v_th, r_chain, vdd=VDD, fingers=FINGERS):
    """B_LO and current where VDD - r_chain I = V meets I = fingers (k/2)(V - V_th)^2."""
    if not (k > 0 and r_chain > 0 and fingers > 0):
        raise ValueError("k, the chain resistance and the finger count must be positive")
    if not vdd > v_th:
        raise ValueError(f"the threshold {v_th} V is not below the supply {vdd} V")

    # a x^2 + x = c, taking the positive root in the form that does not cancel
    a = fingers * k * r_chain / 2
    c = vdd - v_th
    overdrive = 2 * c / (1 + math.sqrt(1 + 4 * a * c))
    b_lo = v_th + overdrive
    return b_lo, (vdd - b_lo) / r_chain


def chain_resistance(result):
    return (VDD - result.b_lo) / result.current


def transconductance_ratio(result):
    """g_m / I_D of one finger at the simulated B_LO, in 1/V."""
    log_current = np.log(np.clip(result.drain_current, 1e-18, None))
    slope = np.gradient(log_current, result.gate_voltage)
    return float(np.interp(result.b_lo, result.gate_voltage, slope))


def steepest(gate_voltage, drain_current):
    """Largest local k = 2 (d sqrt(I_D) / dV_GS)^2 of a sweep, and the gate voltage it lies at."""
    v = np.asarray(gate_voltage, dtype=float)
    root = np.sqrt(np.clip(np.asarray(drain_current, dtype=float), 0.0, None))
    if v.ndim != 1 or v.shape != root.shape or v.size < 2:
        raise FitError("gate voltage and drain current must be equal 1-d arrays of two points or more")
    if np.any(np.diff(v) <= 0):
        raise FitError("gate voltage must rise at every point")
    slopes = np.diff(root) / np.diff(v)
    peak = int(np.argmax(slopes))
    return float(2 * slopes[peak] ** 2), float((v[peak] + v[peak + 1]) / 2)


def check(run_dir, netlists=conductance.NETLISTS):
    result = sweep(run_dir, netlists=netlists)
    law = fit(result.gate_voltage, result.drain_current)
    r_chain = chain_resistance(result)
    b_lo, current = hand(law.k, law.v_th, r_chain)
    return Check(result, law, r_chain / UNITS, b_lo, current)


def rows(result):
    r_chain = chain_resistance(result)
    cases = []
    for low, high in RANGES:
        law = fit(result.gate_voltage, result.drain_current, low, high)
        cases.append((f"{low * 1e6:g} to {high * 1e6:g}", str(law.points), law.k, law.v_th,
                      f"{law.worst * 100:.1f}"))
    cases.append(("tool notes", "", TOOL_NOTES_K, TOOL_NOTES_V_TH, ""))

    table = []
    for span, points, k, v_th, worst in cases:
        b_lo, current = hand(k, v_th, r_chain)
        table.append([span, points, f"{k * 1e3:.3f}", f"{k / FINGER_WIDTH * 1e6:.0f}",
                      f"{v_th:.4f}", worst, f"{b_lo:.4f}", f"{(b_lo - result.b_lo) * 1e3:+.1f}",
                      f"{current * 1e6:.2f}"])
    return table


def replica_rows(result):
    finger = float(np.interp(result.b_lo, result.gate_voltage, result.drain_current))
    peak, at = steepest(result.gate_voltage, result.drain_current)
    return [["B_LO", f"{result.b_lo:.4f} V"],
            ["bias current", f"{result.current * 1e6:.2f} uA"],
            ["chain, a unit", f"{chain_resistance(result) / UNITS / 1e3:.4f} kohm"],
            [f"{FINGERS} times one finger at B_LO", f"{FINGERS * finger * 1e6:.2f} uA"],
            ["g_m / I_D of a finger at B_LO", f"{transconductance_ratio(result):.1f} 1/V"],
            ["largest local k of a finger", f"{peak * 1e3:.2f} mA/V2 at {at:.3f} V"]]
