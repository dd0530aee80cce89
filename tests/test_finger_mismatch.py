import math

import numpy as np
import pytest

from bench import spice
from mixer.analysis import finger_mismatch

CASES = spice.ROOT / "tests" / "cases"

# 20 seeds of the deck's 20 copies, 400 samples of each form
SEEDS = range(1, 21)
SAMPLES = 400

# a sigma from 400 samples has a standard error of 1 / sqrt(2 * 399) = 3.5 %, so three of
# them and a few percent for the linear estimate
ESTIMATE_TOLERANCE = 0.15


@pytest.fixture(scope="module")
def sampled(tmp_path_factory):
    return finger_mismatch.sample(SEEDS, tmp_path_factory.mktemp("finger_mismatch"))


def sigma(sampled, form):
    return finger_mismatch.spread(sampled[0][form])


# the three forms at fixed seeds

def test_every_form_holds_its_samples(sampled):
    assert {form: values.size for form, values in sampled[0].items()} == {
        "instance": SAMPLES, "fingers": SAMPLES, "single": SAMPLES}


def test_a_seed_repeats(tmp_path):
    first = finger_mismatch.run_seed(7, tmp_path / "first")[0]
    second = finger_mismatch.run_seed(7, tmp_path / "second")[0]
    other = finger_mismatch.run_seed(8, tmp_path / "other")[0]
    for form in finger_mismatch.FORMS:
        assert np.array_equal(first[form], second[form])
        assert not np.array_equal(first[form], other[form])


def test_six_separate_fingers_follow_the_square_root(sampled):
    ratio = sigma(sampled, "single") / sigma(sampled, "fingers")
    assert finger_mismatch.follows(ratio, SAMPLES), ratio


def test_one_instance_of_six_fingers_does_not(sampled):
    ratio = sigma(sampled, "single") / sigma(sampled, "instance")
    low, _ = finger_mismatch.band(SAMPLES)
    assert ratio < low, ratio


def test_single_finger_against_the_hand_calculation(sampled):
    probes, steps = sampled[1], sampled[2]
    nominal = probes["nominal"]
    gm_over_i = (probes["gate"] - nominal) / steps["gate_step"] / nominal
    length_slope = (probes["length"] - nominal) / steps["length_step"] / nominal

    # delvto 3.9 mV and factuo 0.5 % over sqrt(W L) of one 5 x 0.13 um finger, and the
    # length offset of 2 nm; the width offset of 4 nm moves 5 um by less than 0.1 %
    threshold = 3.9e-3 / math.sqrt(5 * 0.13) * gm_over_i
    mobility = 5e-3 / math.sqrt(5 * 0.13)
    length = 2e-9 * length_slope
    hand = math.sqrt(threshold ** 2 + mobility ** 2 + length ** 2)

    assert 8 < gm_over_i < 12
    assert sigma(sampled, "single") == pytest.approx(hand, rel=ESTIMATE_TOLERANCE)


def test_instance_keeps_the_length_offset_of_one_finger(sampled):
    estimated = finger_mismatch.estimate(sampled[1], sampled[2])
    assert sigma(sampled, "instance") == pytest.approx(estimated["instance"], rel=ESTIMATE_TOLERANCE)
    assert sigma(sampled, "fingers") == pytest.approx(estimated["fingers"], rel=ESTIMATE_TOLERANCE)


# arithmetic of the runner

def test_spread_by_hand():
    assert finger_mismatch.spread([1.0, 2.0, 3.0]) == pytest.approx(0.5)


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan], [-1.0, -2.0], [[1.0, 2.0]]])
def test_spread_refuses(values):
    with pytest.raises(ValueError):
        finger_mismatch.spread(values)


def test_estimate_by_hand():
    probes = {"nominal": 1e-6, "gate": 1.01e-6, "length": 1.01e-6, "width": 1e-6}
    steps = {"gate_step": 1e-3, "length_step": 1e-9, "width_step": 1e-8}
    estimated = finger_mismatch.estimate(probes, steps)

    # gm/I = 10 / V, so delvto gives 4.837 %, factuo 0.620 % and the length 2 %
    assert estimated["gm_over_i"] == pytest.approx(10.0)
    assert estimated["threshold"] == pytest.approx(0.048374, rel=1e-4)
    assert estimated["single"] == pytest.approx(0.052711, rel=1e-4)
    assert estimated["fingers"] == pytest.approx(0.021519, rel=1e-4)
    assert estimated["instance"] == pytest.approx(0.028221, rel=1e-4)


