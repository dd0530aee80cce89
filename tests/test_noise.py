import math
import re

import numpy as np
import pytest

from bench import repeated, spice, tones
from mixer.analysis import ideal_noise, noise, noise_bench, post, switching

BOLTZMANN = 1.380649e-23
SOURCE = 4 * BOLTZMANN * 300.15 * 50
STEP = 40e-12
RECORD = 4e-6
GAIN = 0.7
STRETCH_LIMIT_DB = 12.0


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")


def reference(source=SOURCE, step=STEP, gain=GAIN):
    return gain ** 2 * 2 * source * noise.shaping(noise.F_RF, step)


def synthetic_run(folder, output_density, switch=3 * SOURCE, source=SOURCE, seed=1,
                  record=RECORD, step=STEP, scale=1.0):
    """A noise bench's run folder with white records of known densities and a gain of GAIN.

    Every record carries scale times its density, as when ngspice's generator drifts.
    """
    generator = np.random.default_rng(seed)
    folder.mkdir(parents=True, exist_ok=True)

    time = np.arange(0, 24e-9, 5e-12)
    emf = 0.02 * np.cos(2 * math.pi * noise.F_RF * time)
    write_columns(folder / "noise_gain.dat", {
        "time": time, "vsrc": emf, "vrf": 0.9 * emf,
        "vif": GAIN * 0.02 * np.cos(2 * math.pi * noise.F_IF * time + 0.3)})

    time = np.arange(0, record + step / 2, step)
    columns = {"time": time}
    for name, density in (("vif", output_density), ("sourcep", source), ("sourcen", source),
                          ("switchp", switch), ("switchn", switch)):
        columns[name] = generator.normal(0, math.sqrt(scale * density / (2 * step)), time.size)
    write_columns(folder / "noise.dat", columns)
    (folder / "noise_densities.txt").write_text(
        f"nt {step:g}\nswitch_density {switch:.6g}\nsource_density {source:.6g}\n")
    return folder


# estimator

def test_welch_density_of_white_noise():
    generator = np.random.default_rng(7)
    values = generator.normal(0, math.sqrt(1e-18 / (2 * STEP)), 400_000)
    frequencies, density = noise.welch_density(values, STEP, noise.SEGMENT)
    assert frequencies[1] == pytest.approx(1 / noise.SEGMENT)
    assert density[1:-1].mean() == pytest.approx(1e-18, rel=0.01)


def test_welch_density_of_a_tone_holds_its_power():
    time = np.arange(0, 4e-6, STEP)
    values = 1e-3 * np.cos(2 * math.pi * 200e6 * time)
    frequencies, density = noise.welch_density(values, STEP, noise.SEGMENT)
    power = np.sum(density) * frequencies[1]
    assert power == pytest.approx(0.5e-6, rel=0.01)


def test_band_density_is_the_band_mean():
    time = np.arange(0, 4e-6, STEP)
    values = 1e-3 * np.cos(2 * math.pi * 700e6 * time)
    assert noise.band_density(values, STEP, noise.F_IF, noise.BAND_HALF_WIDTH) < 1e-25


def test_band_narrower_than_four_bins_is_refused():
    values = np.zeros(10_000)
    with pytest.raises(tones.ToneError, match="bins"):
        noise.band_density(values, STEP, noise.F_IF, 10e6)


def test_shaping_of_linear_interpolation():
    # a triangle of one step on each side has the transform sinc^2, so the power falls as sinc^4
    assert noise.shaping(0.0, STEP) == 1.0
    assert noise.shaping(1 / (2 * STEP), STEP) == pytest.approx((2 / math.pi) ** 4)
    assert noise.shaping(noise.F_RF, STEP) == pytest.approx(0.9742, abs=1e-4)


def test_uneven_record_is_refused():
    with pytest.raises(tones.ToneError, match="evenly"):
        noise.uniform_step(np.array([0.0, 1.0, 2.0, 3.5]))


