import math
import re

import numpy as np
import pytest

from bench import spice, tones
from mixer.analysis import square_law

GRID = np.linspace(0.0, 1.08, 1081)


def square(v, k, v_th):
    return k / 2 * np.clip(v - v_th, 0.0, None) ** 2


# ngspice run of the replica finger

@pytest.fixture(scope="module")
def replica(tmp_path_factory):
    return square_law.check(tmp_path_factory.mktemp("square_law"))


def test_fit_of_the_finger_lies_in_moderate_inversion(replica):
    assert 0.30 < replica.fit.v_th < 0.36
    assert 1.8e-3 < replica.fit.k < 2.7e-3
    assert replica.fit.worst < square_law.WORST_ERROR


def test_hand_b_lo_meets_the_schematic(replica):
    assert replica.sweep.b_lo == pytest.approx(0.4219, abs=0.002)
    assert replica.b_lo == pytest.approx(replica.sweep.b_lo, abs=0.003)
    assert replica.current == pytest.approx(replica.sweep.current, rel=0.01)


def test_chain_unit_matches_the_bias_page(replica):
    assert replica.r_unit == pytest.approx(1155, rel=0.005)


def test_four_single_fingers_carry_the_replica_current(replica):
    sweep = replica.sweep
    finger = np.interp(sweep.b_lo, sweep.gate_voltage, sweep.drain_current)
    assert square_law.FINGERS * finger == pytest.approx(sweep.current, rel=0.005)


def test_every_range_of_the_table_fits(replica):
    rows = square_law.rows(replica.sweep)
    assert len(rows) == len(square_law.RANGES) + 1
    # the tool notes' figures put B_LO more than 25 mV high
    assert float(rows[-1][7]) > 25


# fit

@pytest.mark.parametrize("k, v_th", [(2.2e-3, 0.33), (7.5e-3, 0.42)])
def test_fit_recovers_a_square_law(k, v_th):
    law = square_law.fit(GRID, square(GRID, k, v_th))
    assert law.k == pytest.approx(k, rel=1e-9)
    assert law.v_th == pytest.approx(v_th, abs=1e-9)
    assert law.worst < 1e-9


def spiked(index, worst):
    """A square law whose sqrt(I_D) carries a spike at one point, made orthogonal to a line.

    The fit then returns the square law unchanged, so the worst error is known exactly.
    """
    k, v_th = 2e-3, 0.33

    # 6.4 to 14.4 uA inside the fit range, and two points either side of it
    inside = np.round(np.arange(0.41, 0.4505, 0.001), 6)
    v = np.concatenate([[0.38, 0.39], inside, [0.47, 0.48]])
    line = math.sqrt(k / 2) * (inside - v_th)
    basis = np.stack([np.ones(inside.size), inside], axis=1)
    spike = np.zeros(inside.size)
    spike[index] = 1.0
    shape = spike - basis @ np.linalg.lstsq(basis, spike, rcond=None)[0]

    # scale the spike so that the law misses the worst point by exactly `worst` of its current
    ratio = shape / line
    scale = np.where(ratio > 0, (1 / math.sqrt(1 - worst) - 1) / ratio,
                     (1 - 1 / math.sqrt(1 + worst)) / -ratio)
    i = square(v, k, v_th)
    i[2:-2] = (line + np.min(scale) * shape) ** 2
    return v, i, k, v_th, i[2:-2][index]


# the error prints to 0.1 %, so these cases stand one printed step either side of the limit.
# at 1.005 times the limit it read 10.0 or 10.1 %, depending on the BLAS kernel

@pytest.mark.parametrize("index", [0, -1])
def test_worst_error_inside_the_limit(index):
    v, i, k, v_th, spike = spiked(index, square_law.WORST_ERROR * 0.99)
    law = square_law.fit(v, i)
    assert law.k == pytest.approx(k, rel=1e-9)
    assert law.v_th == pytest.approx(v_th, abs=1e-9)
    assert law.worst == pytest.approx(square_law.WORST_ERROR * 0.99, rel=1e-6)
    assert law.worst_current == pytest.approx(spike, rel=1e-12)
    assert law.points == 41


