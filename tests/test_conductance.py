import math

import numpy as np
import pytest

from bench import spice, tones
from mixer.analysis import conductance

WIDTH = 30e-6

# schematic on-resistance of the ron bench, gate at 1.08 V (doc/mixer_core.rst)
RON = {"tt": 24.245, "ss": 25.837, "ff": 23.507, "sf": 24.997, "fs": 23.815}

ORDER = ("ss", "sf", "tt", "fs", "ff")


def at(result, v):
    return float(np.interp(v, result.gate_voltage, result.conductance))


def per_um(siemens_per_um):
    return siemens_per_um * WIDTH * 1e6


# ngspice sweeps

@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "at vds near 0 the 30 um switch reads 5.88 mS at 0.569 V and 15.6 mS at 0.719 V "
    "(-50 % and -32 %): the earlier figures of the tool notes were about twice the "
    "channel conductance there, and the notes have since withdrawn them"))
def test_hand_check_at_tt(corners):
    tt = corners["tt"]
    assert at(tt, 0.569) == pytest.approx(per_um(0.39e-3), rel=0.2)
    assert at(tt, 0.719) == pytest.approx(per_um(0.77e-3), rel=0.2)


@pytest.mark.parametrize("v_gate, siemens_per_um", [(0.569, 0.196e-3), (0.719, 0.52e-3),
                                                     (1.08, 1.38e-3)])
def test_corrected_figures_of_the_tool_notes(corners, v_gate, siemens_per_um):
    # 5 um fingers at 1 mV, mos_tt, source and bulk at 0
    assert at(corners["tt"], v_gate) == pytest.approx(per_um(siemens_per_um), rel=0.02)


def test_steepest_slope_matches_the_hand_figures(corners):
    # the tool notes rise by 0.38 mS/um over 150 mV, whatever threshold they start from
    _, slope = conductance.threshold(corners["tt"].gate_voltage, corners["tt"].conductance)
    assert slope == pytest.approx(per_um(0.38e-3 / 0.15), rel=0.1)


@pytest.mark.parametrize("corner", spice.CORNERS)
def test_full_gate_agrees_with_the_ron_bench(corners, corner):
    assert 1 / corners[corner].conductance[-1] == pytest.approx(RON[corner], rel=0.01)


def test_b_lo_at_tt(corners):
    assert corners["tt"].b_lo == pytest.approx(0.422, abs=0.010)


def test_corner_order_of_b_lo(corners):
    b_lo = [corners[corner].b_lo for corner in ORDER]
    assert b_lo == sorted(b_lo, reverse=True)
    assert len(set(b_lo)) == len(b_lo)


def test_corner_order_of_threshold(corners):
    v_th = [conductance.threshold(corners[corner].gate_voltage, corners[corner].conductance)[0]
            for corner in ORDER]
    assert v_th == sorted(v_th, reverse=True)
    assert len(set(v_th)) == len(v_th)


@pytest.mark.parametrize("corner", spice.CORNERS)
def test_sweep_is_whole_and_off_at_zero(corners, corner):
    result = corners[corner]
    assert result.gate_voltage.size == 217
    assert result.gate_voltage[-1] == pytest.approx(1.08)
    assert 0 <= result.conductance[0] < 1e-6
    assert np.all(np.diff(result.conductance) > 0)


# threshold extraction

GRID = np.linspace(0.0, 1.08, 217)


def test_threshold_of_softplus():
    v0, width, k = 0.45, 0.03, 0.12
    g = k * width * np.logaddexp(0.0, (GRID - v0) / width)
    v_th, slope = conductance.threshold(GRID, g)
    assert v_th == pytest.approx(v0, abs=1e-6)
    assert slope == pytest.approx(k, rel=1e-6)


def test_threshold_of_a_cubic_with_a_steepest_point_inside():
    # g = a u^2 - b u^3 is steepest at u = a / 3b, and its tangent there meets zero at u = a / 9b
    v0, a, b = 0.4, 0.5, 0.4
    u = np.clip(GRID - v0, 0.0, None)
    g = a * u ** 2 - b * u ** 3
    v_th, slope = conductance.threshold(GRID, g)
    assert v_th == pytest.approx(v0 + a / (9 * b), abs=1e-4)
    assert slope == pytest.approx(a ** 2 / (3 * b), rel=1e-3)


@pytest.mark.parametrize("first, second, expected", [
    (0.02, 0.05, 0.42),
    (0.05, 0.02, 0.30),
])
def test_threshold_of_piecewise_lines(first, second, expected):
    g = np.where(GRID < 0.3, 0.0, first * (GRID - 0.3))
    g = np.where(GRID < 0.5, g, first * 0.2 + second * (GRID - 0.5))
    v_th, slope = conductance.threshold(GRID, g)
    assert v_th == pytest.approx(expected, abs=1e-12)
    assert slope == pytest.approx(max(first, second), rel=1e-12)


