import math

import numpy as np
import pytest

from mixer.analysis import switching


def test_square_wave_is_two_over_pi():
    assert abs(switching.table1_numeric("square") - 2 / math.pi) < 1e-4
    assert switching.table1_closed("square") == pytest.approx(2 / math.pi, abs=1e-12)


@pytest.mark.parametrize("drive, r", [("sine", 0.0), ("bbm", 0.5), ("mbb", 0.5), ("mbb", 1.5)])
def test_closed_forms_match_the_transform(drive, r):
    assert abs(switching.table1_numeric(drive, r) - switching.table1_closed(drive, r)) < 1e-4


def test_make_before_break_above_one_is_one_over_two_r():
    # both switches always on: m(t) = 2 cos / 3 at r = 1.5
    assert switching.table1_closed("mbb", 1.5) == pytest.approx(1 / 3, abs=1e-12)


def test_eq17_against_eqs_12_to_14():
    for r in (0.0, 0.5, 0.9):
        assert abs(switching.gain_factor_numeric("bbm", r) - switching.eq17_exact(r)) < 1e-4


def test_sine_beats_square_by_pi_squared_over_8():
    sine = switching.gain_factor_numeric("sine")
    square = switching.gain_factor_numeric("square")
    assert sine == pytest.approx(math.pi / 4, abs=1e-4)
    assert sine / square == pytest.approx(math.pi ** 2 / 8, abs=1e-4)


def test_linearised_eq17_stays_within_005_db():
    for r in np.linspace(0, 0.95, 20):
        error = 20 * math.log10(switching.eq17_linear(r) / switching.eq17_exact(r))
        assert abs(error) < 0.05


def test_ratio_by_hand():
    # 1 mS in each switch of a pair and 300 fF per IF pin: 1 mS / (2 w_LO 150 fF) = 0.3788
    g = np.full(64, 1e-3)
    assert switching.ratio(g, g, 300e-15) == pytest.approx(0.3788, abs=1e-4)


def test_square_drive_is_a_plain_low_pass_at_any_ratio():
    # g_T is constant, so eq. (21) is an LTI low-pass of m v_rf with pole g_T / C_L
    g, g_inverse = switching.linear_switch("square")
    g, g_inverse = g * 1e-3, g_inverse * 1e-3
    c_pin = switching.pin_capacitance(g, g_inverse, 1.0)
    pole = 0.5e-3 / (c_pin / 2)
    hand = 2 / math.pi / abs(1 + 1j * 2 * math.pi * switching.F_IF / pole)
    assert switching.core_gain(g, g_inverse, c_pin, r_source=0.0) == pytest.approx(hand, rel=1e-4)


@pytest.mark.parametrize("drive, r", [("sine", 0.0), ("mbb", 0.5)])
def test_exact_gain_reaches_both_limits(drive, r):
    g, g_inverse = switching.linear_switch(drive, r)
    small = switching.core_gain(g, g_inverse, switching.pin_capacitance(g, g_inverse, 1000.0), 0.0)
    assert 20 * math.log10(small / switching.small_limit(drive, r)) == pytest.approx(0, abs=0.1)
    c_pin = switching.pin_capacitance(g, g_inverse, 0.005)
    large = switching.core_gain(g, g_inverse, c_pin, 0.0)
    limit = switching.large_limit(drive, r, g, g_inverse, c_pin)
    assert 20 * math.log10(large / limit) == pytest.approx(0, abs=0.02)


def test_break_before_make_holds_in_the_dead_zone():
    # with a capacitive load the IF holds while both switches are off, so the gain rises above Table I
    g, g_inverse = switching.linear_switch("bbm", 0.5)
    gain = switching.core_gain(g, g_inverse, switching.pin_capacitance(g, g_inverse, 1e4), 0.0)
    assert gain > 1.4 * switching.table1_closed("bbm", 0.5)


def test_regime_bounds_bracket_one():
    below, above = switching.regime_bounds(*switching.linear_switch("sine", points=1 << 14))
    assert 0.1 < below < 1 < above < 100
    below, above = switching.regime_bounds(*switching.linear_switch("bbm", 0.5, points=1 << 14))
    assert above is None


