import math

import numpy as np
import pytest

from bench import spice, tones
from mixer.analysis import conductance, ideal, ideal_noise, switching

CASES = "tests/cases/analysis"
POINTS = [(drive, r, regime) for drive, r in ideal.cases() for regime in ideal.REGIMES]
LIMITS = [point for point in POINTS if point[2] != "middle"]
RESISTIVE = list(ideal.resistive_cases())
RESISTIVE_IDS = [f"{drive}_r{r:.1f}" for drive, r in RESISTIVE]


def name(drive, r, regime):
    return f"{drive}_r{r:.1f}_{regime}"


def held(drive, r, regime):
    return drive == "bbm" and r > 0 and regime == "small"


@pytest.fixture(scope="module")
def bench_root(tmp_path_factory):
    return tmp_path_factory.mktemp("ideal")


@pytest.fixture(scope="module")
def bench(bench_root):
    return {point.name: point for point in ideal.run_all(bench_root)}


@pytest.fixture(scope="module")
def resistive_root(tmp_path_factory):
    return tmp_path_factory.mktemp("resistive")


@pytest.fixture(scope="module")
def resistive(resistive_root):
    return {point.name: point for point in ideal.run_resistive_all(resistive_root)}


@pytest.fixture(scope="module")
def drawn(corners, tmp_path_factory):
    root = tmp_path_factory.mktemp("drawn")
    return {corner: ideal.run_drawn(corner, sweep, root) for corner, sweep in corners.items()}


@pytest.mark.parametrize("drive, r, regime", POINTS, ids=[name(*point) for point in POINTS])
def test_bench_agrees_with_eq21(bench, drive, r, regime):
    point = bench[name(drive, r, regime)]
    assert abs(ideal.difference_db(point.bench, point.exact)) <= ideal.TOLERANCE_DB


@pytest.mark.parametrize("drive, r, regime", [
    pytest.param(*point, marks=pytest.mark.xfail(strict=True, reason=(
        "with a capacitive IF load the IF holds while both break-before-make switches are off, "
        "so the gain for a ratio far above one rises above the Table I value"))) if held(*point)
    else point for point in LIMITS], ids=[name(*point) for point in LIMITS])
def test_bench_reaches_the_limit(bench, drive, r, regime):
    point = bench[name(drive, r, regime)]
    assert abs(ideal.difference_db(point.bench, point.limit)) <= ideal.TOLERANCE_DB


def test_ratios_of_the_regimes(bench):
    for point in bench.values():
        g, g_inverse = ideal.switch_waveforms(point.drive, point.r)
        assert switching.ratio(g, g_inverse, point.c_pin) == pytest.approx(point.rho, rel=1e-9)


def test_drawn_switch_agrees_with_eq21_and_the_source(drawn, corners):
    # the 50 ohm halves load these switches, so only the exact analysis with the source applies
    for corner, point in drawn.items():
        assert abs(ideal.difference_db(point.bench, point.exact)) <= ideal.TOLERANCE_DB
        below, above = switching.regime_bounds(*conductance.switch_waveforms(corners[corner]))
        assert below < point.rho < above


# the analysis tables print these differences to 0.001 dB, so the cases stand that far
# either side of each tolerance
@pytest.mark.parametrize("measured, reference, expected", [
    (10 ** (0.099 / 20), 1.0, True),
    (10 ** (0.101 / 20), 1.0, False),
    (1.0, 10 ** (0.099 / 20), True),
    (1.0, 10 ** (0.101 / 20), False),
])
def test_tolerance_just_inside_and_past(measured, reference, expected):
    assert ideal.agrees(measured, reference) is expected


@pytest.mark.parametrize("drive, r", RESISTIVE, ids=RESISTIVE_IDS)
def test_resistive_load_reaches_table1(resistive, drive, r):
    point = resistive[name(drive, r, "resistive")]
    assert ideal.reaches_table1(point.bench, point.limit)


@pytest.mark.parametrize("drive, r", RESISTIVE, ids=RESISTIVE_IDS)
def test_resistive_bench_agrees_with_eq21(resistive, drive, r):
    point = resistive[name(drive, r, "resistive")]
    assert abs(ideal.difference_db(point.bench, point.exact)) <= ideal.TOLERANCE_DB


def test_resistive_load_empties_the_dead_zone(resistive, resistive_root, bench, bench_root):
    margin = ideal.dead_zone(0.1) / 10
    for r in ideal.RESISTIVE_R[1:]:
        waveform = tones.read_waveform(resistive_root / name("bbm", r, "resistive") / "ideal.dat")
        assert ideal.dead_zone_residue(waveform, r, margin) < 0.01
    held = tones.read_waveform(bench_root / name("bbm", 0.1, "small") / "ideal.dat")
    assert ideal.dead_zone_residue(held, 0.1, margin) > 0.5


