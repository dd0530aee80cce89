import json
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench import spice, tones
from bench.pages import revision, table
from mixer.analysis import post

ROOT = spice.ROOT
RUNS = ROOT / "build" / "sizing"
TABLES = ROOT / "doc" / "sizing"
LIMITS = ROOT / "signoff" / "mixer.limits.toml"
BENCHES = ("conversion", "twotone", "compression")
FINGER_UM = 5.0
LENGTH_UM = 0.13
VDD = 1.08
SLOPE_LIMIT = tones.IM3_SLOPE + tones.IM3_SLOPE_TOLERANCE

# wiring of mixer_core at 10 fingers a switch, from its extracted netlist at mos_tt:
# the series resistance of each switch over the schematic's (ron bench) and the pin
# capacitance over the schematic's (pin_caps bench)
WIRING_FINGERS = 10
SWITCH_OHM = 7.7
IF_FF = 71.5
RF_FF = 61.3
LO_FF = 56.4

# lo coupling through mixer_lo_caps: 48 units of 10 um, the array's own capacitance
# to vss and between the gate nets, and an rppd feed from the bias
COUPLING_PF = 7.28
ARRAY_FF = 42.0
BETWEEN_FF = 22.3
FEED_KOHM = 20.0

KNEE_FINGERS = (2, 4, 6, 8, 10, 12, 16, 20, 24, 32)
KNEE_BIAS = (0.44, 0.47, 0.50, 0.53, 0.56, 0.59)
GRID_FINGERS = (4, 6, 8, 10, 12)
GRID_BIAS = tuple(round(0.38 + 0.03 * step, 2) for step in range(9))
FINE_FINGERS = (4, 6)
FINE_BIAS = tuple(round(0.32 + 0.015 * step, 3) for step in range(15))
REPLICA_FINGERS = (1, 2, 3, 4, 5, 6)
REPLICA_UNITS = (8, 12, 16, 20, 24, 32)
COMPRESSION_LEVELS = (-40, -20, -18, -16, -14, -12, -10, -8, -6, -4)

# the design drawn from the study; the replica splits the chosen product of
# fingers and units so that the chain keeps the 16 units it had
CHOSEN = {"fingers": 6, "coupling": "dc", "replica_fingers": 4, "replica_units": 16}

# the im3 slope is kept this far inside its window at every corner, so that the
# extracted bench still reads an iip3
SLOPE_MARGIN = 0.1

# seconds of one core for one run of each kind, measured on the study's own runs
SECONDS = {"conversion": 1.5, "twotone": 9.0, "compression": 13.0, "replica": 0.3}

SWITCHES = (("M1", "IFP", "gp", "RFP"), ("M2", "IFN", "gn", "RFP"),
            ("M4", "IFN", "gp", "RFN"), ("M3", "IFP", "gn", "RFN"))


def model(fingers, b_lo, coupling):
    """The mixer as the sizing sees it: the switch quad at this width with lumped wiring and an ideal gate bias."""
    if fingers < 1 or fingers != int(fingers):
        raise ValueError(f"{fingers} is not a finger count")
    scale = fingers / WIRING_FINGERS
    resistance = SWITCH_OHM / 2 / scale
    width = fingers * FINGER_UM
    lines = [".subckt mixer RFP RFN LOP LON IFP IFN BIAS VDD VSS"]
    for name, drain, gate, source in SWITCHES:
        node = name.lower()
        lines += [f"X{name} {node}d {gate} {node}s VSS sg13_lv_nmos w={width:g}u l={LENGTH_UM}u "
                  f"ng={fingers} m=1",
                  f"r{node}d {drain} {node}d {resistance:.4g}",
                  f"r{node}s {source} {node}s {resistance:.4g}"]
    for net in ("IFP", "IFN"):
        lines.append(f"XMD_{net} {net} VSS {net} VSS sg13_lv_nmos w=20u l={LENGTH_UM}u ng=4 m=1")
    for net, femto in (("IFP", IF_FF), ("IFN", IF_FF), ("RFP", RF_FF), ("RFN", RF_FF),
                       ("gp", LO_FF), ("gn", LO_FF)):
        lines.append(f"cw_{net.lower()} {net} VSS {femto * scale:.4g}f")
    lines.append(f"vbias BIAS VSS {b_lo:.4f}")
    if coupling == "dc":
        lines += ["rlop LOP gp 1m", "rlon LON gn 1m"]
    elif coupling == "ac":
        lines += [f"ccp LOP gp {COUPLING_PF:g}p", f"ccn LON gn {COUPLING_PF:g}p",
                  f"cap gp VSS {ARRAY_FF:g}f", f"can gn VSS {ARRAY_FF:g}f",
                  f"cgg gp gn {BETWEEN_FF:g}f", f"rfp gp BIAS {FEED_KOHM:g}k",
                  f"rfn gn BIAS {FEED_KOHM:g}k"]
    else:
        raise ValueError(f"coupling {coupling!r} is neither dc nor ac")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def deck_text(bench, settings=None, levels=None):
    """A bench deck with .param defaults and the level list replaced."""
    path = ROOT / "mixer" / f"{bench}.sp"
    text = spice.set_params(path.read_text(), settings, path.name)
    if levels is not None:
        listed = " ".join(f"{level:g}" for level in levels)
        text, count = re.subn(r"^(\s*set levels = \().*(\))\s*$", rf"\g<1> {listed} \g<2>", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"{path.name} sets its levels {count} times, not once")
    return text