# the figure by hand

def test_noise_figure_by_hand():
    # both halves at 4kT 50 and a gain of 0.7 give 2 x 8.288e-19 x 0.49 x 0.974 at the if
    assert reference() == pytest.approx(7.911e-19, rel=1e-3)
    assert noise.noise_figure(2 * reference(), GAIN, SOURCE, STEP) == pytest.approx(2.0)


@pytest.mark.parametrize("offset_db, above", [(0.02, True), (-0.02, False)])
def test_output_density_just_past_the_stretch_limit(offset_db, above):
    density = reference() * 10 ** ((STRETCH_LIMIT_DB + offset_db) / 10)
    figure = 10 * math.log10(noise.noise_figure(density, GAIN, SOURCE, STEP))
    assert figure == pytest.approx(STRETCH_LIMIT_DB + offset_db, abs=1e-9)
    assert (figure > STRETCH_LIMIT_DB) is above


@pytest.mark.parametrize("name, value", [("output density", 0.0), ("gain", math.nan),
                                          ("source density", -1e-19), ("step", 0.0)])
def test_noise_figure_refuses_a_bad_input(name, value):
    inputs = {"output density": 1e-18, "gain": GAIN, "source density": SOURCE, "step": STEP}
    inputs[name] = value
    with pytest.raises(tones.ToneError, match=name):
        noise.noise_figure(*inputs.values())


# the post script on synthetic runs

@pytest.mark.parametrize("switch", [3 * SOURCE, SOURCE / 3], ids=["switch_above", "switch_below"])
def test_post_reads_known_densities(tmp_path, switch):
    expected_db = 9.4
    synthetic_run(tmp_path, reference() * 10 ** (expected_db / 10), switch=switch)
    figures = noise_bench.measure([tmp_path])
    assert figures["gain_emf_db"] == pytest.approx(20 * math.log10(GAIN), abs=1e-3)
    assert figures["switch_ohm"] == pytest.approx(50 * switch / SOURCE, rel=1e-5)
    assert figures["nf_ssb_db"] == pytest.approx(expected_db, abs=0.4)


def test_common_drift_of_the_generator_cancels(tmp_path):
    density = reference() * 10 ** 0.94
    plain = noise_bench.measure([synthetic_run(tmp_path / "plain", density, seed=3)])
    drifted = noise_bench.measure([synthetic_run(tmp_path / "drifted", density, seed=3,
                                                 scale=1.06)])
    assert drifted["source_scale"] == pytest.approx(1.06 * plain["source_scale"], rel=1e-9)
    assert drifted["nf_ssb_db"] == pytest.approx(plain["nf_ssb_db"], abs=1e-9)


# the two halves differ by about 0.5 % over the record, so the cases stand 2 % from the limit
@pytest.mark.parametrize("scale, refused", [(1.23, False), (1.27, True), (0.77, False),
                                            (0.73, True)])
def test_source_far_from_its_setting_fails(tmp_path, scale, refused):
    folder = synthetic_run(tmp_path, 5e-18)
    realised = noise.source_density(
        tones.read_waveform(folder / "noise.dat")["sourcep"][1:], STEP)
    (folder / "noise_densities.txt").write_text(
        f"nt {STEP:g}\nswitch_density {3 * SOURCE:.6g}\n"
        f"source_density {realised / scale:.6g}\n")
    if refused:
        with pytest.raises(tones.ToneError, match="sourcep carries"):
            noise_bench.measure([folder])
    else:
        assert math.isfinite(noise_bench.measure([folder])["nf_ssb_db"])


@pytest.mark.parametrize("stale", ["noise.dat", "noise_gain.dat", "noise_densities.txt"])
def test_missing_record_fails(tmp_path, stale):
    synthetic_run(tmp_path, 5e-18, record=0.5e-6)
    (tmp_path / stale).unlink()
    with pytest.raises(tones.ToneError, match="cannot read"):
        noise_bench.measure([tmp_path])


