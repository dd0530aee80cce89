import math

import numpy as np
import pytest

from bench import spice, tones
from mixer.analysis import post, switching, conductance
from mixer.sizing import study

# behavioural mixers whose figures follow by hand: the rf pins see the source emf
# through 1 Mohm, and each if pin carries half of x, the rf difference shaped by
# the cubic and multiplied by the lo difference scaled to a unit sine
CUBIC_IIP3 = 6.6667
HEADER = """.subckt mixer RFP RFN LOP LON IFP IFN BIAS VDD VSS
rinp RFP VSS 1meg
rinn RFN VSS 1meg
vbias BIAS VSS 0.5
rlo LOP LON 1meg
"""


def multiplier(gain, cubic=0.0):
    shaped = f"(v(RFP, RFN) - {cubic} * pwr(v(RFP, RFN), 3))"
    return HEADER + (f"bifp IFP VSS v = {gain / 2} * {shaped} * v(LOP, LON) / 0.3\n"
                     f"bifn IFN VSS v = {-gain / 2} * {shaped} * v(LOP, LON) / 0.3\n.ends\n")


def leaky(femto, offset_mv):
    return HEADER + (f"cleak LOP RFP {femto}f\n"
                     f"vifp IFP VSS {offset_mv}m\n"
                     f"bifn IFN VSS v = 0.05 * v(LOP, LON)\n.ends\n")


def run(bench, dut, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    deck.write_text(study.compose(bench, "tt", dut))
    spice.run(deck, folder, models=True)
    return post.BENCHES[bench](folder)


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 200 / 1e-3)


def test_conversion_gain_of_a_multiplier(tmp_path):
    figures = run("conversion", multiplier(1.0), tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures["gain_emf_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures["rf_dbm"] == pytest.approx(-30 + 10 * math.log10(4), abs=0.01)


def test_iip3_of_a_cubic(tmp_path):
    figures = run("twotone", multiplier(1.0, CUBIC_IIP3), tmp_path)

    # (4/3) |a1/a3| is the squared amplitude at the intercept, 0 dBm in 100 ohm
    intercept = dbm(math.sqrt(4 / 3 / CUBIC_IIP3))
    assert intercept == pytest.approx(0.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(intercept, abs=0.1)
    assert figures["iip3_avail_dbm"] == pytest.approx(intercept - 10 * math.log10(4), abs=0.1)
    assert figures["im3_slope_lower"] == pytest.approx(3.0, abs=0.05)


def test_p1db_of_a_cubic(tmp_path):
    figures = run("compression", multiplier(1.0, CUBIC_IIP3), tmp_path)
    squared = (1 - 10 ** (-1 / 20)) / (0.75 * CUBIC_IIP3)
    assert figures["p1db_dbm"] == pytest.approx(dbm(math.sqrt(squared)), abs=0.1)


# the fixed levels end at -10 dBm of available power, -3.98 dBm at the pins of the
# behavioural mixer, whose inputs see the emf
TOP_PIN_DBM = -10 + 10 * math.log10(4)


def cubic_for_p1db(pin_dbm):
    squared = 200e-3 * 10 ** (pin_dbm / 10)
    return (1 - 10 ** (-1 / 20)) / (0.75 * squared)


@pytest.mark.parametrize("past, records", [(-1.0, 6), (-0.3, 7), (0.3, 7)])
def test_p1db_near_the_top_level(tmp_path, past, records):
    # a gain drop of 1 to 1.25 dB at the top level adds one level, which the fit reads past
    target = TOP_PIN_DBM + past
    figures = run("compression", multiplier(1.0, cubic_for_p1db(target)), tmp_path)
    assert figures["p1db_dbm"] == pytest.approx(target, abs=0.1)
    assert len(post.numbered(tmp_path, "compression")) == records


def test_p1db_out_of_reach_of_the_extra_levels(tmp_path):
    with pytest.raises(tones.ToneError, match=r"no compression found in range: .* up to 4\.0\d* dBm"):
        run("compression", multiplier(1.0, cubic_for_p1db(TOP_PIN_DBM + 9)), tmp_path)
    assert len(post.numbered(tmp_path, "compression")) == 10


def test_leakage_and_offset_of_a_coupling_capacitor(tmp_path):
    figures = run("lo_only", leaky(100, 3), tmp_path)
    product = 2 * math.pi * post.F_LO * 100e-15 * 50
    leak = 0.15 * product / math.sqrt(1 + product ** 2)
    assert figures["lo_leakage_dbm"] == pytest.approx(dbm(leak), abs=0.1)
    assert figures["if_offset_mv"] == pytest.approx(3.0, abs=0.01)


def test_leakage_sense(tmp_path):
    small = run("lo_only", leaky(10, 0), tmp_path / "small")
    large = run("lo_only", leaky(40, 0), tmp_path / "large")
    assert large["lo_leakage_dbm"] - small["lo_leakage_dbm"] == pytest.approx(20 * math.log10(4),
                                                                            abs=0.1)


def test_schematic_switches_against_eq21(corners, tmp_path):
    """The conversion bench on the schematic switches at the replica bias, against the Appendix."""
    sweep = corners["tt"]
    g, g_inverse = conductance.switch_waveforms(sweep)
    exact = 20 * math.log10(switching.core_gain(g, g_inverse, switching.C_PIN))
    dut = f".include {spice.ROOT / 'build' / 'spice' / 'mixer_core.spice'}\n" + HEADER.split("\n")[0] + (
        f"\nX1 RFP RFN LOP LON IFP IFN VSS mixer_core\nvbias BIAS VSS {sweep.b_lo}\n.ends\n")
    figures = run("conversion", dut, tmp_path)

    # the analysis leaves out the switch capacitances and the dummies, which load the if pins
    assert figures["gain_db"] == pytest.approx(exact, abs=1.0)


def write(path, columns, rows):
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row)
                                                      for row in rows) + "\n")