@pytest.mark.parametrize("index", [0, -1])
def test_worst_error_just_past_the_limit(index):
    v, i, _, _, _ = spiked(index, square_law.WORST_ERROR * 1.01)
    with pytest.raises(square_law.FitError, match=r"misses I_D by \d+\.\d % at") as refusal:
        square_law.fit(v, i)
    printed = float(re.search(r"by (\S+) %", str(refusal.value)).group(1))
    assert printed > 100 * square_law.WORST_ERROR


def test_sweep_reaching_the_top_of_the_range():
    # the sweep tops out at 562.5 uA, which prints as 562 or 563, so the case asks for 1 % more
    i = square(GRID, 2e-3, 0.33)
    square_law.fit(GRID, i, high=i.max())
    with pytest.raises(square_law.FitError, match="short of the fit range") as refusal:
        square_law.fit(GRID, i, high=i.max() * 1.01)
    reached, asked = re.search(r"reaches (\S+) uA, short of the fit range's (\S+) uA",
                               str(refusal.value)).groups()
    assert float(reached) < float(asked)


def test_fewest_points():
    k, v_th = 2e-3, 0.33
    v = 0.33 + np.sqrt(2 * np.linspace(5e-6, 17e-6, square_law.MINIMUM_POINTS) / k)
    v = np.append(v, 0.5)
    square_law.fit(v, square(v, k, v_th))
    with pytest.raises(square_law.FitError, match="fewer than"):
        square_law.fit(v[1:], square(v[1:], k, v_th))


@pytest.mark.parametrize("low, high", [(18e-6, 4.5e-6), (5e-6, 5e-6), (0.0, 18e-6)])
def test_fit_refuses_a_bad_range(low, high):
    with pytest.raises(square_law.FitError, match="not a positive interval"):
        square_law.fit(GRID, square(GRID, 2e-3, 0.33), low, high)


def test_fit_refuses_a_threshold_inside_the_range():
    # two tight clusters set a steep line that a lone point at 0.3 V falls below
    v = np.concatenate([[0.30], 0.40 + np.arange(100) * 1e-6, 0.41 + np.arange(100) * 1e-6, [0.5]])
    i = np.concatenate([[4.5e-6], np.full(100, 4.6e-6), np.full(100, 17.9e-6), [20e-6]])
    with pytest.raises(square_law.FitError, match="threshold 0.36.. V lies inside"):
        square_law.fit(v, i)


@pytest.mark.parametrize("v, i", [
    (GRID[:-1], square(GRID, 2e-3, 0.33)),
    (GRID[::-1], square(GRID, 2e-3, 0.33)),
    (GRID, np.where(GRID == GRID[600], math.nan, square(GRID, 2e-3, 0.33))),
    (np.array([]), np.array([])),
])
def test_fit_refuses_bad_curves(v, i):
    with pytest.raises(square_law.FitError):
        square_law.fit(v, i)


def test_fit_refuses_a_falling_current():
    with pytest.raises(square_law.FitError, match="does not rise"):
        square_law.fit(GRID, square(GRID, 2e-3, 0.33)[::-1])


# largest local k

@pytest.mark.parametrize("first, second", [(1.0e-3, 2.0e-3), (2.0e-3, 1.0e-3)])
def test_steepest_of_two_square_laws(first, second):
    # sqrt(I_D) rises with slope sqrt(first / 2) up to 0.6 V and sqrt(second / 2) above it
    root = np.where(GRID < 0.6, math.sqrt(first / 2) * np.clip(GRID - 0.3, 0.0, None),
                    math.sqrt(first / 2) * 0.3 + math.sqrt(second / 2) * (GRID - 0.6))
    k, at = square_law.steepest(GRID, root ** 2)
    assert k == pytest.approx(max(first, second), rel=1e-6)
    assert (at > 0.6) == (second > first)


def test_steepest_refuses_a_single_point():
    with pytest.raises(square_law.FitError):
        square_law.steepest([0.5], [1e-5])


def test_largest_local_k_of_the_finger_lies_above_the_operating_point(replica):
    k, at = square_law.steepest(replica.sweep.gate_voltage, replica.sweep.drain_current)
    assert 6e-3 < k < 11e-3
    assert at > 0.6


# hand solution

def test_hand_solution_at_one_point():
    # 80 x^2 + x = 0.9 has x = 0.1: 4 (1 mA/V2)(0.1 V)^2 = 40 uA = (1.08 - 0.28) V / 20 kohm
    b_lo, current = square_law.hand(2e-3, 0.18, 20e3)
    assert b_lo == pytest.approx(0.28, abs=1e-12)
    assert current == pytest.approx(40e-6, rel=1e-12)