def test_garbled_record_fails(tmp_path):
    synthetic_run(tmp_path, 5e-18, record=0.5e-6)
    lines = (tmp_path / "noise.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "noise.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(tones.ToneError, match="not a number"):
        noise_bench.measure([tmp_path])


@pytest.mark.parametrize("text, match", [
    ("nt 4e-11\nswitch_density 2.5e-18\n", "no source_density"),
    ("nt 4e-11\nswitch_density 2.5e-18\nsource_density 8.3e-19 V2/Hz\n", "name value"),
    ("nt 4e-11\nswitch_density 2.5e-18\nsource_density eight\n", "not a number"),
    ("nt 4e-11\nswitch_density 2.5e-18\nsource_density -8.3e-19\n", "positive"),
    ("nt 4e-11\nnt 4e-11\nswitch_density 2.5e-18\nsource_density 8.3e-19\n", "twice"),
    (f"nt {STEP:g}\nswitch_density {3 * SOURCE:.6g}\nsource_density {SOURCE / 2:.6g}\n",
     "sourcep carries"),
    (f"nt 2e-11\nswitch_density {3 * SOURCE:.6g}\nsource_density {SOURCE:.6g}\n", "trnoise step"),
])
def test_bad_densities_fail(tmp_path, text, match):
    synthetic_run(tmp_path, 5e-18, record=0.5e-6)
    (tmp_path / "noise_densities.txt").write_text(text)
    with pytest.raises(tones.ToneError, match=match):
        noise_bench.measure([tmp_path])


def test_transfer_post_exits_non_zero_on_a_missing_record(tmp_path, capsys):
    assert post.main(["post", "noise_transfer", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


# second method: the ideal quad with square drive into a negligible load

@pytest.fixture(scope="module")
def ideal_runs(tmp_path_factory):
    return ideal_noise.run_all(tmp_path_factory.mktemp("ideal_noise"))


@pytest.mark.parametrize("resistance", ideal_noise.SERIES_RESISTANCES)
def test_ideal_quad_gives_its_noise_factor(ideal_runs, resistance):
    figures = ideal_runs[resistance]
    expected = 10 * math.log10(noise.ideal_factor(resistance))
    assert figures["gain_emf_db"] == pytest.approx(20 * math.log10(2 / math.pi), abs=0.01)
    assert abs(figures["nf_ssb_db"] - expected) <= ideal_noise.TOLERANCE_DB


# the transfer bench

def transfer_run(folder, amplitudes, switch=3 * SOURCE):
    """A transfer bench's run folder whose IF holds the given amplitudes at the tones' IF frequencies."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, 403e-9, 10e-12)
    vif = 0.02 * np.cos(2 * math.pi * noise.F_LO * time)
    for (_, _, output), amplitude in zip(noise.TRANSFER_TONES, amplitudes):
        vif += amplitude * np.cos(2 * math.pi * output * time + 1.0)
    write_columns(folder / "noise_transfer.dat", {"time": time, "vif": vif})
    (folder / "noise_densities.txt").write_text(
        f"nt {STEP:g}\nswitch_density {switch:.6g}\nsource_density {SOURCE:.6g}\n")
    return folder


@pytest.mark.parametrize("image", [0.6e-3, 0.8e-3], ids=["image_below", "image_above"])
def test_transfer_of_known_tones(tmp_path, image):
    amplitudes = [0.7e-3, image, 0.07e-3, 0.05e-3, 0.007e-3, 0.005e-3]
    figures = noise.transfer(transfer_run(tmp_path, amplitudes))
    weights = (np.array(amplitudes) / amplitudes[0]) ** 2
    assert figures["nf_transfer_db"] == pytest.approx(10 * math.log10(4 * weights.sum()), abs=1e-4)
    assert figures["image_db"] == pytest.approx(20 * math.log10(image / 0.7e-3), abs=1e-4)
    assert figures["harmonic3_db"] == pytest.approx(10 * math.log10(weights[2] + weights[3]),
                                                    abs=1e-3)
    assert figures["probe_gain_db"] == pytest.approx(20 * math.log10(0.7), abs=1e-4)

    # the noise bench reads each band at its sinc^4 density, against the rf's
    shaped = [noise.shaping(k * noise.F_LO + sign * output, STEP) / noise.shaping(noise.F_RF, STEP)
              for k, sign, output in noise.TRANSFER_TONES]
    assert figures["nf_trnoise_db"] == pytest.approx(
        10 * math.log10(4 * np.dot(weights, shaped)), abs=1e-4)


def test_transfer_with_a_missing_record_fails(tmp_path):
    folder = transfer_run(tmp_path, [0.7e-3] * 6)
    (folder / "noise_transfer.dat").unlink()
    with pytest.raises(tones.ToneError, match="cannot read"):
        noise.transfer(folder)


def test_transfer_with_a_garbled_record_fails(tmp_path):
    folder = transfer_run(tmp_path, [0.7e-3] * 6)
    lines = (folder / "noise_transfer.dat").read_text().splitlines()
    lines[50] = lines[50] + " 1.0"
    (folder / "noise_transfer.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(tones.ToneError, match="fields"):
        noise.transfer(folder)


def test_transfer_bench_uses_the_noise_bench_step():
    steps = [re.search(r"\bnt=(\S+)", (spice.ROOT / "mixer" / deck).read_text()).group(1)
             for deck in ("noise.sp", "noise_transfer.sp")]
    assert steps[0] == steps[1]


# the spread of repeated runs

@pytest.mark.parametrize("figures", [[9.4, 9.7, 9.6], [9.7, 9.4, 9.6]])
def test_spread_of_runs(figures):
    width, deviation = repeated.spread(figures)
    assert width == pytest.approx(0.3)
    assert deviation == pytest.approx(0.15275, abs=1e-5)


@pytest.mark.parametrize("figures", [[9.4], [9.4, math.nan]])
def test_spread_needs_two_finite_figures(figures):
    with pytest.raises(ValueError):
        repeated.spread(figures)


# the switch density by hand

def test_switch_noise_resistance_is_one_over_its_conductance(corners, tmp_path):
    sweep = corners["tt"]
    gate = sweep.b_lo + switching.A_LO
    g_on = float(np.interp(gate, sweep.gate_voltage, sweep.conductance))
    deck = tmp_path / "switch_noise.sp"
    deck.write_text("\n".join([
        "one mixer_core switch at v_ds = 0, gate at the lo peak", *spice.model_lines("tt"),
        f"vgate gate 0 dc {gate:.6f}",
        "xswitch drain gate 0 0 sg13_lv_nmos w=30u l=0.13u ng=6 m=1",
        "iswitch 0 drain dc 0 ac 1",
        ".control", "noise v(drain) iswitch lin 1 1.57542g 1.57542g",
        "let switch_ohm = onoise_spectrum^2 / (4 * 1.380649e-23 * 300.15)", "print switch_ohm",
        ".endc", ".end"]) + "\n")
    ohm = spice.printed(spice.run(deck, tmp_path, models=True), ["switch_ohm"])["switch_ohm"]

    # the channel's thermal noise at v_ds = 0 is 4kT g_ds0, so its noise resistance is 1 / g_on
    assert 1 / g_on == pytest.approx(165, abs=5)
    assert ohm * g_on == pytest.approx(1.0, abs=0.1)


def test_noise_benches_size_their_switch_as_drawn():
    # the schematic draws M1 one instance per finger, and the benches as one instance
    # of the same width, length and finger count
    netlist = (spice.ROOT / "build" / "spice" / "mixer_core.spice").read_text()
    fingers = re.findall(r"^XM1(?:\[\d+\])? \S+ \S+ \S+ \S+ sg13_lv_nmos w=(\S+)u l=(\S+) ng=(\d+) ",
                         netlist, re.MULTILINE)
    assert fingers, "no XM1 line in build/spice/mixer_core.spice"
    assert len({length for _, length, _ in fingers}) == 1
    drawn = (sum(float(width) for width, _, _ in fingers), fingers[0][1],
             sum(int(count) for _, _, count in fingers))
    for deck in ("noise.sp", "noise_transfer.sp"):
        bench = re.search(r"^xswitch drain gate 0 0 sg13_lv_nmos w=(\S+)u l=(\S+) ng=(\d+) ",
                          (spice.ROOT / "mixer" / deck).read_text(), re.MULTILINE)
        assert bench, deck
        assert (float(bench.group(1)), bench.group(2), int(bench.group(3))) == drawn, deck


# the command that runs the noise bench

def test_bench_deck_takes_signoff_files_and_its_record_last(tmp_path):
    text = noise_bench.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice", 2e-6)
    lines = text.splitlines()
    assert lines[0] == (spice.ROOT / "mixer" / "noise.sp").read_text().splitlines()[0]
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}",
                          f".include {tmp_path / 'cells.spice'}"]
    assert f".include {spice.ROOT / 'mixer' / 'noise_control.sp'}" in lines
    assert lines[-2:] == [".param tnoise=2e-06", ".end"]


def test_bench_joins_its_runs(tmp_path):
    density = reference() * 10 ** 0.94
    first = synthetic_run(tmp_path / "noise_1", density, seed=5, record=2e-6)
    second = synthetic_run(tmp_path / "noise_2", 2 * density, seed=6, record=2e-6)
    figures = noise_bench.measure([first, second])
    assert figures["record_ns"] == pytest.approx(2 * 1998, abs=1)
    assert figures["nf_ssb_db"] == pytest.approx(9.4 + 10 * math.log10(1.5), abs=0.3)


def test_bench_refuses_runs_that_drew_the_same_noise(tmp_path):
    first = synthetic_run(tmp_path / "noise_1", 5e-18, seed=5, record=1e-6)
    second = synthetic_run(tmp_path / "noise_2", 5e-18, seed=5, record=1e-6)
    with pytest.raises(tones.ToneError, match="same noise"):
        noise_bench.measure([first, second])


def test_bench_refuses_runs_of_other_densities(tmp_path):
    first = synthetic_run(tmp_path / "noise_1", 5e-18, seed=5, record=1e-6)
    second = synthetic_run(tmp_path / "noise_2", 5e-18, seed=6, record=1e-6, switch=2 * SOURCE)
    with pytest.raises(tones.ToneError, match="different densities"):
        noise_bench.measure([first, second])


def test_bench_outside_signoff_fails(capsys):
    assert noise_bench.main({}) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_with_a_missing_netlist_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TNOISE": "1e-9"}
    assert noise_bench.main(environment) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_bench_runs_the_short_record_unless_told(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                   "SIGNOFF_DIR": str(tmp_path)}
    assert noise_bench.main(environment) == 1
    for index in (1, 2):
        assert (tmp_path / f"noise_{index}" / "noise.sp").read_text().splitlines()[-2] == \
            ".param tnoise=2.5e-07"


def test_figure_of_record_keeps_the_long_record():
    makefile = (spice.ROOT / "Makefile").read_text()
    assert re.search(r"^NOISE_RECORDS \?= 6e-6$", makefile, re.MULTILINE)
    assert noise_bench.RECORD == 0.5e-6


def test_a_noise_run_starts_without_the_last_run_records(tmp_path):
    folder = tmp_path / "noise_1"
    folder.mkdir()
    for name in (*noise.WRITTEN, "noise.sp"):
        (folder / name).write_text("old\n")
    assert noise.clear_run(folder) == folder
    assert sorted(path.name for path in folder.iterdir()) == ["noise.sp"]
    assert noise.clear_run(tmp_path / "new").is_dir()
