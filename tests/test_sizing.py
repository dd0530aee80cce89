import math

import pytest

from mixer.sizing import study


def curve(points):
    return dict(points)


def corner_curves(gain, iip3, p1db, slope):
    return {"gain_db": curve([(0.40, gain), (0.50, gain)]),
            "iip3_dbm": curve([(0.40, iip3), (0.50, iip3)]),
            "p1db_dbm": curve([(0.40, p1db), (0.50, p1db)]),
            "im3_slope_lower": curve([(0.40, slope), (0.50, slope)]),
            "im3_slope_upper": curve([(0.40, 3.0), (0.50, 3.0)])}


BOUNDS = {"gain_db": -6.0, "iip3_dbm": 0.0, "p1db_dbm": -10.0}


def test_model_at_six_fingers():
    text = study.model(6, 0.42, "dc")
    switches = [line for line in text.splitlines() if line.startswith("XM") and "ng=6" in line]
    assert len(switches) == 4
    assert all("w=30u" in line for line in switches)
    assert "rm1d IFP m1d 6.417" in text
    assert "cw_ifp IFP VSS 42.9f" in text
    assert "vbias BIAS VSS 0.4200" in text
    assert "rlop LOP gp" in text and "ccp" not in text


def test_model_with_ac_coupling():
    text = study.model(6, 0.42, "ac")
    assert "ccp LOP gp 7.28p" in text and "rfp gp BIAS 20k" in text and "rlop" not in text


@pytest.mark.parametrize("fingers, coupling", [(6, "capacitive"), (0, "dc"), (2.5, "dc")])
def test_model_refuses(fingers, coupling):
    with pytest.raises(ValueError):
        study.model(fingers, 0.42, coupling)


def test_deck_levels_replaced():
    text = study.deck_text("twotone", levels=(-35, -30))
    assert "set levels = ( -35 -30 )" in text


def test_deck_without_a_level_list_refuses():
    with pytest.raises(ValueError, match="levels 0 times"):
        study.deck_text("conversion", levels=(-30,))


def test_deck_with_an_unknown_parameter_refuses():
    with pytest.raises(ValueError, match="nosuch"):
        study.deck_text("conversion", {"nosuch": 1.0})


def test_interpolate():
    line = curve([(0.40, 1.0), (0.43, 2.5), (0.46, 4.0)])
    assert study.interpolate(line, 0.415) == pytest.approx(1.75)
    assert study.interpolate(line, 0.46) == pytest.approx(4.0)
    assert math.isnan(study.interpolate(line, 0.47))
    assert math.isnan(study.interpolate(line, 0.39))
    assert math.isnan(study.interpolate(curve([(0.40, 1.0), (0.43, math.nan)]), 0.41))


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_margins_take_the_worse_corner(order):
    curves = {"tt": corner_curves(-3.0, 1.5, -8.0, 3.1), "ss": corner_curves(-4.0, 0.5, -8.5, 3.25)}
    bias = {corner: 0.45 for corner in order}
    worst, where = study.margins(curves, bias, BOUNDS)
    assert worst["gain_db"] == pytest.approx(2.0) and where["gain_db"] == "ss"
    assert worst["iip3_dbm"] == pytest.approx(0.5) and where["iip3_dbm"] == "ss"
    assert worst["p1db_dbm"] == pytest.approx(1.5) and where["p1db_dbm"] == "ss"
    assert worst["slope"] == pytest.approx(0.05) and where["slope"] == "ss"


def test_margin_outside_the_sweep_is_minus_infinity():
    curves = {"tt": corner_curves(-3.0, 1.5, -8.0, 3.1)}
    worst, _ = study.margins(curves, {"tt": 0.55}, BOUNDS)
    assert worst["iip3_dbm"] == -math.inf


def candidate(fingers, least, slope):
    return {"fingers": fingers, "gain_db": least + 1, "iip3_dbm": least, "p1db_dbm": least + 2,
            "slope": slope}


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_the_larger_least_margin(reverse):
    options = [candidate(6, 1.2, 0.15), candidate(10, 1.4, 0.12)]
    assert study.choose(options[::-1] if reverse else options)["fingers"] == 10


def test_choose_keeps_the_slope_inside_its_margin():
    options = [candidate(6, 1.2, 0.15), candidate(10, 1.6, 0.099)]
    assert study.choose(options)["fingers"] == 6


def test_choose_only_tileable_widths():
    options = [candidate(6, 1.2, 0.15), candidate(4, 1.9, 0.2)]
    assert study.choose(options)["fingers"] == 6


def test_choose_with_nothing_valid_refuses():
    with pytest.raises(ValueError):
        study.choose([candidate(6, math.nan, 0.2), candidate(10, 1.0, 0.05)])


def test_limits_of_the_locked_file():
    assert study.limits() == {"gain_db": -6, "iip3_dbm": 0, "p1db_dbm": -10}


def test_limits_without_a_row_refuses(tmp_path):
    path = tmp_path / "mixer.limits.toml"
    path.write_text('[[spec]]\nname = "iip3"\nfigure = "twotone.iip3_dbm"\nmin = 0\n')
    with pytest.raises(KeyError):
        study.limits(path)
