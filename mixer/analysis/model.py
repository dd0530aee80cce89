import argparse
import csv
import json
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from bench import spice, tones
from bench.pages import revision
from mixer.analysis import conductance, post

ROOT = spice.ROOT
OSDI = ROOT / "build" / "model" / "mixer.osdi"
CARDS = ROOT / "model" / "mixer_corners.lib"
FIT = ROOT / "model" / "mixer_corners.json"
PAGE = ROOT / "doc" / "mixer_model.rst"
EXTRACTED = ROOT / "build" / "signoff" / "mixer" / "netlists"
VALUES = ROOT / "build" / "signoff" / "mixer" / "spec" / "values.csv"
LIMITS = ROOT / "signoff" / "mixer.limits.toml"
RUNS = ROOT / "build" / "model"
CAPS_DECK = ROOT / "mixer" / "switch_caps.sp"
BIAS_DECK = ROOT / "mixer" / "bias_output.sp"
CHANNEL_DECK = ROOT / "mixer" / "channel_conductance.sp"
VDS_DECK = ROOT / "mixer" / "switch_vds.sp"
MODULE = "passive_mixer"
PINS = "RFP RFN LOP LON IFP IFN BIAS VDD VSS"

TRACKING_DB = 1.0
BOLTZMANN_OVER_Q = 8.617333262e-5

# the fit covers the lo swing about b_lo with room for the rf swing at compression
FIT_BELOW = 0.2
FIT_ABOVE = 0.35
FIT_FLOOR = 1e-6
CHANNELS = (-0.1, 0.0, 0.1)

# drain-source sweep of one switch for its third-order term, at gate voltages above b_lo
VDS_STOP = 0.1
VDS_STEP = 5e-3
VDS_GATES = (0.0, 0.075, 0.15)

CAPS = ("c_lop_ff", "c_lop_rfp_ff", "c_lop_ifp_ff", "c_rfp_ff", "c_ifp_ff")
BIAS = ("b_lo", "i_supply_ua", "r_bias")
PARAMETERS = ("vth", "beta", "slope", "body", "theta", "temp_volt", "c_gate_rf", "c_gate_if", "c_rf",
              "c_if", "c_lo", "r_chain", "replica_vth", "replica_beta", "replica_slope")
REPLICA = ("r_chain", "replica_vth", "replica_beta", "replica_slope")

# supply sweep of the replica in bias_output.sp, and the points that the page and the test
# reference take from it
SUPPLY_STOP = 1.19
SUPPLY_STEP = 5e-3
SUPPLY_POINTS = (0.0, 0.5, 0.97, 1.08, 1.19)
REPLICA_LIMIT_MV = 1.0
BENCHES = {"conversion": post.conversion, "twotone": post.twotone, "compression": post.compression}
FIGURES = {"conversion": "gain_db", "twotone": "iip3_dbm", "compression": "p1db_dbm"}


def lo_label(alo):
    # alo is the amplitude on each LO pin, and the pages give the differential amplitude
    return f"LO amplitude {2 * alo:g} V differential"


# conversion gain at mos_tt away from the testbench conditions: label, .param settings,
# and vdd with temperature where they differ
VALIDITY = (
    *[(lo_label(alo), {"alo": alo}, None) for alo in (0.05, 0.1, 0.2, 0.3, 0.4)],
    *[(f"IF load {cload * 1e12:g} pF", {"cload": cload}, None) for cload in (30e-15, 100e-15, 1e-12, 3e-12)],
    *[(f"VDD {vdd:g} V", {}, (vdd, 27.0)) for vdd in (0.0, 0.97, 1.19)],
    *[(f"temperature {temp:g} C", {}, (1.08, temp)) for temp in (-40.0, 85.0)],
)


class ModelError(RuntimeError):
    pass


def corner_conditions(path=LIMITS):
    """vdd and temperature of each corner of the specification."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    conditions = {}
    for corner in limits.get("corner", []):
        name = corner.get("name", "")
        if not name.startswith("mos_"):
            raise ModelError(f"{path}: corner {name!r} is not a mos corner")
        conditions[name[len("mos_"):]] = (float(corner["vdd"]), float(corner["temp"]))
    if set(conditions) != set(spice.CORNERS):
        raise ModelError(f"{path} names corners {sorted(conditions)}, not {sorted(spice.CORNERS)}")
    return conditions


def with_netlist(source, corner, netlists, cell, settings=None):
    """A characterisation deck with the corner's models and one extracted netlist under its title."""
    netlist = Path(netlists) / f"{cell}.spice"
    if not netlist.is_file():
        raise ModelError(f"{netlist} is missing; run signoff on the mixer first")
    lines = Path(source).read_text().splitlines()
    text = "\n".join([lines[0], *spice.model_lines(corner), f".include {netlist.resolve()}", *lines[1:]])
    return spice.set_params(text + "\n", settings, Path(source).name)


def run_printed(text, run_dir, names, name):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / name
    deck.write_text(text)
    return spice.printed(spice.run(deck, run_dir, models=True), names)


def switch_law(gate_voltage, channel_voltage, vth, beta, slope, body, theta, temp_volt):
    """On-conductance of the model's channel law with both channel ends at channel_voltage."""
    x = (np.asarray(gate_voltage, dtype=float) - vth - body * channel_voltage) / (2 * slope * temp_volt)
    charge = 2 * slope * temp_volt * np.logaddexp(0.0, x)
    share = 0.5 * (1 + np.tanh(x / 2))
    return beta * charge * share / (1 + theta * charge)


def channel_current(gate, drain, source, vth, beta, slope, body, theta, temp_volt):
    """Drain-to-source current of the model's channel law, as model/mixer.va computes it."""
    def charge(voltage):
        x = (gate - vth - body * np.asarray(voltage, dtype=float)) / (2 * slope * temp_volt)
        return 2 * slope * temp_volt * np.logaddexp(0.0, x)

    q_drain, q_source = charge(drain), charge(source)
    return (beta / (2 * body) * (q_source * q_source - q_drain * q_drain)
            / (1 + theta * (q_source + q_drain) / 2))


