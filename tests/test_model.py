import math
import shutil
import subprocess

import numpy as np
import pytest

from bench import spice
from mixer.analysis import model

CASES = spice.ROOT / "tests" / "cases" / "model"
EXTRACTED_TT = -2.5771


def every_corner(value):
    return {corner: value for corner in spice.CORNERS}


# tracking check

@pytest.mark.parametrize("model_gain, extracted_gain, verdict", [
    (-2.00, -2.99, "met"), (-2.99, -2.00, "met"),
    (-2.00, -3.01, "missed"), (-3.01, -2.00, "missed"),
])
def test_tracking_limit_in_both_orders(model_gain, extracted_gain, verdict):
    lines, misses = model.compare(every_corner(model_gain), every_corner(extracted_gain))
    assert all(line.endswith(verdict) for line in lines)
    assert bool(misses) == (verdict == "missed")


def test_one_corner_past_the_limit_is_named():
    extracted = every_corner(-2.5)
    extracted["sf"] = -3.51
    lines, misses = model.compare(every_corner(-2.5), extracted)
    assert misses == ["sf"]
    assert "difference +1.01 dB" in lines[spice.CORNERS.index("sf")]


@pytest.mark.parametrize("missing", ["model", "extracted", "nan"])
def test_missing_figure_misses(missing):
    ours, theirs = every_corner(-2.5), every_corner(-2.5)
    if missing == "model":
        del ours["ff"]
    elif missing == "extracted":
        del theirs["ff"]
    else:
        ours["ff"] = math.nan
    lines, misses = model.compare(ours, theirs)
    assert misses == ["ff"]
    assert "missing" in lines[spice.CORNERS.index("ff")]


# extracted figures

def test_reads_the_extracted_gain():
    figures = model.extracted_figures(CASES / "values.csv")
    assert set(figures) == set(spice.CORNERS)
    assert figures["tt"] == EXTRACTED_TT
    assert model.extracted_figures(CASES / "values.csv", "iip3") == {"tt": 1.4844}


@pytest.mark.parametrize("name, message", [
    ("garbled_values.csv", "has the value"),
    ("no_value_column.csv", "has no columns"),
    ("absent.csv", "is missing"),
])
def test_bad_values_fail(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.extracted_figures(CASES / name)


def test_a_corner_without_its_figure_misses_the_check():
    extracted = model.extracted_figures(CASES / "missing_corner_values.csv")
    _, misses = model.compare(every_corner(-2.5), extracted)
    assert misses == ["sf"]


def test_a_mismatch_row_is_not_read_as_a_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "values.csv").read_text())
    with pytest.raises(model.ModelError, match="is not at a corner"):
        model.extracted_figures(path, "if_offset")


# cards

def test_committed_cards_hold_every_corner():
    table = model.read_cards()
    assert set(table) == set(spice.CORNERS)
    assert all(0.3 < table[corner]["vth"] < 0.6 for corner in spice.CORNERS)