def tone_record(path, emf, rf, intermediate, stop=24e-9, step=10e-12):
    time = np.arange(0, stop + step / 2, step)
    rows = np.column_stack([time, emf * np.sin(2 * np.pi * post.F_RF * time),
                            rf * np.sin(2 * np.pi * post.F_RF * time),
                            intermediate * np.sin(2 * np.pi * (post.F_RF - post.F_LO) * time)])
    write(path, ("time", "vsrc", "vrf", "vif"), rows)


def test_conversion_record(tmp_path):
    tone_record(tmp_path / "conversion.dat", 0.02, 0.015, 0.0075)
    figures = post.conversion(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert figures["gain_emf_db"] == pytest.approx(20 * math.log10(0.375), abs=1e-3)


def test_missing_record_fails(tmp_path):
    with pytest.raises(tones.ToneError, match="cannot read"):
        post.conversion(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "conversion.dat").write_text("time vsrc vrf vif\n0 1 2 x\n")
    with pytest.raises(tones.ToneError):
        post.conversion(tmp_path)


def test_record_without_a_column_fails(tmp_path):
    time = np.arange(0, 24e-9, 10e-12)
    write(tmp_path / "conversion.dat", ("time", "vsrc", "vif"),
          np.column_stack([time, np.sin(time * 1e10), np.sin(time * 1e9)]))
    with pytest.raises(tones.ToneError, match="no column vrf"):
        post.conversion(tmp_path)


def test_record_that_ends_in_the_settling_fails(tmp_path):
    tone_record(tmp_path / "conversion.dat", 0.02, 0.015, 0.0075, stop=0.9e-9, step=1e-12)
    with pytest.raises(tones.ToneError, match="settling"):
        post.conversion(tmp_path)


def test_compression_records_with_a_gap_fail(tmp_path):
    for index in (1, 2, 4):
        tone_record(tmp_path / f"compression_{index}.dat", 0.02, 0.015, 0.0075)
    with pytest.raises(tones.ToneError, match="numbered"):
        post.compression(tmp_path)


def test_twotone_needs_two_levels(tmp_path):
    tone_record(tmp_path / "twotone_1.dat", 0.02, 0.015, 0.0075)
    with pytest.raises(tones.ToneError, match="two levels"):
        post.twotone(tmp_path)


def test_offset_over_whole_periods():
    period = 1 / post.F_LO
    time = np.linspace(0, post.SETTLING + 10 * period, 4001)
    values = 2e-3 + 0.3 * np.sin(2 * np.pi * post.F_LO * time + 0.4)
    mean = post.whole_period_mean(time, values, post.SETTLING, period, 10)
    assert mean == pytest.approx(2e-3, abs=1e-6)


def test_offset_of_a_short_record_fails():
    period = 1 / post.F_LO
    time = np.linspace(0, post.SETTLING + 9.5 * period, 4001)
    with pytest.raises(tones.ToneError, match="does not hold"):
        post.whole_period_mean(time, np.zeros_like(time), post.SETTLING, period, 10)


def test_main_prints_nothing_for_a_bad_record(tmp_path, capsys):
    (tmp_path / "lo_only.dat").write_text("time vrf vif\n")
    assert post.main(["post", "lo_only", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_refuses_an_unknown_bench(capsys):
    assert post.main(["post", "noise_only", "."]) == 2
