import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bench import spice  # noqa: E402
from bench.pages import revision, table  # noqa: E402
from mixer.analysis import conductance, ideal, square_law, switching  # noqa: E402

RUNS = spice.ROOT / "build" / "analysis"
R_FINE = np.linspace(0, 0.99, 100)
LOWEST = 1e-4
HIGHEST = 1e4


def db(value):
    return 20 * math.log10(value)


def table1_rows():
    rows = []
    for drive, r in ideal.cases():
        closed = switching.table1_closed(drive, r)
        numeric = switching.table1_numeric(drive, r)
        rows.append([switching.DRIVE_NAMES[drive], f"{r:.1f}", f"{closed:.5f}", f"{numeric:.5f}",
                     f"{numeric - closed:+.1e}"])
    return rows


def eq17_rows():
    rows = []
    for r in ideal.R_VALUES:
        exact = switching.eq17_exact(r)
        linear = switching.eq17_linear(r)
        numeric = switching.gain_factor_numeric("bbm", r)
        rows.append([f"{r:.1f}", f"{exact:.5f}", f"{linear:.5f}", f"{numeric:.5f}",
                     f"{db(linear / exact):+.3f}"])
    return rows


def regime_rows():
    rows = []
    for drive, r in ideal.cases():
        if drive == "square":
            continue
        below, above = switching.regime_bounds(*switching.linear_switch(drive, r, 1 << 14),
                                               low=LOWEST, high=HIGHEST)
        rows.append([switching.DRIVE_NAMES[drive], f"{r:.1f}", bound(below), bound(above)])
    return rows


def bound(value):
    if value is None:
        return "never"
    if value in (LOWEST, HIGHEST):
        return f"every ratio from {LOWEST:g} to {HIGHEST:g}"
    return f"{value:.3g}"


def eq25_rows(sweeps):
    rows = []
    for corner, sweep in sweeps.items():
        g, g_inverse = conductance.switch_waveforms(sweep)
        v_th, _ = conductance.threshold(sweep.gate_voltage, sweep.conductance)
        rho = switching.ratio(g, g_inverse, switching.C_PIN)
        below, above = switching.regime_bounds(g, g_inverse, low=LOWEST, high=HIGHEST)
        if below is not None and rho <= below:
            regime = "far below one"
        elif above is not None and rho >= above:
            regime = "far above one"
        else:
            regime = "between the limits"
        mean = np.mean(switching.thevenin_conductance(g, g_inverse))
        rows.append([f"mos_{corner}", f"{sweep.b_lo:.4f}", f"{v_th:.4f}",
                     f"{(sweep.b_lo - v_th) / switching.A_LO:+.2f}",
                     f"{g.min() * 1e3:.2f} to {g.max() * 1e3:.2f}", f"{mean * 1e3:.2f}",
                     f"{rho:.2f}", f"{rho / 2:.2f}", f"{bound(below)} and {bound(above)}", regime])
    return rows


def drawn_rows(sweeps, drawn):
    rows = []
    for corner, sweep in sweeps.items():
        g, g_inverse = conductance.switch_waveforms(sweep)
        stiff = switching.core_gain(g, g_inverse, switching.C_PIN, r_source=0.0)
        point = drawn[corner]
        rows.append([f"mos_{corner}", f"{db(stiff):.2f}", f"{db(point.exact):.2f}",
                     f"{db(point.bench):.2f}", f"{ideal.difference_db(point.bench, point.exact):+.4f}"])
    return rows


def ideal_rows(points):
    by_name = {point.name: point for point in points}
    rows = []
    for drive, r in ideal.cases():
        small, middle, large = (by_name[f"{drive}_r{r:.1f}_{regime}"] for regime in ideal.REGIMES)
        worst = max(abs(ideal.difference_db(point.bench, point.exact))
                    for point in (small, middle, large))
        rows.append([switching.DRIVE_NAMES[drive], f"{r:.1f}",
                     f"{small.bench:.4f}", f"{small.limit:.4f}",
                     f"{ideal.difference_db(small.bench, small.limit):+.3f}",
                     f"{middle.bench:.4f}", f"{middle.exact:.4f}",
                     f"{large.bench:.4f}", f"{large.limit:.4f}",
                     f"{ideal.difference_db(large.bench, large.limit):+.3f}", f"{worst:.3f}"])
    return rows


def loads_rows(points, resistive):
    by_name = {point.name: point for point in points}
    rows = []
    for point in resistive:
        held = by_name[f"{point.drive}_r{point.r:.1f}_small"]
        divider = switching.divider_loss_db(point.drive, point.r, ideal.ON_RATIO)
        rows.append([switching.DRIVE_NAMES[point.drive], f"{point.r:.1f}", f"{point.limit:.4f}",
                     f"{held.bench:.4f}", f"{ideal.difference_db(held.bench, held.limit):+.3f}",
                     f"{point.bench:.4f}", f"{ideal.difference_db(point.bench, point.limit):+.3f}",
                     f"{-divider:+.3f}", f"{ideal.difference_db(point.bench, point.exact):+.4f}"])
    return rows