def test_resistive_load_values():
    # the IF must fall to 1 % within a tenth of the shortest dead zone, 22.8 ps at r = 0.1
    for drive, r in RESISTIVE:
        g, g_inverse = ideal.switch_waveforms(drive, r)
        peak = max(g.max(), g_inverse.max())
        assert peak * ideal.load_resistance(drive, r) == pytest.approx(ideal.ON_RATIO, rel=1e-6)
    assert ideal.dead_zone(0.1) == pytest.approx(22.77e-12, rel=1e-3)
    assert ideal.LOAD_TIME * math.log(100) < ideal.dead_zone(0.1) / 10
    assert 1 / switching.F_LO / ideal.RESISTIVE_STEPS < ideal.dead_zone(0.1) / 10


def test_table1_tolerance_covers_the_divider():
    # 0.014 dB is the worst capacitive-load bench against eq. (21)
    losses = [switching.divider_loss_db(drive, r, ideal.ON_RATIO) for drive, r in RESISTIVE]
    assert 0 < min(losses)
    assert max(losses) < switching.divider_bound_db(ideal.ON_RATIO)
    assert max(losses) + 0.014 <= ideal.TABLE1_TOLERANCE_DB <= 0.1


@pytest.mark.parametrize("measured, reference, expected", [
    (10 ** (0.049 / 20), 1.0, True),
    (10 ** (0.051 / 20), 1.0, False),
    (1.0, 10 ** (0.049 / 20), True),
    (1.0, 10 ** (0.051 / 20), False),
])
def test_table1_tolerance_just_inside_and_past(measured, reference, expected):
    assert ideal.reaches_table1(measured, reference) is expected


def test_dead_zone_residue_by_hand():
    # unit IF outside the dead zones, 0.02 inside, 0.5 within the margin of each edge
    time = np.arange(0, 20e-9, 0.05e-12)
    offset = np.mod(2 * math.pi * switching.F_LO * time, math.pi) - math.pi / 2
    depth = (math.asin(0.3) - np.abs(offset)) / (2 * math.pi * switching.F_LO)
    vif = np.where(depth > 2e-12, 0.02, np.where(depth > 0, 0.5, 1.0))
    waveform = {"time": time, "vif": -vif}
    assert ideal.dead_zone_residue(waveform, 0.3, 2e-12) == pytest.approx(0.02)
    assert ideal.dead_zone_residue(waveform, 0.3, 1e-12) == pytest.approx(0.5)


def test_dead_zone_residue_refuses_what_it_cannot_read():
    time = np.arange(0, 20e-9, 0.05e-12)
    with pytest.raises(ValueError, match="dead zone"):
        ideal.dead_zone_residue({"time": time, "vif": np.ones_like(time)}, 0.0, 1e-12)
    with pytest.raises(ValueError, match="dead zone"):
        ideal.dead_zone_residue({"time": time, "vif": np.ones_like(time)}, 0.1, 20e-12)
    with pytest.raises(ValueError, match="zero"):
        ideal.dead_zone_residue({"time": time, "vif": np.zeros_like(time)}, 0.3, 1e-12)


@pytest.mark.parametrize("measured, reference", [(0.0, 1.0), (1.0, -1.0), (math.nan, 1.0),
                                                 (math.inf, 1.0)])
def test_difference_refuses_bad_gains(measured, reference):
    with pytest.raises(ValueError):
        ideal.difference_db(measured, reference)


def test_deck_parameter_must_exist():
    with pytest.raises(ValueError, match="nokit"):
        ideal.deck_text({"nokit": 1})


def test_table_replaces_the_switch_law():
    text = ideal.with_table(ideal.DECK.read_text(), [0.0, 0.5, 1.0], [0.0, 1e-3, 2e-3])
    assert "pwl(x," in text and "max(x - vth" not in text
    with pytest.raises(ValueError, match="gsw"):
        ideal.with_table(text.replace(".func gsw", ".func other"), [0.0, 1.0], [0.0, 1e-3])


def test_refused_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(f"{CASES}/broken.sp", tmp_path)


def test_printed_values_must_be_there_once():
    assert spice.printed("b_lo = 4.9e-01\n", ["b_lo"]) == {"b_lo": 0.49}
    with pytest.raises(spice.SpiceError, match="no value"):
        spice.printed("v(a) = 1\n", ["b_lo"])
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.printed("b_lo = 1\nb_lo = 2\n", ["b_lo"])


# the shared fit of the ideal benches

def test_ideal_and_ideal_noise_read_the_if_through_one_fit(tmp_path):
    time = np.arange(0, 30e-9, 5e-12)
    image = switching.F_RF + switching.F_LO
    columns = {"time": time, "vsrc": 0.5 * np.cos(2 * math.pi * switching.F_RF * time),
               "vif": 0.3 * np.cos(2 * math.pi * switching.F_IF * time + 0.4)
               + 0.05 * np.cos(2 * math.pi * image * time)}
    rows = np.column_stack(list(columns.values()))
    np.savetxt(tmp_path / "noise_gain.dat", rows, header=" ".join(columns), comments="")
    waves = tones.read_waveform(tmp_path / "noise_gain.dat")
    assert ideal.product(waves, "vif", switching.F_IF, 2e-9) == pytest.approx(0.3, rel=1e-6)
    assert ideal.product(waves, "vif", image, 2e-9) == pytest.approx(0.05, rel=1e-6)
    assert ideal_noise.gain(tmp_path) == pytest.approx(0.6, rel=1e-6)