def compose(bench, corner, dut, settings=None, levels=None):
    text = deck_text(bench, settings, levels)
    title, body = text.split("\n", 1)
    return "\n".join([title, *spice.model_lines(corner), ".temp 27", f".param vdd={VDD}", dut,
                      body])


def point_name(bench, corner, fingers, b_lo, coupling):
    return f"{bench}_{corner}_n{fingers}_b{b_lo * 1000:.0f}_{coupling}"


def run_point(bench, corner, fingers, b_lo, coupling, root=RUNS):
    """Figures of one bench at one point, read from the run folder when it finished before."""
    folder = Path(root) / point_name(bench, corner, fingers, b_lo, coupling)
    done = folder / "figures.json"
    if done.is_file():
        return json.loads(done.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    for record in folder.glob("*.dat"):
        record.unlink()
    levels = COMPRESSION_LEVELS if bench == "compression" else None
    deck = folder / f"{bench}.sp"
    deck.write_text(compose(bench, corner, model(fingers, b_lo, coupling), levels=levels))
    try:
        spice.run(deck, folder, models=True)
        figures = post.BENCHES[bench](folder)
    except (spice.SpiceError, tones.ToneError) as error:
        figures = {"error": str(error).splitlines()[0][:200]}
    done.write_text(json.dumps(figures))

    # the records take about a megabyte a run and the figures are kept
    for record in folder.glob("*.dat"):
        record.unlink()
    return figures


def replica_deck(corner, fingers, units):
    chain = [f"xr{k} n{k} n{k + 1} 0 rppd w=0.5u l=2u m=1 b=0" for k in range(units)]
    return "\n".join(["replica bias at one size", *spice.model_lines(corner), ".temp 27",
                      f"vdd n0 0 {VDD}", *chain,
                      f"xm1 n{units} n{units} 0 0 sg13_lv_nmos w={fingers * FINGER_UM:g}u "
                      f"l={LENGTH_UM}u ng={fingers} m=1",
                      ".control", "op", f"let b_lo = v(n{units})", "print b_lo", ".endc", ".end"])


def replica_point(corner, fingers, units, root=RUNS):
    """B_LO of a diode-connected replica of this many switch fingers under a chain of rppd units."""
    folder = Path(root) / f"replica_{corner}_n{fingers}_u{units}"
    done = folder / "figures.json"
    if done.is_file():
        return json.loads(done.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "replica.sp"
    deck.write_text(replica_deck(corner, fingers, units) + "\n")
    figures = spice.printed(spice.run(deck, folder, models=True), ["b_lo"])
    done.write_text(json.dumps(figures))
    return figures


def plan():
    """Every run of the study: bench points and replica points."""
    points = [("conversion", "ss", fingers, b_lo, "dc") for fingers in KNEE_FINGERS
              for b_lo in KNEE_BIAS]
    points += [(bench, corner, fingers, b_lo, coupling) for bench in BENCHES
               for corner in spice.CORNERS for fingers in GRID_FINGERS for b_lo in GRID_BIAS
               for coupling in ("dc", "ac")]
    points += [(bench, corner, fingers, b_lo, "dc") for bench in BENCHES
               for corner in spice.CORNERS for fingers in FINE_FINGERS for b_lo in FINE_BIAS]
    replicas = [(corner, fingers, units) for corner in spice.CORNERS
                for fingers in REPLICA_FINGERS for units in REPLICA_UNITS]
    return list(dict.fromkeys(points)), replicas


def run_all(workers=None, root=RUNS):
    points, replicas = plan()
    workers = workers or max(1, os.cpu_count() or 1)
    left = [point for point in points
            if not (Path(root) / point_name(*point) / "figures.json").is_file()]
    seconds = sum(SECONDS[point[0]] for point in left) + SECONDS["replica"] * len(replicas)
    print(f"sizing: {len(points) + len(replicas)} runs, {len(left)} of the bench runs still to do, "
          f"about {seconds / workers / 60:.0f} minutes on {workers} cores", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        bench = {point: pool.submit(run_point, *point, root=root) for point in points}
        replica = {point: pool.submit(replica_point, *point, root=root) for point in replicas}
        return ({point: future.result() for point, future in bench.items()},
                {point: future.result()["b_lo"] for point, future in replica.items()})


def limits(path=LIMITS):
    """The binding limits that the sizing holds: gain, iip3 and p1db, each a minimum."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    return {"gain_db": rows["conversion_gain"]["min"], "iip3_dbm": rows["iip3"]["min"],
            "p1db_dbm": rows["p1db"]["min"]}


def interpolate(curve, b_lo):
    """A figure at b_lo, linear between the two swept points around it; nan outside the sweep or
    where either point has no figure."""
    points = sorted(curve.items())
    for (low, below), (high, above) in zip(points, points[1:]):
        if low <= b_lo <= high:
            share = (b_lo - low) / (high - low)
            return below + share * (above - below)
    return math.nan


def curves(results, fingers, coupling):
    """{corner: {figure: {b_lo: value}}} of one width and coupling; nan where a run gave no figure."""
    names = ("gain_db", "gain_emf_db", "iip3_dbm", "im3_slope_lower", "im3_slope_upper",
             "p1db_dbm")
    found = {corner: {name: {} for name in names} for corner in spice.CORNERS}
    for (bench, corner, width, b_lo, kind), figures in results.items():
        if width != fingers or kind != coupling:
            continue
        wanted = {"conversion": ("gain_db", "gain_emf_db"),
                  "twotone": ("iip3_dbm", "im3_slope_lower", "im3_slope_upper"),
                  "compression": ("p1db_dbm",)}[bench]
        for name in wanted:
            found[corner][name][b_lo] = float(figures.get(name, math.nan))
    return found


def margins(curve, bias, bounds):
    """Worst-corner margin of each row and of the IM3 slope at the replica's B_LO of each corner."""
    worst = {name: math.inf for name in (*bounds, "slope")}
    where = {}
    for corner, b_lo in bias.items():
        for name, bound in bounds.items():
            margin = interpolate(curve[corner][name], b_lo) - bound
            if not margin >= worst[name]:
                worst[name] = margin if not math.isnan(margin) else -math.inf
                where[name] = corner
        slope = max(interpolate(curve[corner]["im3_slope_lower"], b_lo),
                    interpolate(curve[corner]["im3_slope_upper"], b_lo))
        margin = SLOPE_LIMIT - slope
        if not margin >= worst["slope"]:
            worst["slope"] = margin if not math.isnan(margin) else -math.inf
            where["slope"] = corner
    return worst, where


def tileable(fingers):
    """The quad's rows AB--CD/DC--BA give each switch one slot a row, and neighbouring slots share
    a diffusion column only when a slot holds an odd number of fingers."""
    return fingers % 4 == 2


def choose(candidates):
    """The tileable candidate with the largest least row margin, among those whose IM3 slope stays
    SLOPE_MARGIN inside its window; a tie goes to the larger slope margin."""
    valid = [candidate for candidate in candidates if candidate["slope"] >= SLOPE_MARGIN
             and tileable(candidate["fingers"])
             and all(math.isfinite(candidate[name]) for name in ("gain_db", "iip3_dbm", "p1db_dbm"))]
    if not valid:
        raise ValueError("no tileable candidate holds every row with its IM3 slope inside the margin")
    return max(valid, key=lambda candidate: (min(candidate["gain_db"], candidate["iip3_dbm"],
                                                 candidate["p1db_dbm"]), candidate["slope"]))


def number(value, digits=2):
    return "--" if not math.isfinite(value) else f"{value:.{digits}f}"


def report(results, replicas, folder=TABLES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stamp = (f".. generated by ``make sizing`` (mixer/sizing/study.py) at {revision()}; "
             f"do not edit\n\n")
    bounds = limits()

    # knee at mos_ss
    rows = []
    for fingers in KNEE_FINGERS:
        row = [f"{fingers * FINGER_UM:g}"]
        for b_lo in KNEE_BIAS:
            figures = results[("conversion", "ss", fingers, b_lo, "dc")]
            row.append(f"{number(figures.get('gain_emf_db', math.nan))} "
                       f"({number(figures.get('gain_db', math.nan))})")
        rows.append(row)
    (folder / "knee.rst").write_text(stamp + table(
        ["W (um)", *[f"B_LO {b_lo:.2f} V" for b_lo in KNEE_BIAS]], rows))

    # every corner against B_LO at the chosen width, both couplings
    text = stamp
    for coupling in ("dc", "ac"):
        curve = curves(results, CHOSEN["fingers"], coupling)
        for corner in spice.CORNERS:
            rows = []
            for b_lo in sorted(curve[corner]["gain_db"]):
                slope = max(curve[corner]["im3_slope_lower"].get(b_lo, math.nan),
                            curve[corner]["im3_slope_upper"].get(b_lo, math.nan))
                rows.append([f"{b_lo:.3f}", number(curve[corner]["gain_db"][b_lo]),
                             number(curve[corner]["gain_emf_db"][b_lo]),
                             number(curve[corner]["iip3_dbm"].get(b_lo, math.nan)),
                             number(slope), number(curve[corner]["p1db_dbm"].get(b_lo, math.nan))])
            text += (f"mos_{corner}, {coupling.upper()}-coupled LO\n\n" + table(
                ["B_LO (V)", "gain (dB)", "gain from EMF (dB)", "IIP3 (dBm)", "IM3 slope",
                 "P1dB (dBm)"], rows) + "\n")
    (folder / "bias.rst").write_text(text)

    # replica
    rows = [[f"{fingers}", f"{units}", f"{fingers * units}",
             *[f"{replicas[(corner, fingers, units)]:.4f}" for corner in spice.CORNERS]]
            for fingers in REPLICA_FINGERS for units in REPLICA_UNITS]
    (folder / "replica.rst").write_text(stamp + table(
        ["fingers", "rppd units", "product", *[f"mos_{corner} (V)" for corner in spice.CORNERS]],
        rows))

    # candidates
    candidates = []
    for fingers in GRID_FINGERS:
        for coupling in ("dc", "ac"):
            curve = curves(results, fingers, coupling)
            for replica_fingers in REPLICA_FINGERS:
                for units in REPLICA_UNITS:
                    bias = {corner: replicas[(corner, replica_fingers, units)]
                            for corner in spice.CORNERS}
                    worst, where = margins(curve, bias, bounds)
                    candidates.append({"fingers": fingers, "coupling": coupling,
                                       "replica_fingers": replica_fingers,
                                       "replica_units": units, **worst, "where": where})
    best = choose(candidates)
    products = {}
    for candidate in candidates:
        key = (candidate["fingers"], candidate["coupling"],
               candidate["replica_fingers"] * candidate["replica_units"])
        products.setdefault(key, candidate)
    rows = []
    for (fingers, coupling, product), candidate in sorted(products.items()):
        if not all(math.isfinite(candidate[name]) for name in ("gain_db", "iip3_dbm", "p1db_dbm")):
            continue
        rows.append([f"{fingers * FINGER_UM:g}", coupling.upper(), f"{product}",
                     *[f"{number(candidate[name])} ({candidate['where'][name]})"
                       for name in ("gain_db", "iip3_dbm", "p1db_dbm")],
                     number(candidate["slope"], 3)])
    chosen = next(candidate for candidate in candidates
                  if all(candidate[key] == value for key, value in CHOSEN.items()))
    summary = (f"Largest least margin of a tileable width with the IM3 slope at least "
               f"{SLOPE_MARGIN} inside its window: W = {best['fingers'] * FINGER_UM:g} um, "
               f"{best['coupling'].upper()}-coupled, replica product "
               f"{best['replica_fingers'] * best['replica_units']}. Drawn: W = "
               f"{CHOSEN['fingers'] * FINGER_UM:g} um, {CHOSEN['coupling'].upper()}-coupled, "
               f"replica of {CHOSEN['replica_fingers']} fingers under "
               f"{CHOSEN['replica_units']} rppd units, with margins of "
               f"{number(chosen['gain_db'])} dB (gain), {number(chosen['iip3_dbm'])} dB (IIP3), "
               f"{number(chosen['p1db_dbm'])} dB (P1dB) and {number(chosen['slope'], 3)} "
               f"(IM3 slope).\n\n")
    (folder / "choice.rst").write_text(stamp + summary + table(
        ["W (um)", "LO", "replica product", "gain margin (dB)", "IIP3 margin (dB)",
         "P1dB margin (dB)", "slope margin"], rows))
    return best, chosen


def main(argv):
    if len(argv) != 2 or argv[1] not in ("run", "report"):
        print("usage: python -m mixer.sizing.study run|report", file=sys.stderr)
        return 2
    start = time.monotonic()
    results, replicas = run_all()
    if argv[1] == "run":
        failed = sum("error" in figures for figures in results.values())
        print(f"sizing: {len(results)} bench points, {failed} without a figure, "
              f"{time.monotonic() - start:.0f} s")
        return 0
    best, chosen = report(results, replicas)
    print(f"sizing: tables in {TABLES.relative_to(ROOT)}; chosen margins "
          f"{ {name: round(chosen[name], 2) for name in ('gain_db', 'iip3_dbm', 'p1db_dbm', 'slope')} }")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