def plot_table1(points, resistive, path, stamp):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    bbm = [switching.table1_closed("bbm", r) for r in R_FINE]
    mbb = [switching.table1_closed("mbb", r) for r in R_FINE]
    axes.plot(R_FINE, bbm, color="tab:blue", label="break-before-make, Table I")
    axes.plot(R_FINE, mbb, color="tab:orange", label="make-before-break, Table I")
    axes.axhline(2 / math.pi, color="grey", linestyle=":", label="square and sine, 2/pi")
    for drive, color in (("bbm", "tab:blue"), ("mbb", "tab:orange")):
        axes.plot(ideal.R_VALUES, [switching.table1_numeric(drive, r) for r in ideal.R_VALUES],
                  "x", color=color, label=f"{drive}, transform of m(t)")
        bench = [point.bench for point in points
                 if point.drive == drive and point.regime == "small"]
        axes.plot(ideal.R_VALUES, bench, "o", mfc="none", color=color,
                  label=f"{drive}, ideal bench, ratio 1000" + (", IF held" if drive == "bbm" else ""))
        loaded = [point for point in resistive if point.drive == drive]
        axes.plot([point.r for point in loaded], [point.bench for point in loaded], "s", ms=9,
                  mfc="none", color=color, label=f"{drive}, ideal bench, resistive load")
    axes.set_xlabel("r = |V_th - B_LO| / A_LO")
    axes.set_ylabel("|M(f_LO)|, core gain for C_L -> 0")
    axes.set_ylim(0, 1.05)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Software": stamp})
    plt.close(figure)


def plot_eq17(points, path, stamp):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.plot(R_FINE, [switching.eq17_exact(r) for r in R_FINE], label="eq. (17)")
    axes.plot(R_FINE, [switching.eq17_linear(r) for r in R_FINE], "--",
              label="eq. (17), linearised")
    axes.plot(ideal.R_VALUES, [switching.gain_factor_numeric("bbm", r) for r in ideal.R_VALUES],
              "x", label="eqs. (12) to (14), numerical")
    bench = []
    for point in points:
        if point.drive == "bbm" and point.regime == "large":
            g, g_inverse = ideal.switch_waveforms(point.drive, point.r)
            bench.append(point.bench / switching.lowpass(g, g_inverse, point.c_pin))
    axes.plot(ideal.R_VALUES, bench, "o", mfc="none",
              label="ideal bench, ratio 0.005, over |H_lpf(f_IF)|")
    axes.set_xlabel("r = (V_th - B_LO) / A_LO, break-before-make")
    axes.set_ylabel("A |M'(f_LO)|")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Software": stamp})
    plt.close(figure)


def write(folder, name, stamp, text):
    (folder / name).write_text(f".. generated by `make analysis` (mixer/analysis/report.py) at "
                               f"{stamp}; do not edit\n\n" + text)


def write_square_law(folder, stamp):
    result = square_law.sweep(RUNS / "square_law")
    fits = table(["I_D a finger (uA)", "points", "k a finger (mA/V2)", "k per um (uA/V2)",
                  "V_th (V)", "worst error (%)", "hand B_LO (V)", "against simulation (mV)",
                  "hand current (uA)"], square_law.rows(result))
    replica = table(["replica, schematic", "value"], square_law.replica_rows(result))
    write(folder, "square_law.rst", stamp, fits + "\n" + replica)


def analyse(folder, stamp):
    points = ideal.run_all(RUNS / "ideal")
    resistive = ideal.run_resistive_all(RUNS / "resistive")
    sweeps = conductance.sweep_corners(RUNS / "conductance")
    drawn = {corner: ideal.run_drawn(corner, sweep, RUNS / "drawn")
             for corner, sweep in sweeps.items()}

    write(folder, "table1.rst", stamp, table(
        ["drive", "r", "Table I", "transform of m(t)", "difference"], table1_rows()))
    write(folder, "eq17.rst", stamp, table(
        ["r", "eq. (17)", "linearised", "eqs. (12) to (14)", "linearised error (dB)"],
        eq17_rows()))
    write(folder, "regimes.rst", stamp, table(
        ["drive", "r", "low-pass result within 0.1 dB below", "Table I within 0.1 dB above"],
        regime_rows()))
    write(folder, "eq25.rst", stamp, table(
        ["corner", "B_LO (V)", "V_th (V)", "(B_LO - V_th) / A_LO", "g over a period (mS)",
         "mean g_T (mS)", "ratio, 300 fF a pin", "ratio, 300 fF across", "limits at",
         "regime"], eq25_rows(sweeps)))
    write(folder, "drawn.rst", stamp, table(
        ["corner", "eq. (21), stiff source (dB)", "eq. (21), 50 ohm halves (dB)",
         "ideal bench (dB)", "bench against eq. (21) (dB)"], drawn_rows(sweeps, drawn)))
    write(folder, "ideal.rst", stamp, table(
        ["drive", "r", "bench, ratio 1000", "Table I", "difference (dB)", "bench, ratio 1",
         "eq. (21)", "bench, ratio 0.005", "low-pass result", "difference (dB)",
         "worst against eq. (21) (dB)"], ideal_rows(points)))
    write(folder, "loads.rst", stamp, table(
        ["drive", "r", "Table I", "capacitive load, ratio 1000", "difference (dB)",
         "resistive load", "difference (dB)", "divider alone (dB)",
         "resistive load against eq. (21) (dB)"], loads_rows(points, resistive)))
    write_square_law(folder, stamp)
    plot_table1(points, resistive, folder / "table1.png", stamp)
    plot_eq17(points, folder / "eq17.png", stamp)

    checked = points + resistive + list(drawn.values())
    worst = max(abs(ideal.difference_db(point.bench, point.exact)) for point in checked)
    print(f"analysis: tables and plots in {folder}; the ideal bench agrees with eq. (21) within "
          f"{worst:.4f} dB at {len(checked)} points")


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m mixer.analysis.report")
    parser.add_argument("folder")
    parser.add_argument("--square-law", action="store_true",
                        help="write the square-law table alone")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)

    # the square-law table alone carries the same writer and stamp as the whole run
    stamp = f"revision {revision()}"
    if arguments.square_law:
        write_square_law(folder, stamp)
    else:
        analyse(folder, stamp)


if __name__ == "__main__":
    main(sys.argv[1:])
