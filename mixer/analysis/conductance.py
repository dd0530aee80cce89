import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from bench import spice, tones
from mixer.analysis import switching

DECK = spice.ROOT / "mixer" / "conductance.sp"
NETLISTS = spice.ROOT / "build" / "spice"
WAVEFORM = "conductance.dat"
COLUMNS = ("v_gate", "v_ds", "i_ifp")

GATE_STOP = 1.08
GATE_STEP = 5e-3
LEAKAGE = 1e-8

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class Sweep(NamedTuple):
    gate_voltage: np.ndarray
    conductance: np.ndarray
    b_lo: float


def write_deck(corner, run_dir, netlists=NETLISTS, source=DECK):
    models = spice.model_lines(corner)
    lines = source.read_text().splitlines()
    deck = [lines[0], *models]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            netlist = Path(netlists) / Path(match.group(1)).name
            if not netlist.is_file():
                raise spice.SpiceError(f"{netlist} is missing; run `make netlists` first")
            line = f".include {netlist.resolve()}"
        deck.append(line)

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / source.name
    path.write_text("\n".join(deck) + "\n")
    return path


def read_sweep(waveform, names, stop, step):
    """The columns of a dc sweep whose first named column is the gate, stepped from 0 to stop."""
    columns = tones.read_waveform(waveform, scale="v-sweep")
    missing = [name for name in names if name not in columns]
    if missing:
        raise spice.SpiceError(f"{waveform} has no column {', '.join(missing)}")
    gate_voltage = columns[names[0]]

    count = round(stop / step) + 1
    expected = np.linspace(0.0, stop, count)
    if gate_voltage.size != count or not np.allclose(gate_voltage, expected, rtol=0, atol=1e-6):
        raise spice.SpiceError(f"{waveform} does not sweep the gate from 0 to {stop} V "
                               f"in {step * 1e3:g} mV steps ({gate_voltage.size} points)")
    return columns


def parse(output, waveform):
    columns = read_sweep(waveform, COLUMNS, GATE_STOP, GATE_STEP)
    gate_voltage = columns["v_gate"]

    v_ds = columns["v_ds"]
    if np.any(v_ds <= 0):
        raise spice.SpiceError(f"{waveform} has a drain voltage that is not positive")
    conductance = columns["i_ifp"] / v_ds
    worst = int(np.argmin(conductance))
    if conductance[worst] < -LEAKAGE:
        raise spice.SpiceError(f"{waveform} gives {conductance[worst]:.3e} S at "
                               f"{gate_voltage[worst]:.3f} V; the current into IFP has the wrong sign")

    b_lo = spice.printed(output, ["b_lo"])["b_lo"]
    if not (math.isfinite(b_lo) and 0 < b_lo < GATE_STOP):
        raise spice.SpiceError(f"b_lo = {b_lo} V lies outside the supply")
    return Sweep(gate_voltage, conductance, b_lo)


def sweep(corner, run_dir, netlists=NETLISTS):
    deck = write_deck(corner, run_dir, netlists)

    # clear the last run's waveform so that a run that writes none cannot pass on old data
    waveform = Path(run_dir) / WAVEFORM
    waveform.unlink(missing_ok=True)

    output = spice.run(deck, run_dir, models=True)
    return parse(output, waveform)


def threshold(gate_voltage, conductance):
    v = np.asarray(gate_voltage, dtype=float)
    g = np.asarray(conductance, dtype=float)
    if v.ndim != 1 or v.shape != g.shape or v.size < 2:
        raise ValueError("gate voltage and conductance must be equal 1-d arrays of two points or more")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(g))):
        raise ValueError("gate voltage and conductance must be finite")
    steps = np.diff(v)
    if np.any(steps <= 0):
        raise ValueError("gate voltage must rise at every point")

    # the steepest chord stands in for the tangent; on a piecewise-linear curve it is exact
    slopes = np.diff(g) / steps
    k = int(np.argmax(slopes))
    slope = float(slopes[k])
    if slope <= 0:
        raise ValueError("conductance never rises with gate voltage")
    return float(v[k] - g[k] / slope), slope


def sweep_corners(run_root, corners=spice.CORNERS, workers=2):
    corners = tuple(corners)
    if len(set(corners)) != len(corners):
        raise ValueError(f"corner listed twice in {corners}")
    if workers < 1:
        raise ValueError("workers must be 1 or more")

    run_root = Path(run_root)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {corner: pool.submit(sweep, corner, run_root / corner) for corner in corners}
        return {corner: future.result() for corner, future in futures.items()}


def switch_waveforms(result, amplitude=switching.A_LO, points=switching.POINTS):
    """Conductances of the LO and inverse-LO switches over one LO period, sine drive about B_LO."""
    swing = amplitude * np.cos(switching.phase(points))
    g = np.interp(result.b_lo + swing, result.gate_voltage, result.conductance)
    g_inverse = np.interp(result.b_lo - swing, result.gate_voltage, result.conductance)
    return np.maximum(g, 0.0), np.maximum(g_inverse, 0.0)