def cubic(v_ds, current):
    """g1, g2 and g3 of the cubic fitted to a current against drain-source voltage."""
    v = np.asarray(v_ds, dtype=float)
    i = np.asarray(current, dtype=float)
    if v.ndim != 1 or v.shape != i.shape or v.size < 5:
        raise ModelError("the cubic fit needs equal 1-d arrays of five points or more")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ModelError("the drain-source sweep holds a value that is not finite")
    if not (v.min() < 0 < v.max()):
        raise ModelError("the drain-source sweep must span both signs")
    g3, g2, g1, _ = np.polyfit(v, i, 3)
    return float(g1), float(g2), float(g3)


def run_sweep(source, corner, settings, run_dir, netlists):
    """Run a mixer_core deck that writes a waveform named after it, cleared first so that a run
    that writes none cannot pass on old data."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    waveform = run_dir / f"{source.stem}.dat"
    waveform.unlink(missing_ok=True)
    deck = run_dir / source.name
    deck.write_text(with_netlist(source, corner, netlists, "mixer_core", settings))
    spice.run(deck, run_dir, models=True)
    return waveform


def vds_sweep(corner, gate, run_dir, netlists):
    waveform = run_sweep(VDS_DECK, corner, {"vgate": gate}, run_dir, netlists)
    columns = tones.read_waveform(waveform, scale="v-sweep")
    missing = [name for name in ("v_ds", "i_ifp") if name not in columns]
    if missing:
        raise ModelError(f"{waveform} has no column {', '.join(missing)}")
    count = round(2 * VDS_STOP / VDS_STEP) + 1
    if columns["v_ds"].size != count or not np.allclose(
            columns["v_ds"], np.linspace(-VDS_STOP, VDS_STOP, count), rtol=0, atol=1e-6):
        raise ModelError(f"{waveform} does not sweep from {-VDS_STOP:g} to {VDS_STOP:g} V")
    return columns["v_ds"], columns["i_ifp"]


def fit_switch(sweeps, b_lo, temp_volt):
    """vth, beta, slope, body and theta fitted in log measure to conductance sweeps at each
    channel voltage, over gate voltages about b_lo shifted with the channel."""
    if len(sweeps) < 2:
        raise ModelError("the fit needs sweeps at two channel voltages or more")
    gates, channels, values = [], [], []
    for channel, (gate_voltage, conductance_s) in sorted(sweeps.items()):
        v = np.asarray(gate_voltage, dtype=float)
        g = np.asarray(conductance_s, dtype=float)
        window = (v >= b_lo + channel - FIT_BELOW) & (v <= b_lo + channel + FIT_ABOVE)
        if window.sum() < 8:
            raise ModelError(f"{window.sum()} sweep points at {channel:g} V lie within the fitted "
                             f"window; the fit needs eight or more")
        if np.any(g[window] <= FIT_FLOOR * g[window].max()):
            raise ModelError(f"the swept conductance at {channel:g} V is not positive over the window")
        gates.append(v[window])
        channels.append(np.full(window.sum(), float(channel)))
        values.append(g[window])
    v, channel, g = np.concatenate(gates), np.concatenate(channels), np.concatenate(values)

    def residual(p):
        return np.log(switch_law(v, channel, *p, temp_volt) / g)

    start = [b_lo, g.max() / (FIT_ABOVE + 0.1), 1.3, 1.1, 0.5]
    result = least_squares(residual, start, bounds=([0.0, 1e-6, 1.0, 1.0, 0.0], [1.0, 10.0, 4.0, 4.0, 50.0]),
                           x_scale=[0.1, start[1], 0.3, 0.3, 0.5], xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ModelError(f"the switch fit did not converge: {result.message}")
    law = dict(zip(("vth", "beta", "slope", "body", "theta"), (float(value) for value in result.x)))
    law["fit_error_pct"] = 100 * (math.exp(float(np.max(np.abs(residual(result.x))))) - 1)
    return law


def channel_sweep(corner, channel, run_dir, netlists):
    waveform = run_sweep(CHANNEL_DECK, corner, {"vchannel": channel}, run_dir, netlists)
    columns = conductance.read_sweep(waveform, conductance.COLUMNS, conductance.GATE_STOP,
                                     conductance.GATE_STEP)
    if np.any(columns["v_ds"] <= 0):
        raise ModelError(f"{waveform} has a drain voltage that is not positive")
    return columns["v_gate"], columns["i_ifp"] / columns["v_ds"]


def with_model(source, corner, cards=CARDS, settings=None):
    """A mixer_bias deck with the model's card in place of the cell, its switch pins at VSS."""
    lines = Path(source).read_text().splitlines()
    head = [f".include {Path(cards).resolve()}", ".subckt mixer_bias VDD BIAS VSS",
            f"N1 VSS VSS VSS VSS VSS VSS BIAS VDD VSS {MODULE}_{corner}", ".ends"]
    return spice.set_params("\n".join([lines[0], *head, *lines[1:]]) + "\n", settings, Path(source).name)


def supply_sweep(text, run_dir, osdi=None):
    """The printed figures of bias_output.sp at its own VDD and its supply sweep, on an extracted
    mixer_bias or, given osdi, on the model. The waveform is cleared first so that a run that
    writes none cannot pass on old data."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    waveform = run_dir / "bias_output.dat"
    waveform.unlink(missing_ok=True)
    deck = run_dir / BIAS_DECK.name
    deck.write_text(text)
    output = spice.run(deck, run_dir, models=osdi is None, osdi=() if osdi is None else (osdi,))
    figures = spice.printed(output, BIAS)

    columns = tones.read_waveform(waveform, scale="v-sweep")
    missing = [name for name in ("v_bias", "i_supply") if name not in columns]
    if missing:
        raise ModelError(f"{waveform} has no column {', '.join(missing)}")
    count = round(SUPPLY_STOP / SUPPLY_STEP) + 1
    if columns["v-sweep"].size != count or not np.allclose(
            columns["v-sweep"], np.linspace(0.0, SUPPLY_STOP, count), rtol=0, atol=1e-6):
        raise ModelError(f"{waveform} does not sweep VDD from 0 to {SUPPLY_STOP:g} V")
    return {**figures, "vdd": columns["v-sweep"], "bias": columns["v_bias"], "supply": columns["i_supply"]}


def at_supply(sweep, vdd):
    """BIAS and the supply current of a sweep at one of its VDD points."""
    index = np.flatnonzero(np.abs(np.asarray(sweep["vdd"]) - vdd) < 1e-6)
    if index.size != 1:
        raise ModelError(f"the supply sweep has no single point at VDD = {vdd:g} V")
    return float(sweep["bias"][index[0]]), float(sweep["supply"][index[0]])


def replica_current(bias, vth, beta, slope, body, temp_volt):
    """Current of the replica's fingers, gate and drain at bias and source at VSS, as model/mixer.va
    computes it."""
    return channel_current(bias, bias, 0.0, vth, beta, slope, body, 0.0, temp_volt)


def replica_bias(vdd, r_chain, vth, beta, slope, body, temp_volt):
    """BIAS of the model's replica at each supply voltage, by bisection between VSS and VDD."""
    supply = np.atleast_1d(np.asarray(vdd, dtype=float))
    if np.any(supply < 0) or not np.all(np.isfinite(supply)):
        raise ModelError("the replica is solved for supply voltages of 0 V and above only")
    low, high = np.zeros_like(supply), supply.copy()
    for _ in range(60):
        middle = (low + high) / 2
        excess = replica_current(middle, vth, beta, slope, body, temp_volt) > (supply - middle) / r_chain
        low, high = np.where(excess, low, middle), np.where(excess, middle, high)
    return (low + high) / 2