@pytest.mark.parametrize("arguments", [("nokit", 0.0), ("bbm", 1.2), ("mbb", -0.1)])
def test_bad_drive_fails(arguments):
    with pytest.raises(ValueError):
        switching.overdrive(arguments[0], np.zeros(4), arguments[1])


@pytest.mark.parametrize("g, g_inverse", [
    (np.ones(64), np.ones(63)),
    (-np.ones(64), np.ones(64)),
    (np.zeros(64), np.zeros(64)),
    (np.full(64, np.nan), np.ones(64)),
])
def test_core_gain_refuses_bad_conductances(g, g_inverse):
    with pytest.raises(ValueError):
        switching.core_gain(g, g_inverse, 300e-15)


def test_square_drive_across_a_resistor_by_hand():
    # g_T is constant, so the load only divides and moves the pole to (g_T + G_L) / C_L
    g, g_inverse = switching.linear_switch("square")
    g, g_inverse = g * 1e-3, g_inverse * 1e-3
    g_load = 0.25e-3
    c_pin = 1e-13
    pole = (1e-3 + g_load) / c_pin
    hand = 2 / math.pi * 1e-3 / (1e-3 + g_load) / abs(1 + 1j * 2 * math.pi * switching.F_IF / pole)
    gain = switching.core_gain(g, g_inverse, c_pin, r_source=0.0, g_load=g_load)
    assert gain == pytest.approx(hand, rel=1e-4)


def test_resistive_load_brings_break_before_make_to_table1():
    # against test_break_before_make_holds_in_the_dead_zone: R_L C of 0.1 ps empties the dead zone
    g, g_inverse = switching.linear_switch("bbm", 0.5)
    g_load = switching.peak_conductance("bbm", 0.5) / 1000
    gain = switching.core_gain(g, g_inverse, 0.1e-12 * g_load, r_source=0.0, g_load=g_load)
    assert 20 * math.log10(gain / switching.table1_closed("bbm", 0.5)) == pytest.approx(
        -switching.divider_loss_db("bbm", 0.5, 1000), abs=0.002)


def test_core_gain_refuses_a_negative_load():
    g, g_inverse = switching.linear_switch("sine")
    with pytest.raises(ValueError, match="load"):
        switching.core_gain(g, g_inverse, 1e-13, g_load=-1e-6)


def test_peak_conductance_of_each_drive():
    assert switching.peak_conductance("square") == 1
    assert switching.peak_conductance("sine") == 1
    assert switching.peak_conductance("bbm", 0.3) == pytest.approx(0.7)
    assert switching.peak_conductance("mbb", 0.3) == pytest.approx(1.3)


@pytest.mark.parametrize("r", [0.0, 0.3, 0.9, 0.99])
def test_divider_loss_closed_form_matches_the_transform(r):
    closed = -20 * math.log10(1 - switching.bbm_divider_loss(r, 1000))
    assert closed == pytest.approx(switching.divider_loss_db("bbm", r, 1000, points=1 << 20),
                                   abs=2e-4)


def test_divider_loss_of_the_sine_is_pi_over_2_ratio():
    assert switching.bbm_divider_loss(0.0, 1000) == pytest.approx(math.pi / 2000, rel=1e-12)


def test_divider_bound_is_approached_from_below():
    bound = switching.divider_bound_db(1000)
    assert bound == pytest.approx(-20 * math.log10(1 - math.log(4000) / 2000), rel=1e-12)
    losses = [-20 * math.log10(1 - switching.bbm_divider_loss(r, 1000)) for r in (0.9, 0.99, 0.9999)]
    assert losses == sorted(losses)
    assert bound - 0.001 < losses[-1] < bound


def test_divider_refuses_bad_loads():
    g, g_inverse = switching.linear_switch("sine")
    with pytest.raises(ValueError, match="load"):
        switching.divided_mixing(g, g_inverse, 0.0)
    with pytest.raises(ValueError, match="0 <= r < 1"):
        switching.bbm_divider_loss(1.0, 1000)
    with pytest.raises(ValueError, match="R_L"):
        switching.bbm_divider_loss(0.5, 0.5)
    with pytest.raises(ValueError, match="R_L"):
        switching.divider_bound_db(1.0)