def test_band_by_hand():
    assert finger_mismatch.band(400) == pytest.approx((2.1079, 2.8464), abs=1e-4)


@pytest.mark.parametrize("offset, inside", [(-1e-3, False), (1e-3, True)])
def test_just_past_the_low_edge(offset, inside):
    low, _ = finger_mismatch.band(SAMPLES)
    assert finger_mismatch.follows(low + offset, SAMPLES) is inside


@pytest.mark.parametrize("offset, inside", [(1e-3, False), (-1e-3, True)])
def test_just_past_the_high_edge(offset, inside):
    _, high = finger_mismatch.band(SAMPLES)
    assert finger_mismatch.follows(high + offset, SAMPLES) is inside


def test_band_needs_two_samples():
    with pytest.raises(ValueError):
        finger_mismatch.band(1)


# printed output

def printed(copies=None, probes=None, steps=None):
    copies = copies or {form: [1, 2] for form in finger_mismatch.FORMS}
    lines = [f"v.xcopy{copy}.x{form}.vsense#branch = {1e-6 * (1 + copy / 100):.6e}"
             for form, numbers in copies.items() for copy in numbers]
    probes = probes or {name: 1e-6 for name in finger_mismatch.PROBES}
    lines += [f"vprobe_{name}#branch = {value:.6e}" for name, value in probes.items()]
    steps = steps or {"gate_step": 1e-3, "length_step": 1e-9, "width_step": 1e-8}
    lines += [f"{name} = {value:.6e}" for name, value in steps.items()]
    return "\n".join(["vdrain#branch = -2.1e-04", *lines, "xcopy1.xsingle.d = 1.0e-03"]) + "\n"


def test_parse_reads_every_copy():
    currents, probes, steps = finger_mismatch.parse(printed())
    assert currents["single"] == pytest.approx([1.01e-6, 1.02e-6])
    assert probes["gate"] == 1e-6 and steps["length_step"] == 1e-9


@pytest.mark.parametrize("output", [
    "",
    "no. of data rows : 1\n",
    printed().replace("1.010000e-06", "1.01oe-06", 1),
    printed().replace("vprobe_width#branch = 1.000000e-06", "vprobe_width#branch = nan"),
    printed().replace("vprobe_length", "vprobe_lenght"),
    printed().replace("width_step = 1.000000e-08\n", ""),
    printed() + "v.xcopy2.xsingle.vsense#branch = 1.0e-06\n",
    printed() + "v.xcopy1.xother.vsense#branch = 1.0e-06\n",
    printed().replace("v.xcopy2.xfingers.vsense#branch = 1.020000e-06", "v.xcopy2.xfingers.vsense#branch = -1.020000e-06"),
    printed(copies={"instance": [1, 2], "fingers": [1, 2], "single": [1]}),
    printed(copies={"instance": [1], "fingers": [1, 2], "single": [1, 2]}),
    printed(copies={form: [2, 3] for form in finger_mismatch.FORMS}),
], ids=["empty", "nothing printed", "garbled number", "nan", "unknown probe", "missing step",
        "copy twice", "unknown form", "negative current", "single short", "instance short",
        "no first copy"])
def test_parse_refuses(output):
    with pytest.raises(spice.SpiceError):
        finger_mismatch.parse(output)


@pytest.mark.parametrize("counts", [(2, 3), (3, 2)])
def test_report_refuses_unequal_counts(counts):
    currents = {"instance": np.linspace(1, 2, counts[0]), "fingers": np.linspace(1, 2, counts[1]),
                "single": np.linspace(1, 2, counts[0])}
    probes = {"nominal": 1e-6, "gate": 1.01e-6, "length": 1.01e-6, "width": 1e-6}
    steps = {"gate_step": 1e-3, "length_step": 1e-9, "width_step": 1e-8}
    with pytest.raises(ValueError):
        finger_mismatch.report(currents, probes, steps)


# runs that cannot be read

def test_silent_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no current"):
        finger_mismatch.run_seed(1, tmp_path, CASES / "finger_mismatch" / "silent.sp")


def test_refused_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        finger_mismatch.run_seed(1, tmp_path, CASES / "analysis" / "broken.sp")


def test_probe_with_mismatch_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="moves with the seed"):
        finger_mismatch.sample([1, 2], tmp_path, source=CASES / "finger_mismatch" / "sampled_probe.sp")


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert finger_mismatch.main(["--seeds", "1", "--out", str(tmp_path / "runs")]) == 1
    assert "finger_mismatch:" in capsys.readouterr().err