def test_hand_solution_with_the_threshold_at_the_supply():
    b_lo, current = square_law.hand(2e-3, 1.079, 20e3)
    assert 1.079 < b_lo < 1.08 and current > 0
    with pytest.raises(ValueError, match="not below the supply"):
        square_law.hand(2e-3, 1.08, 20e3)


@pytest.mark.parametrize("k, r_chain", [(0.0, 20e3), (2e-3, 0.0), (-2e-3, 20e3)])
def test_hand_solution_refuses_non_positive_values(k, r_chain):
    with pytest.raises(ValueError, match="positive"):
        square_law.hand(k, 0.3, r_chain)


# parsing and failures

OUTPUT = "b_lo = 4.218930e-01\ni_bias = 3.559251e-05\n"


def write_waveform(path, i_d=None, rows=None):
    current = square(GRID, 2.2e-3, 0.33) if i_d is None else i_d
    lines = [" v-sweep v_gs i_d"]
    lines += [f" {x:.8e} {x:.8e} {i:.8e}" for x, i in zip(GRID, current)]
    if rows is not None:
        lines = lines[:rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_parse_reads_a_good_record(tmp_path):
    result = square_law.parse(OUTPUT, write_waveform(tmp_path / "replica_iv.dat"))
    assert result.b_lo == pytest.approx(0.421893)
    assert result.current == pytest.approx(35.59251e-6)
    assert square_law.chain_resistance(result) == pytest.approx(18490.04, rel=1e-6)
    law = square_law.fit(result.gate_voltage, result.drain_current)
    assert law.k == pytest.approx(2.2e-3, rel=1e-6)


def test_missing_record(tmp_path):
    with pytest.raises(tones.ToneError, match="cannot read"):
        square_law.parse(OUTPUT, tmp_path / "replica_iv.dat")


def test_garbled_record(tmp_path):
    path = write_waveform(tmp_path / "replica_iv.dat")
    lines = path.read_text().splitlines()
    lines[450] = lines[450][:-3] + "e-0x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tones.ToneError, match="is not a number"):
        square_law.parse(OUTPUT, path)


def test_short_record(tmp_path):
    path = write_waveform(tmp_path / "replica_iv.dat", rows=1000)
    with pytest.raises(spice.SpiceError, match="does not sweep"):
        square_law.parse(OUTPUT, path)


def test_record_without_the_current(tmp_path):
    path = write_waveform(tmp_path / "replica_iv.dat")
    path.write_text(path.read_text().replace("i_d", "i_s", 1))
    with pytest.raises(spice.SpiceError, match="no column i_d"):
        square_law.parse(OUTPUT, path)


@pytest.mark.parametrize("index", [10, 1000])
def test_current_of_the_wrong_sign(tmp_path, index):
    current = square(GRID, 2.2e-3, 0.33)
    current[index] = -1.1e-9
    path = write_waveform(tmp_path / "replica_iv.dat", i_d=current)
    with pytest.raises(spice.SpiceError, match=f"at {GRID[index]:.3f} V"):
        square_law.parse(OUTPUT, path)


def test_leakage_below_zero_passes(tmp_path):
    current = square(GRID, 2.2e-3, 0.33)
    current[5] = -0.9e-9
    result = square_law.parse(OUTPUT, write_waveform(tmp_path / "replica_iv.dat", i_d=current))
    assert result.drain_current[5] == pytest.approx(-0.9e-9)


@pytest.mark.parametrize("output, message", [
    ("b_lo = 4.218930e-01\n", "i_bias"),
    ("i_bias = 3.559251e-05\n", "b_lo"),
    ("b_lo = 1.08\ni_bias = 3.559251e-05\n", "outside the supply"),
    ("b_lo = 4.218930e-01\ni_bias = -3.559251e-05\n", "does not flow"),
])
def test_bad_printed_values(tmp_path, output, message):
    path = write_waveform(tmp_path / "replica_iv.dat")
    with pytest.raises(spice.SpiceError, match=message):
        square_law.parse(output, path)


def test_missing_netlist(tmp_path):
    with pytest.raises(spice.SpiceError, match="make netlists"):
        square_law.sweep(tmp_path / "run", netlists=tmp_path / "nowhere")


def test_unknown_corner(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        square_law.sweep(tmp_path, corner="nokit")