@pytest.mark.parametrize("name, message", [
    ("cards_without_beta.lib", "has no beta"),
    ("cards_without_fs.lib", "no card for fs"),
    ("garbled_cards.lib", "has 'vth=0.44.7'"),
    ("absent.lib", "is missing"),
    ("cards_with_r_supply.lib", "has r_supply, which the model does not take"),
])
def test_bad_cards_fail(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_cards(CASES / name)


# switch law

def test_switch_law_by_hand():
    # well above threshold the charge is near the overdrive, 0.5 V, and its share near 1;
    # both fall short by exp(-x), with x = 7.4 here and 5.8 below
    g = model.switch_law(0.9, 0.0, vth=0.4, beta=0.05, slope=1.3, body=1.1, theta=0.2,
                         temp_volt=0.025852)
    assert g == pytest.approx(0.05 * 0.5 / (1 + 0.2 * 0.5), rel=1e-3)

    # raising the channel by 0.1 V takes body x 0.1 V off the overdrive
    lower = model.switch_law(0.9, 0.1, vth=0.4, beta=0.05, slope=1.3, body=1.1, theta=0.0,
                             temp_volt=0.025852)
    assert lower == pytest.approx(0.05 * 0.39, rel=5e-3)


def test_fit_recovers_known_parameters():
    truth = {"vth": 0.45, "beta": 0.05, "slope": 1.3, "body": 1.13, "theta": 0.4}
    gate = np.arange(0.0, 1.08 + 1e-9, 5e-3)
    sweeps = {channel: (gate, model.switch_law(gate, channel, **truth, temp_volt=0.025865))
              for channel in model.CHANNELS}
    law = model.fit_switch(sweeps, 0.42, 0.025865)
    for name, value in truth.items():
        assert law[name] == pytest.approx(value, rel=1e-4), name
    assert law["fit_error_pct"] < 1e-3


def test_fit_refuses_a_conductance_that_is_not_positive():
    gate = np.arange(0.0, 1.08 + 1e-9, 5e-3)
    sweeps = {channel: (gate, np.where(gate > 0.5, 1e-3, 0.0)) for channel in model.CHANNELS}
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit_switch(sweeps, 0.42, 0.025865)


def test_fit_refuses_a_short_sweep():
    gate = np.arange(0.0, 0.2, 5e-3)
    sweeps = {channel: (gate, np.full(gate.size, 1e-3)) for channel in model.CHANNELS}
    with pytest.raises(model.ModelError, match="eight or more"):
        model.fit_switch(sweeps, 0.42, 0.025865)


def test_negative_capacitance_is_refused():
    law = {"vth": 0.45, "beta": 0.05, "slope": 1.3, "body": 1.13, "theta": 0.0, "fit_error_pct": 1.0}
    caps = {"c_lop_ff": 100.0, "c_lop_rfp_ff": 17.0, "c_lop_ifp_ff": 18.0, "c_rfp_ff": 30.0,
            "c_ifp_ff": 120.0}
    replica = {"b_lo": 0.42, "r_chain": 18.7e3, "replica_vth": 0.41, "replica_beta": 0.033,
               "replica_slope": 1.18, "replica_error_mv": 0.3}
    with pytest.raises(model.ModelError, match="c_rf"):
        model.parameters(law, caps, replica, 0.025865)


# the compiled model against the python law, a second computation of the same equations

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    path = tmp_path_factory.mktemp("model") / "mixer.osdi"
    result = subprocess.run(["openvaf", str(spice.ROOT / "model" / "mixer.va"), "-o", str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def test_compiled_switch_matches_the_law(osdi, tmp_path):
    card = model.read_cards()["tt"]
    deck = tmp_path / "switch.sp"
    deck.write_text("\n".join([
        "one switch of the compiled model",
        f".include {model.CARDS}",
        "N1 rf rfn lop lon ifp ifn bias vdd 0 passive_mixer_tt",
        "vrf rf 0 dc 0.05", "vrfn rfn 0 dc 0", "vlon lon 0 dc -0.5", "vifn ifn 0 dc 0",
        "vlop lop 0 dc 0", "vifp ifp rf dc 1m", "vdd vdd 0 dc 1.08", "vbias bias 0 dc 0.42",
        ".control", "dc vlop 0.3 0.9 0.1", "let g = -i(vifp) / 1m", "print g", ".endc", ".end", ""]))
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    values = [float(line.split()[-1]) for line in result.stdout.splitlines()
              if line.strip()[:1].isdigit() and len(line.split()) == 3]
    assert len(values) == 7, result.stdout + result.stderr

    gate = np.arange(0.3, 0.9 + 1e-9, 0.1)
    law = model.switch_law(gate, 0.0505, *(card[name] for name in
                                           ("vth", "beta", "slope", "body", "theta")), card["temp_volt"])
    assert np.array(values) == pytest.approx(law, rel=2e-3)


def test_bench_deck_puts_the_model_in_place_of_the_mixer():
    text = model.bench_deck("conversion", "ff", model.corner_conditions())
    lines = text.splitlines()
    assert lines[0].startswith("conversion gain of the mixer")
    assert ".subckt mixer RFP RFN LOP LON IFP IFN BIAS VDD VSS" in lines
    assert "N1 RFP RFN LOP LON IFP IFN BIAS VDD VSS passive_mixer_ff" in lines
    assert ".param vdd=1.08" in lines


def test_lo_amplitudes_are_labelled_differential():
    # the conversion deck's own alo is the specification's LO of 300 mV differential amplitude
    deck = (spice.ROOT / "mixer" / "conversion.sp").read_text()
    alo = float(next(word for word in deck.split() if word.startswith("alo=")).split("=")[1])
    assert model.lo_label(alo) == "LO amplitude 0.3 V differential"
    labels = [label for label, settings, _ in model.VALIDITY if "alo" in settings]
    assert labels == [f"LO amplitude {amplitude} V differential"
                      for amplitude in ("0.1", "0.2", "0.4", "0.6", "0.8")]


def test_a_missing_corner_of_the_limits_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "mos_tt"\nvdd = 1.08\ntemp = 27\n')
    with pytest.raises(model.ModelError, match="not"):
        model.corner_conditions(limits)


def test_planted_lo_polarity_fails_the_check(tmp_path, monkeypatch, capsys):
    copy = tmp_path / "copy"
    (copy / "model").mkdir(parents=True)
    shutil.copy(spice.ROOT / "model" / "mixer.va", copy / "model" / "mixer.va")
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i",
                              str(CASES / "lo_polarity.patch")], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    osdi = tmp_path / "mixer.osdi"
    built = subprocess.run(["openvaf", str(copy / "model" / "mixer.va"), "-o", str(osdi)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr

    monkeypatch.setattr(model, "OSDI", osdi)
    status = model.main(["check", "--values", str(CASES / "values.csv"), "--runs", str(tmp_path / "runs")])
    assert status == 1
    assert "model:" in capsys.readouterr().err


def test_the_check_passes_on_the_committed_model(osdi, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model, "OSDI", osdi)
    status = model.main(["check", "--values", str(CASES / "values.csv"), "--runs", str(tmp_path / "runs")])
    assert status == 0
    assert "within 1 dB at every corner" in capsys.readouterr().out


def test_the_check_fails_on_a_garbled_figure(osdi, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", osdi)
    status = model.main(["check", "--values", str(CASES / "garbled_values.csv"),
                         "--runs", str(tmp_path / "runs")])
    assert status == 1


def test_the_committed_model_tracks_the_fixture_at_mos_tt(osdi, tmp_path):
    gain = model.run_bench("conversion", "tt", tmp_path / "run", model.corner_conditions(), osdi=osdi)
    _, misses = model.compare({"tt": gain}, {"tt": EXTRACTED_TT})
    assert "tt" not in misses


def test_switch_caps_agree_with_the_pin_caps_testbench(tmp_path):
    # with the gates at 0 V both decks measure the same pins of the same cell
    netlists = spice.ROOT / "build" / "spice"
    caps = model.run_printed(model.with_netlist(model.CAPS_DECK, "tt", netlists, "mixer_core",
                                                {"vgate": 0.0}),
                             tmp_path / "caps", model.CAPS, "caps.sp")
    pins = model.run_printed(model.with_netlist(spice.ROOT / "mixer" / "pin_caps.sp", "tt", netlists,
                                                "mixer_core"),
                             tmp_path / "pins", ["cap_rfp_ff", "cap_ifp_ff", "cap_lop_ff"], "pins.sp")
    assert caps["c_rfp_ff"] == pytest.approx(pins["cap_rfp_ff"], rel=1e-3)
    assert caps["c_ifp_ff"] == pytest.approx(pins["cap_ifp_ff"], rel=1e-3)
    assert caps["c_lop_ff"] == pytest.approx(pins["cap_lop_ff"], rel=1e-3)
    assert 0 < caps["c_lop_rfp_ff"] < caps["c_rfp_ff"] / 2


# drain-source sweep

def test_cubic_recovers_a_known_polynomial():
    v = np.linspace(-0.1, 0.1, 41)
    g1, g2, g3 = model.cubic(v, 5e-3 * v - 2e-2 * v ** 2 + 1.2e-2 * v ** 3)
    assert (g1, g2, g3) == pytest.approx((5e-3, -2e-2, 1.2e-2), rel=1e-9)


@pytest.mark.parametrize("v, current, message", [
    (np.linspace(0.0, 0.1, 21), np.linspace(0.0, 1e-3, 21), "both signs"),
    (np.linspace(-0.1, 0.1, 4), np.zeros(4), "five points"),
    (np.linspace(-0.1, 0.1, 21), np.full(21, np.nan), "not finite"),
])
def test_cubic_refuses_a_bad_sweep(v, current, message):
    with pytest.raises(model.ModelError, match=message):
        model.cubic(v, current)


def test_channel_current_has_the_conductance_of_the_law():
    # the slope of the current at V_DS = 0, by central difference, is the law's conductance
    law = {"vth": 0.45, "beta": 0.05, "slope": 1.3, "body": 1.13, "theta": 0.3, "temp_volt": 0.025865}
    step = 1e-6
    slope = (model.channel_current(0.57, step, 0.0, **law)
             - model.channel_current(0.57, -step, 0.0, **law)) / (2 * step)
    assert slope == pytest.approx(model.switch_law(0.57, 0.0, **law), rel=1e-6)
    assert model.channel_current(0.57, 0.05, 0.0, **law) > 0
    assert model.channel_current(0.57, 0.05, 0.0, **law) == pytest.approx(
        -model.channel_current(0.57, 0.0, 0.05, **law), rel=1e-12)


def test_compiled_current_matches_the_law_at_large_vds(osdi, tmp_path):
    card = model.read_cards()["tt"]
    deck = tmp_path / "vds.sp"
    deck.write_text("\n".join([
        "one switch of the compiled model against drain-source voltage",
        f".include {model.CARDS}",
        "N1 0 rfn lop lon ifp ifn bias vdd 0 passive_mixer_tt",
        "vrfn rfn 0 dc 0", "vlon lon 0 dc -0.5", "vifn ifn 0 dc 0",
        "vlop lop 0 dc 0.57", "vifp ifp 0 dc 0", "vdd vdd 0 dc 1.08", "vbias bias 0 dc 0.42",
        ".control", "dc vifp -0.1 0.1 0.05", "let i_ifp = -i(vifp)", "print i_ifp", ".endc", ".end", ""]))
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    values = [float(line.split()[-1]) for line in result.stdout.splitlines()
              if line.strip()[:1].isdigit() and len(line.split()) == 3]
    assert len(values) == 5, result.stdout + result.stderr

    v_ds = np.linspace(-0.1, 0.1, 5)
    law = {name: card[name] for name in ("vth", "beta", "slope", "body", "theta", "temp_volt")}
    # current into ifp flows from ifp (the drain side here) to rfp at vss
    expected = model.channel_current(0.57, v_ds, 0.0, **law)
    assert np.array(values) == pytest.approx(expected, rel=1e-3, abs=1e-12)


# replica bias

REPLICA_TT = CASES / "replica_tt.csv"


def replica_card(corner="tt"):
    card = model.read_cards()[corner]
    return [card[name] for name in model.REPLICA], card["body"], card["temp_volt"]


def test_reads_the_replica_reference():
    reference = model.read_reference(REPLICA_TT)
    assert sorted(reference) == list(model.SUPPLY_POINTS)
    assert reference[0.0] == (0.0, 0.0)
    assert 0.35 < reference[0.5][0] < 0.37


@pytest.mark.parametrize("name, message", [
    ("garbled_replica.csv", "is not three numbers"),
    ("replica_without_bias.csv", "has no columns"),
    ("replica_twice.csv", "given twice"),
    ("replica_empty.csv", "holds no row"),
    ("absent.csv", "is missing"),
])
def test_bad_replica_reference_fails(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_reference(CASES / name)


def test_reference_reads_back_as_written(tmp_path):
    vdd = np.linspace(0.0, model.SUPPLY_STOP, round(model.SUPPLY_STOP / model.SUPPLY_STEP) + 1)
    sweep = {"vdd": vdd, "bias": 0.4 * vdd, "supply": 1e-5 * vdd}
    path = tmp_path / "replica.csv"
    path.write_text(model.reference_text(sweep, "ss", "a test sweep"))
    reference = model.read_reference(path)
    assert reference[0.97] == pytest.approx((0.388, 9.7), rel=1e-6)
    assert "mos_ss" in path.read_text().splitlines()[0]


@pytest.mark.parametrize("ours, theirs, verdict", [
    (0.36100, 0.36000, "met"), (0.36000, 0.36100, "met"),
    (0.36101, 0.36000, "missed"), (0.36000, 0.36101, "missed"),
])
def test_bias_limit_in_both_orders(ours, theirs, verdict):
    lines, misses = model.compare_bias([0.5], [ours], [theirs])
    assert lines[0].endswith(verdict)
    assert misses == ([0.5] if verdict == "missed" else [])


def test_a_missing_bias_misses():
    lines, misses = model.compare_bias([0.0, 0.5], [0.0, math.nan], [0.0, 0.36])
    assert misses == [0.5]
    assert "missing" in lines[1]


def test_unequal_bias_arrays_fail():
    with pytest.raises(model.ModelError, match="equal"):
        model.compare_bias([0.0, 0.5], [0.0], [0.0, 0.36])


def test_replica_is_zero_with_no_supply():
    law, body, temp_volt = replica_card()
    assert model.replica_bias([0.0], *law, body, temp_volt)[0] == 0.0
    with pytest.raises(model.ModelError, match="0 V and above"):
        model.replica_bias([-0.1], *law, body, temp_volt)


def synthetic_sweep(r_chain, vth, beta, slope, body=1.13, temp_volt=0.025865):
    vdd = np.linspace(0.0, model.SUPPLY_STOP, round(model.SUPPLY_STOP / model.SUPPLY_STEP) + 1)
    bias = model.replica_bias(vdd, r_chain, vth, beta, slope, body, temp_volt)
    return {"vdd": vdd, "bias": bias, "supply": (vdd - bias) / r_chain}


def test_replica_fit_recovers_known_parameters():
    truth = {"r_chain": 18.7e3, "replica_vth": 0.41, "replica_beta": 0.033, "replica_slope": 1.18}
    fit = model.fit_replica(synthetic_sweep(*truth.values()), 1.13, 0.025865)
    for name, value in truth.items():
        assert fit[name] == pytest.approx(value, rel=1e-4), name
    assert fit["replica_error_mv"] < 1e-3


def test_replica_fit_refuses_a_bias_it_cannot_follow():
    # a step of 3 mV in BIAS above VDD = 0.8 V is beyond any smooth law within 1 mV
    sweep = synthetic_sweep(18.7e3, 0.41, 0.033, 1.18)
    sweep["bias"] = sweep["bias"] + np.where(sweep["vdd"] > 0.8, 3e-3, 0.0)
    with pytest.raises(model.ModelError, match="misses the extracted BIAS"):
        model.fit_replica(sweep, 1.13, 0.025865)


@pytest.mark.parametrize("change, message", [
    ("short", "eight points or more"),
    ("nan", "not finite"),
    ("reversed", "not positive"),
])
def test_replica_fit_refuses_a_bad_sweep(change, message):
    sweep = synthetic_sweep(18.7e3, 0.41, 0.033, 1.18)
    if change == "short":
        sweep = {name: values[:5] for name, values in sweep.items()}
    elif change == "nan":
        sweep["bias"][100] = math.nan
    else:
        sweep["supply"] = -sweep["supply"]
    with pytest.raises(model.ModelError, match=message):
        model.fit_replica(sweep, 1.13, 0.025865)


def test_a_supply_point_off_the_sweep_fails():
    sweep = synthetic_sweep(18.7e3, 0.41, 0.033, 1.18)
    with pytest.raises(model.ModelError, match="no single point"):
        model.at_supply(sweep, 0.4975)


@pytest.fixture(scope="module")
def model_sweep(osdi, tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("replica")
    return model.supply_sweep(model.with_model(model.BIAS_DECK, "tt"), run_dir, osdi)


@pytest.mark.parametrize("vdd", [0.0, 0.5])
def test_compiled_replica_meets_the_extracted_reference(model_sweep, vdd):
    bias, supply = model.read_reference(REPLICA_TT)[vdd]
    ours, our_supply = model.at_supply(model_sweep, vdd)
    lines, misses = model.compare_bias([vdd], [ours], [bias])
    assert not misses, lines[0]
    assert our_supply * 1e6 == pytest.approx(supply, abs=0.1)


def test_replica_by_hand_agrees_with_the_compiled_model(model_sweep):
    (r_chain, vth, beta, slope), body, temp_volt = replica_card()
    vdd = 0.97

    # bisection on the current balance at BIAS: chain in, fingers out
    low, high = 0.0, vdd
    for _ in range(60):
        bias = (low + high) / 2
        fingers = model.channel_current(bias, bias, 0.0, vth, beta, slope, body, 0.0, temp_volt)
        if fingers > (vdd - bias) / r_chain:
            high = bias
        else:
            low = bias
    assert model.at_supply(model_sweep, vdd)[0] == pytest.approx(bias, abs=1e-6)