def compare_bias(vdd, model, extracted, limit=REPLICA_LIMIT_MV):
    """One line per supply voltage and the voltages that miss; the printed difference, in mV, is
    what is judged."""
    vdd, ours, theirs = (np.atleast_1d(np.asarray(values, dtype=float)) for values in (vdd, model, extracted))
    if not (vdd.shape == ours.shape == theirs.shape) or vdd.ndim != 1:
        raise ModelError("the supply voltages and both BIAS figures must be equal 1-d arrays")
    lines, misses = [], []
    for supply, mine, other in zip(vdd, ours, theirs):
        if not (math.isfinite(mine) and math.isfinite(other)):
            lines.append(f"VDD {supply:.3f} V: model {mine}, extracted {other}: a figure is missing")
            misses.append(float(supply))
            continue
        difference = round((mine - other) * 1e3, 2)
        verdict = "met" if abs(difference) <= limit else "missed"
        lines.append(f"VDD {supply:.3f} V: model {mine:.4f} V, extracted {other:.4f} V, "
                     f"difference {difference:+.2f} mV against {limit:.2f} mV: {verdict}")
        if verdict == "missed":
            misses.append(float(supply))
    return lines, misses


def fit_replica(sweep, body, temp_volt):
    """r_chain from the chain's drop against the supply current, then vth, beta and slope of the
    replica's fingers fitted to BIAS over the whole supply sweep."""
    vdd, bias, supply = (np.asarray(sweep[name], dtype=float) for name in ("vdd", "bias", "supply"))
    if vdd.ndim != 1 or not (vdd.shape == bias.shape == supply.shape) or vdd.size < 8:
        raise ModelError("the replica fit needs equal 1-d sweeps of eight points or more")
    if not all(np.all(np.isfinite(values)) for values in (vdd, bias, supply)):
        raise ModelError("the supply sweep holds a value that is not finite")
    if np.any(supply[vdd > 0] <= 0):
        raise ModelError("the supply current is not positive at every VDD above 0 V")
    r_chain = float(np.sum((vdd - bias) * supply) / np.sum(supply ** 2))

    def residual(p):
        # the current error over the slope of both branches is the error of BIAS, to first order
        step = 1e-6
        rise = (replica_current(bias + step, *p, body, temp_volt)
                - replica_current(bias - step, *p, body, temp_volt)) / (2 * step)
        return (replica_current(bias, *p, body, temp_volt) - supply) / (rise + 1 / r_chain)

    result = least_squares(residual, [0.35, 0.01, 1.2], bounds=([0.0, 1e-6, 1.0], [1.0, 10.0, 4.0]),
                           x_scale=[0.1, 0.01, 0.3], xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ModelError(f"the replica fit did not converge: {result.message}")
    fit = dict(zip(REPLICA, (r_chain, *(float(value) for value in result.x))))
    solved = replica_bias(vdd, *(fit[name] for name in REPLICA), body, temp_volt)
    lines, misses = compare_bias(vdd, solved, bias)
    if misses:
        first = next(line for line in lines if not line.endswith(": met"))
        raise ModelError(f"the replica fit misses the extracted BIAS at {len(misses)} of {vdd.size} "
                         f"supply voltages, first at {first}")
    fit["replica_error_mv"] = float(np.max(np.abs(solved - bias)) * 1e3)
    return fit


def reference_text(sweep, corner, source):
    lines = [f"# BIAS and supply current of the extracted mixer_bias at mos_{corner}, from the supply sweep of",
             f"# mixer/bias_output.sp on {source},",
             f"# written by python -m mixer.analysis.model replica --corner {corner} at {revision()}",
             "vdd_v,bias_v,i_supply_ua"]
    for vdd in SUPPLY_POINTS:
        bias, supply = at_supply(sweep, vdd)
        lines.append(f"{vdd:g},{round(bias, 7) + 0.0:.7f},{round(supply * 1e6, 4) + 0.0:.4f}")
    return "\n".join(lines) + "\n"


def read_reference(path):
    """BIAS in V and the supply current in uA at each VDD of a reference written by reference_text."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(rows)
    needed = {"vdd_v", "bias_v", "i_supply_ua"}
    if reader.fieldnames is None or not needed <= set(reader.fieldnames):
        raise ModelError(f"{path} has no columns {', '.join(sorted(needed))}")
    reference = {}
    for record in reader:
        try:
            vdd, bias, supply = (float(record[name]) for name in ("vdd_v", "bias_v", "i_supply_ua"))
        except (TypeError, ValueError):
            raise ModelError(f"{path}: the row {record} is not three numbers") from None
        if not all(math.isfinite(value) for value in (vdd, bias, supply)):
            raise ModelError(f"{path}: the row at VDD = {vdd:g} V is not finite")
        if vdd in reference:
            raise ModelError(f"{path}: VDD = {vdd:g} V is given twice")
        reference[vdd] = (bias, supply)
    if not reference:
        raise ModelError(f"{path} holds no row")
    return reference


def characterise(corner, run_dir, netlists=EXTRACTED, conditions=None):
    conditions = conditions or corner_conditions()
    vdd, temperature = conditions[corner]
    run_dir = Path(run_dir)
    temp_volt = BOLTZMANN_OVER_Q * (temperature + 273.15)

    bias = supply_sweep(with_netlist(BIAS_DECK, corner, netlists, "mixer_bias", {"vdd": vdd}), run_dir / "bias")
    sweeps = {channel: channel_sweep(corner, channel, run_dir / f"channel_{channel:+.2f}", netlists)
              for channel in CHANNELS}
    law = fit_switch(sweeps, bias["b_lo"], temp_volt)
    replica = {"b_lo": bias["b_lo"], **fit_replica(bias, law["body"], temp_volt)}
    caps = run_printed(with_netlist(CAPS_DECK, corner, netlists, "mixer_core", {"vgate": bias["b_lo"]}),
                       run_dir / "caps", CAPS, CAPS_DECK.name)
    return parameters(law, caps, replica, temp_volt)


def parameters(law, caps, replica, temp_volt):
    """Model parameters from the fitted law, the capacitances at b_lo and the fitted replica; b_lo
    and the two fit errors are kept beside them."""
    femto = 1e-15
    c_gate_rf = caps["c_lop_rfp_ff"] * femto
    c_gate_if = caps["c_lop_ifp_ff"] * femto

    # each rf and if pin meets two switches, each lo pin two switches at both ends
    values = {
        **{name: law[name] for name in ("vth", "beta", "slope", "body", "theta")},
        "temp_volt": temp_volt,
        "c_gate_rf": c_gate_rf,
        "c_gate_if": c_gate_if,
        "c_rf": caps["c_rfp_ff"] * femto - 2 * c_gate_rf,
        "c_if": caps["c_ifp_ff"] * femto - 2 * c_gate_if,
        "c_lo": caps["c_lop_ff"] * femto - 2 * (c_gate_rf + c_gate_if),
        **{name: replica[name] for name in REPLICA},
        "b_lo": replica["b_lo"],
        "fit_error_pct": law["fit_error_pct"],
        "replica_error_mv": replica["replica_error_mv"],
    }
    negative = [name for name, value in values.items() if not (math.isfinite(value) and value >= 0)]
    if negative:
        raise ModelError(f"parameters {', '.join(negative)} are negative or not finite")
    return values


def cards_text(table, source):
    lines = [f"* {MODULE} model cards of the five corners, written by "
             f"python -m mixer.analysis.model cards from {source}"]
    for corner in spice.CORNERS:
        values = table[corner]
        body = " ".join(f"{name}={values[name]:.6g}" for name in PARAMETERS)
        lines.append(f".model {MODULE}_{corner} {MODULE} {body}")
    return "\n".join(lines) + "\n"


def read_cards(path=CARDS):
    """The parameters of each corner's card; every corner and every parameter must be there."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    table = {}
    for line in path.read_text().splitlines():
        if not line.startswith(".model"):
            continue
        fields = line.split()
        match = re.fullmatch(rf"{MODULE}_(\w+)", fields[1])
        if not match or fields[2] != MODULE:
            raise ModelError(f"{path}: card {fields[1]} is not a {MODULE} card")
        values = {}
        for field in fields[3:]:
            name, _, text = field.partition("=")
            try:
                values[name] = float(text)
            except ValueError:
                raise ModelError(f"{path}: {fields[1]} has {field!r}") from None
        missing = [name for name in PARAMETERS if name not in values]
        if missing:
            raise ModelError(f"{path}: {fields[1]} has no {', '.join(missing)}")
        unknown = [name for name in values if name not in PARAMETERS]
        if unknown:
            raise ModelError(f"{path}: {fields[1]} has {', '.join(unknown)}, which the model does not take")
        table[match.group(1)] = values
    absent = [corner for corner in spice.CORNERS if corner not in table]
    if absent:
        raise ModelError(f"{path} has no card for {', '.join(absent)}")
    return table


def bench_deck(bench, corner, conditions, cards=CARDS, netlist=None, settings=None):
    """The mixer's own bench deck with the model, or a netlist of the cell, for the mixer."""
    vdd, temperature = conditions[corner]
    source = (ROOT / "mixer" / f"{bench}.sp").read_text().splitlines()
    head = [f".param vdd={vdd:g}", f".temp {temperature:g}"]
    if netlist is None:
        head += [f".include {Path(cards).resolve()}", f".subckt mixer {PINS}",
                 f"N1 {PINS} {MODULE}_{corner}", ".ends"]
    else:
        head += [*spice.model_lines(corner), f".include {Path(netlist).resolve()}"]
    text = "\n".join([source[0], *head, *source[1:]]) + "\n"
    return spice.set_params(text, settings, f"{bench}.sp")


def run_bench(bench, corner, run_dir, conditions, cards=CARDS, osdi=None, netlist=None, settings=None):
    """One figure of a bench, on the model or, given a netlist, on the cell with the kit's models."""
    osdi = osdi or OSDI
    if netlist is None and not Path(osdi).is_file():
        raise ModelError(f"{osdi} is missing; run make first, which compiles it with openvaf")
    if netlist is not None and not Path(netlist).is_file():
        raise ModelError(f"{netlist} is missing")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.dat"):
        old.unlink()
    deck = run_dir / f"{bench}.sp"
    deck.write_text(bench_deck(bench, corner, conditions, cards, netlist, settings))
    spice.run(deck, run_dir, models=netlist is not None, osdi=() if netlist else (osdi,))
    return BENCHES[bench](run_dir)[FIGURES[bench]]


def extracted_figures(path, row="conversion_gain"):
    """The extracted figure of one row at each corner from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing; run signoff on the mixer first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "netlist"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise ModelError(f"{path} has no columns {', '.join(sorted(needed))}")
        figures = {}
        for record in reader:
            if record["row"] != row:
                continue
            where = record["where"].strip()
            corner = where[len("mos_"):] if where.startswith("mos_") else where
            if corner not in spice.CORNERS:
                raise ModelError(f"{path}: {row} at {where!r} is not at a corner")
            try:
                value = float(record["value"])
            except ValueError:
                raise ModelError(f"{path}: {row} at {where} has the value {record['value']!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}: {row} at {where} is not finite")
            if corner in figures:
                raise ModelError(f"{path}: {row} at {where} is given twice")
            figures[corner] = value
    return figures


def compare(model, extracted, limit=TRACKING_DB):
    """One line per corner and the corners that miss; the printed difference is what is judged."""
    lines, misses = [], []
    for corner in spice.CORNERS:
        ours, theirs = model.get(corner), extracted.get(corner)
        if ours is None or theirs is None or not (math.isfinite(ours) and math.isfinite(theirs)):
            lines.append(f"mos_{corner}: model {ours}, extracted {theirs}: a figure is missing")
            misses.append(corner)
            continue
        difference = round(ours - theirs, 2)
        verdict = "met" if abs(difference) <= limit else "missed"
        lines.append(f"mos_{corner}: model {ours:.2f} dB, extracted {theirs:.2f} dB, "
                     f"difference {difference:+.2f} dB against {limit:.2f} dB: {verdict}")
        if verdict == "missed":
            misses.append(corner)
    return lines, misses


def each_corner(job, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {corner: pool.submit(job, corner) for corner in spice.CORNERS}
        return {corner: future.result() for corner, future in futures.items()}


def command_cards(args):
    conditions = corner_conditions()
    table = each_corner(lambda corner: characterise(corner, args.runs / "cards" / corner,
                                                    args.netlists, conditions), args.workers)
    source = args.source or str(args.netlists)
    CARDS.write_text(cards_text(table, source))
    FIT.write_text(json.dumps({"source": source, "corners": table}, indent=1) + "\n")
    for corner in spice.CORNERS:
        values = table[corner]
        print(f"mos_{corner}: vth {values['vth']:.4f} V, beta {values['beta'] * 1e3:.3f} mA/V2, "
              f"slope {values['slope']:.3f}, body {values['body']:.3f}, theta {values['theta']:.3f} 1/V, "
              f"fit within {values['fit_error_pct']:.1f} %")
        print(f"mos_{corner}: r_chain {values['r_chain'] * 1e-3:.3f} kohm, replica vth "
              f"{values['replica_vth']:.4f} V, beta {values['replica_beta'] * 1e3:.3f} mA/V2, slope "
              f"{values['replica_slope']:.3f}, BIAS within {values['replica_error_mv']:.2f} mV "
              f"from 0 to {SUPPLY_STOP:g} V")
    return 0


def command_replica(args):
    vdd = corner_conditions()[args.corner][0]
    sweep = supply_sweep(with_netlist(BIAS_DECK, args.corner, args.netlists, "mixer_bias", {"vdd": vdd}),
                         args.runs / "replica" / args.corner)
    args.out.write_text(reference_text(sweep, args.corner, args.source or str(args.netlists)))
    print(f"model: wrote {args.out}")
    return 0


def command_check(args):
    conditions = corner_conditions()
    extracted = extracted_figures(args.values)
    model = each_corner(lambda corner: run_bench("conversion", corner, args.runs / "check" / corner,
                                                 conditions), args.workers)
    lines, misses = compare(model, extracted)
    print("\n".join(f"model: {line}" for line in lines))
    if misses:
        print(f"model: conversion gain tracks the extracted figure within {TRACKING_DB:g} dB at "
              f"{len(spice.CORNERS) - len(misses)} of {len(spice.CORNERS)} corners")
        return 1
    print(f"model: conversion gain tracks the extracted figure within {TRACKING_DB:g} dB "
          f"at every corner")
    return 0


def list_table(headers, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headers, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


PAGE_PARAMETERS = (
    ("vth", "V", 1, "{:.4f}", "threshold of the channel law"),
    ("beta", "mA/V2", 1e3, "{:.2f}", "conductance slope of one switch, six fingers of 5 um"),
    ("slope", "", 1, "{:.3f}", "subthreshold slope factor"),
    ("body", "", 1, "{:.3f}", "shift of the gate voltage per volt on the channel"),
    ("theta", "1/V", 1, "{:.3f}", "fall of the conductance with channel charge"),
    ("c_gate_rf", "fF", 1e15, "{:.2f}", "gate to the RF end of one switch"),
    ("c_gate_if", "fF", 1e15, "{:.2f}", "gate to the IF end of one switch"),
    ("c_rf", "fF", 1e15, "{:.2f}", "each RF pin to VSS"),
    ("c_if", "fF", 1e15, "{:.2f}", "each IF pin to VSS, the dummy included"),
    ("c_lo", "fF", 1e15, "{:.2f}", "each LO pin to VSS"),
    ("r_chain", "kohm", 1e-3, "{:.3f}", "VDD to BIAS, the rppd chain with its wiring"),
    ("replica_vth", "V", 1, "{:.4f}", "threshold of the replica's law"),
    ("replica_beta", "mA/V2", 1e3, "{:.2f}", "conductance slope of the replica, four fingers of 5 um"),
    ("replica_slope", "", 1, "{:.3f}", "subthreshold slope factor of the replica"),
    ("fit_error_pct", "%", 1, "{:.1f}", "greatest error of the fitted conductance (not a parameter)"),
    ("replica_error_mv", "mV", 1, "{:.2f}", "greatest error of the fitted BIAS over the supply sweep "
                                            "(not a parameter)"),
)


def fixed(value, digits, sign=""):
    """A number to a fixed count of decimals, with no minus sign on a zero."""
    return f"{round(value, digits) + 0.0:{sign}.{digits}f}"


def replica_tables(replica, conditions):
    """The page's three tables of BIAS against VDD: mos_tt at each point, each corner at its own
    VDD, and the difference at each point and corner."""
    typical = []
    for vdd in SUPPLY_POINTS:
        (ours, our_supply), (theirs, their_supply) = (at_supply(replica["tt"][side], vdd)
                                                      for side in ("model", "extracted"))
        typical.append([f"{vdd:g}", fixed(ours, 4), fixed(theirs, 4), fixed((ours - theirs) * 1e3, 2, "+"),
                        fixed(our_supply * 1e6, 2), fixed(their_supply * 1e6, 2)])
    nominal = []
    for corner in spice.CORNERS:
        ours, theirs = replica[corner]["model"], replica[corner]["extracted"]
        nominal.append([f"mos_{corner}", f"{conditions[corner][0]:g}", fixed(ours["b_lo"], 4),
                        fixed(theirs["b_lo"], 4), fixed((ours["b_lo"] - theirs["b_lo"]) * 1e3, 2, "+"),
                        fixed(ours["i_supply_ua"], 2), fixed(theirs["i_supply_ua"], 2),
                        fixed(ours["r_bias"], 0), fixed(theirs["r_bias"], 0)])
    spread = []
    for vdd in SUPPLY_POINTS:
        row = [f"{vdd:g}"]
        for corner in spice.CORNERS:
            ours, theirs = (at_supply(replica[corner][side], vdd)[0] for side in ("model", "extracted"))
            row.append(fixed((ours - theirs) * 1e3, 2, "+"))
        spread.append(row)
    return typical, nominal, spread


def page_text(fit, figures, extracted, model_run, extracted_run, away, third, replica, conditions):
    corners = [f"mos_{corner}" for corner in spice.CORNERS]
    table = fit["corners"]
    typical, nominal, spread = replica_tables(replica, conditions)
    worst = max(float(np.max(np.abs(replica[corner]["model"]["bias"] - replica[corner]["extracted"]["bias"])))
                for corner in spice.CORNERS)
    power_down = dict(zip((label for label, _, _ in VALIDITY), away))["VDD 0 V"]
    supply_gap = [ours - theirs for (label, _, _), (ours, theirs) in zip(VALIDITY, away)
                  if label in ("VDD 0.97 V", "VDD 1.19 V")]
    hot = dict(zip((label for label, _, _ in VALIDITY), away))["temperature 85 C"]
    ceiling = float(replica["tt"]["extracted"]["supply"].max())
    parameter_rows = []
    for name, unit, scale, style, meaning in PAGE_PARAMETERS:
        parameter_rows.append([f"``{name}``" + (f" ({unit})" if unit else ""), meaning,
                               *[style.format(table[corner][name] * scale) for corner in spice.CORNERS]])

    compare_rows = []
    for label, bench, row in (("conversion gain (dB)", "conversion", "conversion_gain"),
                              ("IIP3 (dBm)", "twotone", "iip3"), ("P1dB (dBm)", "compression", "p1db")):
        compare_rows.append([f"{label}, model", *[f"{figures[bench][c]:.2f}" for c in spice.CORNERS]])
        compare_rows.append([f"{label}, extracted", *[f"{extracted[row][c]:.2f}" for c in spice.CORNERS]])
        compare_rows.append([f"{label}, difference",
                             *[f"{figures[bench][c] - extracted[row][c]:+.2f}" for c in spice.CORNERS]])

    iip3_gap = [figures["twotone"][c] - extracted["iip3"][c] for c in spice.CORNERS]
    lines = [
        "mixer behavioural model",
        "=======================",
        "",
        "This page is generated by ``make model-page`` (``python -m mixer.analysis.model page``) "
        "from model/mixer_corners.json and the extracted figures of the signoff run named below. "
        "Edit the generator, not the page.",
        "",
        "model/mixer.va (module ``passive_mixer``) describes the mixer as four switch "
        "conductances between the RF and the IF pins, each driven by the LO pin on its gate, "
        "with the capacitances of the drawn switches, and the replica bias as it is built, a "
        "resistor chain from VDD to BIAS and diode-connected fingers from BIAS to VSS. It has the "
        "pins of the mixer cell in the same order (RFP RFN LOP LON IFP IFN BIAS VDD VSS) and is "
        "compiled by OpenVAF into build/model/mixer.osdi, which ngspice "
        "loads with ``osdi``. model/mixer_corners.lib holds one card for each corner "
        "(``passive_mixer_tt`` and so on).",
        "",
        "Switch law",
        "----------",
        "",
        "OpenVAF supports no transition or event, so each switch is a smooth function of its "
        "gate voltage. With both channel ends at a voltage V, the channel charge is",
        "",
        "q(V) = 2 slope U_T ln(1 + exp((V_G - vth - body V) / (2 slope U_T)))",
        "",
        "and the current from drain to source is",
        "",
        "I = beta / (2 body) x (q(V_S)^2 - q(V_D)^2) / (1 + theta (q(V_S) + q(V_D)) / 2),",
        "",
        "which is the charge-sheet form of the EKV model with the body factor written apart from "
        "the subthreshold slope. It conducts both ways and is odd in V_D - V_S, as a switch must. "
        "With both ends at V its conductance is beta q s / (1 + theta q), where s = 1 / (1 + "
        "exp(-x)) and x is the argument of the exponential in q(V).",
        "",
        "Replica bias",
        "------------",
        "",
        "BIAS is modelled as mixer_bias is built. A resistance r_chain, the 16 rppd units with "
        "their wiring, runs from VDD to BIAS, and the four diode-connected fingers run from BIAS "
        "to VSS. The current of the fingers is the switch law above with the gate and the drain at "
        "BIAS and the source at VSS, and with vth, beta and slope replaced by replica_vth, "
        "replica_beta and replica_slope. The supply current is (V_DD - V_BIAS) / r_chain, so BIAS "
        "and the supply current both follow VDD, down to zero with no supply.",
        "",
        "theta is held at zero in the replica, because over the replica's currents it trades with "
        "replica_beta and the supply sweep does not determine it. body is the switch's, because "
        "it acts only through the charge at the drain, which matters only while BIAS is within "
        "about 0.1 V of VSS, where the fingers carry almost nothing and BIAS follows VDD.",
        "",
        "Characterisation",
        "----------------",
        "",
        "Every parameter is measured on the extracted netlists of the mixer's cells, never on "
        "the mixer's own figures. ``make model-cards`` runs three decks of mixer/ at each corner:",
        "",
        "- channel_conductance.sp sweeps the gate of M1 of mixer_core from 0 to 1.08 V in 5 mV "
        "steps with 1 mV across the switch and both channel ends at -0.1, 0 and +0.1 V. vth, "
        "beta, slope, body and theta are fitted to the three sweeps together in log measure, "
        f"over gate voltages from B_LO - {FIT_BELOW:g} V to B_LO + {FIT_ABOVE:g} V shifted with "
        "the channel voltage.",
        "- switch_caps.sp measures at 100 MHz the capacitance of LOP, RFP and IFP and the "
        "transcapacitances from LOP to RFP and IFP, with the gates at B_LO and the channel at "
        "VSS. The transcapacitances give c_gate_rf and c_gate_if, and the pin capacitances less "
        "the gate terms give c_rf, c_if and c_lo.",
        "- bias_output.sp gives B_LO and the supply current of mixer_bias at the corner's VDD, "
        "the resistance of BIAS from a current of +-1 uA drawn from it, and BIAS and the supply "
        f"current with VDD swept from 0 to {SUPPLY_STOP:g} V in {SUPPLY_STEP * 1e3:g} mV steps. "
        "r_chain is the least-squares ratio of the drop across the chain, VDD - BIAS, to the "
        "supply current over the sweep. replica_vth, replica_beta and replica_slope are then "
        "fitted to BIAS over the whole sweep, and the cards are refused when the model's BIAS, "
        f"solved by bisection, misses the extracted BIAS by more than {REPLICA_LIMIT_MV:g} mV at "
        "any point of it.",
        "",
        f"The values below come from {fit['source']}.",
        "",
        *list_table(["Parameter", "Meaning", *corners], parameter_rows),
        "",
        "Replica against VDD",
        "-------------------",
        "",
        "bias_output.sp was run on the model, with the switch pins of its card at VSS, and on the "
        f"extracted mixer_bias of {extracted_run} ({model_run}). At mos_tt:",
        "",
        *list_table(["VDD (V)", "BIAS model (V)", "BIAS extracted (V)", "Difference (mV)",
                     "Supply model (uA)", "Supply extracted (uA)"], typical),
        "",
        "At the VDD of each corner, with the resistance of BIAS from a current of +-1 uA drawn "
        "from it:",
        "",
        *list_table(["Corner", "VDD (V)", "B_LO model (V)", "B_LO extracted (V)", "Difference (mV)",
                     "Supply model (uA)", "Supply extracted (uA)", "Resistance model (ohm)",
                     "Resistance extracted (ohm)"], nominal),
        "",
        "The difference of BIAS, model less extracted, in mV at each corner:",
        "",
        *list_table(["VDD (V)", *corners], spread),
        "",
        f"Over the whole sweep the model's BIAS lies within {worst * 1e3:.2f} mV of the extracted "
        f"BIAS at every corner. With VDD at 0 V the model's BIAS is {typical[0][1]} V and its "
        f"supply current {typical[0][4]} uA, against {typical[0][2]} V and {typical[0][5]} uA on the "
        "extracted replica, so a power-down simulation with the model shows the switches turned "
        "off. The LO common mode that the "
        "testbenches take from BIAS falls to VSS, and the conversion gain at mos_tt falls to "
        f"{power_down[0]:.2f} dB on the model and {power_down[1]:.2f} dB on the extracted mixer "
        "(the row VDD 0 V under Range of validity).",
        "",
        "Against the extracted mixer",
        "---------------------------",
        "",
        f"The model figures come from the mixer's own conversion, twotone and compression "
        f"testbenches with the model in place of the mixer ({model_run}), and are read by the same "
        f"post-processing as signoff's. The extracted figures are those of {extracted_run}. "
        f"``make model-check`` runs the conversion testbench in CI and fails when any corner "
        f"differs by more than {TRACKING_DB:g} dB from the extracted conversion gain of the same "
        f"run. IIP3 and P1dB carry no limit here and are given for reference. IIP3 is read at -30 dBm "
        f"tones, the lower of the twotone testbench's two runs with tones of -30 and -25 dBm "
        f"available power each, and is referred to the RF pin as its row is.",
        "",
        *list_table(["Figure", *corners], compare_rows),
        "",
        f"The model's IIP3 differs from the extracted figure by {min(iip3_gap):+.2f} to "
        f"{max(iip3_gap):+.2f} dB over the corners. A conducting "
        "switch distorts through the cubic term of its current against V_DS, and "
        "mixer/switch_vds.sp measures that term on M1 of the extracted mixer_core at mos_tt. "
        f"The drain-source voltage is swept over +-{VDS_STOP:g} V in {VDS_STEP * 1e3:g} mV steps "
        "with the source at VSS, and a cubic g1 V + g2 V^2 + g3 V^3 is fitted to the current of "
        "the kit's model and to the model's own law at the same gate voltage:",
        "",
        *list_table(["Gate (V)", "g1 kit (mS)", "g1 model (mS)", "g3 / g1 kit (1/V2)",
                     "g3 / g1 model (1/V2)"],
                    [[f"{gate:.3f}", f"{kit[0] * 1e3:.3f}", f"{ours[0] * 1e3:.3f}",
                      f"{kit[2] / kit[0]:.2f}", f"{ours[2] / ours[0]:.2f}"] for gate, kit, ours in third]),
        "",
        f"At the LO peak ({third[-1][0]:.3f} V) the model's g3 / g1 is "
        f"{(third[-1][2][2] / third[-1][2][0]) / (third[-1][1][2] / third[-1][1][0]):.1f} times the "
        "kit's. The law has no term that bends the current at larger V_DS, such as velocity "
        "saturation, so its cubic term is the charge sheet's alone. This is the likely cause of "
        "the lower IIP3, but no run has tested it by adding such a term.",
        "",
        "Range of validity",
        "-----------------",
        "",
        "The switch parameters are measured at 27 C and VDD = 1.08 V, with the gates near B_LO "
        "and the channel within 0.1 V of VSS, and the replica's at 27 C with VDD from 0 to "
        f"{SUPPLY_STOP:g} V. The conversion testbench was also run at mos_tt away from "
        "its own conditions, one setting at a time, on the model and on the extracted netlist of "
        f"the same signoff run ({model_run}):",
        "",
        *list_table(["Setting", "Model (dB)", "Extracted (dB)", "Difference (dB)"],
                    [[label, f"{ours:.2f}", f"{theirs:.2f}", f"{ours - theirs:+.2f}"]
                     for (label, _, _), (ours, theirs) in zip(VALIDITY, away)]),
        "",
        "At a differential LO amplitude of 0.9 V the testbench's tone fit refuses the record of "
        "either netlist (a residual of 2.4 % on the model and 2.3 % extracted, against its limit of 2 %), "
        "because the record holds products that its tone list does not model, so the "
        "comparison stops at 0.8 V. The model follows VDD through its "
        f"replica, and at 0.97 and 1.19 V its gain lies within {max(map(abs, supply_gap)):.2f} dB "
        "of the extracted figure. It ignores temperature, so its gain drifts from the extracted "
        f"figure as the temperature moves, by {hot[0] - hot[1]:+.2f} dB at 85 C. Note also the "
        "following:",
        "",
        "- The fitted conductance is accurate to the error in the table inside the window. "
        "Below it the model follows the subthreshold exponential only roughly, and above it "
        "the series resistance of the wiring (about 9 ohm a switch) is carried by theta alone, "
        "which the fit leaves near zero.",
        "- Every capacitance is linear and taken at the gates at B_LO. The channel charge that "
        "moves with the LO, the nonlinear junctions and the distributed wiring are left out, "
        "so the model is not meant for LO feedthrough, or for frequencies much above the LO.",
        "- The four switches are identical and the model has no mismatch and no noise, so it "
        "gives no IF offset, no LO leakage and no noise figure.",
        "- The replica is fitted at 27 C with nothing drawn from BIAS. The law of its fingers "
        f"holds over the currents of the supply sweep, up to {ceiling * 1e6:.1f} uA at mos_tt, and "
        "is not meant for a load on BIAS that drives them beyond it.",
        "- The channel law has no velocity saturation or drain-induced effects, which is "
        "harmless at the few tens of millivolts across a conducting switch but not beyond.",
        "",
    ]
    return "\n".join(lines)


def third_order(card, run_dir, netlists):
    """Linear and cubic terms of one switch at mos_tt, on the kit's model and on the model's law."""
    law = {name: card[name] for name in ("vth", "beta", "slope", "body", "theta", "temp_volt")}
    rows = []
    for offset in VDS_GATES:
        gate = card["b_lo"] + offset
        v_ds, current = vds_sweep("tt", gate, Path(run_dir) / f"{offset:.3f}", netlists)
        rows.append((gate, cubic(v_ds, current), cubic(v_ds, channel_current(gate, v_ds, 0.0, **law))))
    return rows


def replica_sweeps(netlists, run_dir, conditions, workers, cards=CARDS, osdi=None):
    """The supply sweep of bias_output.sp at each corner, on the model and on the extracted
    mixer_bias."""
    osdi = osdi or OSDI
    if not Path(osdi).is_file():
        raise ModelError(f"{osdi} is missing; run make first, which compiles it with openvaf")

    def both(corner):
        settings = {"vdd": conditions[corner][0]}
        folder = Path(run_dir) / corner
        return {"model": supply_sweep(with_model(BIAS_DECK, corner, cards, settings), folder / "model", osdi),
                "extracted": supply_sweep(with_netlist(BIAS_DECK, corner, netlists, "mixer_bias", settings),
                                          folder / "extracted")}

    return each_corner(both, workers)


def extracted_rows(path):
    return {row: extracted_figures(path, row) for row in ("conversion_gain", "iip3", "p1db")}


def command_page(args):
    conditions = corner_conditions()
    if not FIT.is_file():
        raise ModelError(f"{FIT} is missing; run make model-cards first")
    fit = json.loads(FIT.read_text())
    extracted = extracted_rows(args.values)
    for row, figures in extracted.items():
        if set(figures) != set(spice.CORNERS):
            raise ModelError(f"{args.values} has {row} at {sorted(figures)}, not at every corner")
    figures = {bench: each_corner(lambda corner, bench=bench: run_bench(
        bench, corner, args.runs / "page" / bench / corner, conditions), args.workers)
        for bench in BENCHES}
    netlist = args.values.parent.parent / "netlists" / "mixer.spice"

    def validity(index):
        label, settings, condition = VALIDITY[index]
        where = {"tt": condition} if condition else conditions
        folder = args.runs / "page" / "validity" / str(index)
        return [run_bench("conversion", "tt", folder / "model", where, settings=settings),
                run_bench("conversion", "tt", folder / "extracted", where, netlist=netlist,
                          settings=settings)]

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        away = list(pool.map(validity, range(len(VALIDITY))))
    third = third_order(fit["corners"]["tt"], args.runs / "page" / "vds", netlist.parent)
    replica = replica_sweeps(netlist.parent, args.runs / "page" / "replica", conditions, args.workers)
    model_run = f"``make model-page`` at {revision()}"
    PAGE.write_text(page_text(fit, figures, extracted, model_run, args.extracted_run, away, third,
                              replica, conditions))
    print(f"model: wrote {PAGE.relative_to(ROOT)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mixer.analysis.model")
    commands = parser.add_subparsers(dest="command", required=True)
    cards = commands.add_parser("cards", help="characterise the drawn switch and write the model cards")
    cards.add_argument("--netlists", type=Path, default=EXTRACTED)
    cards.add_argument("--source", help="the run that made the netlists, written into the cards")
    check = commands.add_parser("check", help="compare the model's conversion gain with the extracted one")
    check.add_argument("--values", type=Path, default=VALUES)
    page = commands.add_parser("page", help="write the model's page from the cards and the extracted figures")
    page.add_argument("--values", type=Path, default=VALUES)
    page.add_argument("--extracted-run", required=True,
                      help="the signoff run that wrote the values, as the page names it")
    replica = commands.add_parser("replica", help="write BIAS and the supply current of the extracted "
                                                  "replica at the page's supply voltages, a test reference")
    replica.add_argument("--corner", choices=spice.CORNERS, default="tt")
    replica.add_argument("--netlists", type=Path, default=EXTRACTED)
    replica.add_argument("--source", help="the run that made the netlists, written into the reference")
    replica.add_argument("--out", type=Path, required=True)
    for command in (cards, check, page, replica):
        command.add_argument("--runs", type=Path, default=RUNS)
        command.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        return {"cards": command_cards, "check": command_check, "page": command_page,
                "replica": command_replica}[args.command](args)
    except (ModelError, spice.SpiceError, tones.ToneError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