@pytest.mark.parametrize("v, g", [
    ([0.0, 0.1, 0.1], [0.0, 1.0, 2.0]),
    ([0.0, 0.1, 0.2], [1.0, 1.0, 1.0]),
    ([0.0, 0.1, 0.2], [0.0, math.nan, 2.0]),
    ([0.0, 0.1], [0.0, 1.0, 2.0]),
    ([0.0], [0.0]),
])
def test_threshold_refuses_bad_curves(v, g):
    with pytest.raises(ValueError):
        conductance.threshold(v, g)


# failures

OUTPUT = "b_lo = 4.898895e-01\n"


def write_waveform(path, i_ifp=None, rows=None):
    v = np.linspace(0.0, 1.08, 217)
    current = 1e-3 * 0.1 * np.clip(v - 0.5, 0.0, None) if i_ifp is None else i_ifp
    lines = [" v-sweep v_gate v_ds i_ifp"]
    lines += [f" {x:.8e} {x:.8e} 1.00000000e-03 {i:.8e}" for x, i in zip(v, current)]
    if rows is not None:
        lines = lines[:rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_parse_reads_a_good_waveform(tmp_path):
    result = conductance.parse(OUTPUT, write_waveform(tmp_path / "conductance.dat"))
    assert result.b_lo == pytest.approx(0.4898895)
    assert at(result, 1.0) == pytest.approx(0.05)


def test_missing_netlist(tmp_path):
    with pytest.raises(spice.SpiceError, match="make netlists"):
        conductance.sweep("tt", tmp_path / "run", netlists=tmp_path / "nowhere")


def test_unknown_corner(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        conductance.sweep("nokit", tmp_path)


def test_garbled_waveform(tmp_path):
    path = write_waveform(tmp_path / "conductance.dat")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-03", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tones.ToneError, match="is not a number"):
        conductance.parse(OUTPUT, path)


def test_ragged_waveform(tmp_path):
    path = write_waveform(tmp_path / "conductance.dat")
    path.write_text(path.read_text() + " 1.085 1.085\n")
    with pytest.raises(tones.ToneError, match="fields"):
        conductance.parse(OUTPUT, path)


def test_short_waveform(tmp_path):
    path = write_waveform(tmp_path / "conductance.dat", rows=150)
    with pytest.raises(spice.SpiceError, match="does not sweep"):
        conductance.parse(OUTPUT, path)


def test_waveform_without_data(tmp_path):
    path = write_waveform(tmp_path / "conductance.dat", rows=1)
    with pytest.raises(tones.ToneError, match="fewer than 16"):
        conductance.parse(OUTPUT, path)


def test_missing_waveform(tmp_path):
    with pytest.raises(tones.ToneError, match="cannot read"):
        conductance.parse(OUTPUT, tmp_path / "conductance.dat")


def test_waveform_without_the_current_column(tmp_path):
    path = write_waveform(tmp_path / "conductance.dat")
    path.write_text(path.read_text().replace("i_ifp", "i_rfp", 1))
    with pytest.raises(spice.SpiceError, match="no column i_ifp"):
        conductance.parse(OUTPUT, path)


def test_non_finite_waveform(tmp_path):
    current = np.full(217, 1e-5)
    current[100] = math.nan
    path = write_waveform(tmp_path / "conductance.dat", i_ifp=current)
    with pytest.raises(tones.ToneError, match="NaN or infinite"):
        conductance.parse(OUTPUT, path)


def test_current_of_the_wrong_sign(tmp_path):
    v = np.linspace(0.0, 1.08, 217)
    path = write_waveform(tmp_path / "conductance.dat", i_ifp=-1e-4 * v)
    with pytest.raises(spice.SpiceError, match="wrong sign"):
        conductance.parse(OUTPUT, path)


def test_leakage_below_zero_passes(tmp_path):
    current = np.full(217, 1e-5)
    current[0] = -1e-12
    result = conductance.parse(OUTPUT, write_waveform(tmp_path / "conductance.dat", i_ifp=current))
    assert result.conductance[0] == pytest.approx(-1e-9)


def test_missing_b_lo(tmp_path):
    path = write_waveform(tmp_path / "conductance.dat")
    with pytest.raises(spice.SpiceError, match="b_lo"):
        conductance.parse("No. of Data Rows : 217\n", path)


def test_corner_listed_twice(tmp_path):
    with pytest.raises(ValueError, match="twice"):
        conductance.sweep_corners(tmp_path, corners=("tt", "tt"))
