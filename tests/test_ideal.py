import math

import pytest

from mixer.analysis import conductance, ideal, spice, switching

CASES = "tests/cases/analysis"
POINTS = [(drive, r, regime) for drive, r in ideal.cases() for regime in ideal.REGIMES]
LIMITS = [point for point in POINTS if point[2] != "middle"]


def name(drive, r, regime):
    return f"{drive}_r{r:.1f}_{regime}"


def held(drive, r, regime):
    return drive == "bbm" and r > 0 and regime == "small"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return {point.name: point for point in ideal.run_all(tmp_path_factory.mktemp("ideal"))}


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


@pytest.mark.parametrize("measured, reference, expected", [
    (10 ** (0.0999 / 20), 1.0, True),
    (10 ** (0.1001 / 20), 1.0, False),
    (1.0, 10 ** (0.0999 / 20), True),
    (1.0, 10 ** (0.1001 / 20), False),
])
def test_tolerance_just_inside_and_past(measured, reference, expected):
    assert ideal.agrees(measured, reference) is expected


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
