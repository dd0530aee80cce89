import dataclasses
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from bench import yields
from bench.yields import YieldError
from mixer.analysis.mismatch_yield import STUDY

CASES = Path(__file__).parent / "cases" / "yields"
CONFIG = yields.configuration(STUDY.config)
TIMES = STUDY.times
ROWS = {row["name"]: row for row in CONFIG["rows"]}
CORNERS = CONFIG["corners"]


def post_text(figures):
    return "".join(f"{name} = {value:.4f}\n" for name, value in figures.items())


def write_run(folder, text=None, log="run_ok.txt"):
    folder.mkdir(parents=True)
    shutil.copy(CASES / log, folder / "run.log")
    if text is not None:
        (folder / "post.log").write_text(text)


def write_part(out, bench, corner, samples, values, nominal=True):
    """A signoff out folder of one bench and corner; values maps a figure to one value a sample
    and is used for the nominal run as well."""
    base = out / "spec" / bench
    names = [(f"{corner}_sample_{sample}", sample - 1) for sample in range(1, samples + 1)]
    if nominal:
        names.append((corner, 0))
    for name, index in names:
        write_run(base / name, post_text({figure: column[index]
                                          for figure, column in values.items()}))
    return base


def printed(bench, corner, values, failed=0, samples=None):
    """signoff's summary lines in the form it prints them."""
    samples = samples or len(next(iter(values.values())))
    nominal = ", ".join(f"{name}={column[0]:.5g}" for name, column in values.items())
    if failed:
        spread = f"{failed} of {samples} runs failed: the post of bench {bench} exited with 1"
    else:
        spread = ", ".join(f"{name}={min(column):.5g}..{max(column):.5g}"
                           f"(sigma {np.std(column, ddof=1):.3g})" for name, column in values.items())
    rows = ""
    for row in CONFIG["rows"]:
        if row["bench"] == bench and row["statistic"] == "3sigma" and not failed:
            column = np.array(values[row["figure"]])
            low, high = (column.mean() + k * column.std(ddof=1) for k in (-3, 3))
            rows += (f"row {row['name']}, met: {high:.7g} {row['unit']} at {corner}, 3sigma of "
                     f"{samples} samples; 2 values from {low:.5g} to {high:.5g}\n")
    lines = f"{bench} {corner}: {nominal}\n" if CONFIG["nominal"][bench] else ""
    return lines + f"{bench} {corner} mismatch: {spread}\n{rows}"


# limits of single samples

@pytest.mark.parametrize("name, value, expected", [
    ("conversion_gain", -5.999, True), ("conversion_gain", -6.0, True),
    ("conversion_gain", -6.001, False),
    ("lo_leakage", -40.001, True), ("lo_leakage", -40.0, True), ("lo_leakage", -39.999, False),
    ("if_offset", 9.999, True), ("if_offset", 10.001, False),
    ("if_offset", -9.999, True), ("if_offset", -10.001, False),
])
def test_sample_against_the_limit(name, value, expected):
    assert yields.meets(value, ROWS[name]) is expected


def spread(mean, sigma, count=200):
    """count values with exactly this mean and sample sigma."""
    base = np.linspace(-1, 1, count)
    base = (base - base.mean()) / base.std(ddof=1)
    return list(mean + sigma * base)


@pytest.mark.parametrize("mean, sigma, expected", [
    (1.0, 2.997, True), (1.0, 3.003, False), (-1.0, 2.997, True), (-1.0, 3.003, False),
])
def test_if_offset_three_sigma_on_both_sides(mean, sigma, expected):
    result = yields.three_sigma(spread(mean, sigma), ROWS["if_offset"])
    assert result["value"] == pytest.approx(abs(mean) + 3 * sigma)
    assert result["met"] is expected


@pytest.mark.parametrize("mean, expected", [(-49.01, True), (-48.99, False)])
def test_lo_leakage_three_sigma(mean, expected):
    result = yields.three_sigma(spread(mean, 3.0), ROWS["lo_leakage"])
    assert result["value"] == pytest.approx(mean + 9.0)
    assert result["met"] is expected


def test_three_sigma_against_a_min():
    row = {**ROWS["conversion_gain"], "statistic": "3sigma"}
    assert yields.three_sigma(spread(-3.0, 0.999), row)["met"] is True
    assert yields.three_sigma(spread(-3.0, 1.001), row)["met"] is False


def test_three_sigma_refuses_asymmetric_limits():
    with pytest.raises(YieldError, match="not symmetric"):
        yields.three_sigma([1.0, 2.0], {**ROWS["if_offset"], "min": -5})


def test_three_sigma_of_one_sample_refuses():
    with pytest.raises(YieldError, match="no sigma"):
        yields.three_sigma([1.0], ROWS["lo_leakage"])


# worst sample and worst corner

@pytest.mark.parametrize("name, value, expected", [
    ("conversion_gain", -2.5, 3.5), ("conversion_gain", -6.5, -0.5),
    ("lo_leakage", -75.0, 35.0), ("lo_leakage", -39.0, -1.0),
    ("if_offset", 0.5, 9.5), ("if_offset", -0.5, 9.5), ("if_offset", -10.5, -0.5),
])
def test_margin_to_the_nearest_limit(name, value, expected):
    assert yields.margin(value, ROWS[name]) == pytest.approx(expected)


@pytest.mark.parametrize("values, sample", [([-2.4, -2.7, -2.5], 2), ([-2.7, -2.4, -2.5], 1),
                                            ([-2.5, -2.4, -2.7], 3)])
def test_worst_sample_in_any_order(values, sample):
    found = yields.row_yield(ROWS["conversion_gain"], [{"gain_db": value} for value in values])
    assert found["worst"]["sample"] == sample
    assert found["worst"]["value"] == -2.7
    assert found["worst"]["margin"] == pytest.approx(3.3)


def test_worst_sample_of_a_two_sided_row():
    runs = [{"if_offset_mv": value} for value in (0.3, -0.6, 0.5)]
    found = yields.row_yield(ROWS["if_offset"], runs)
    assert (found["worst"]["sample"], found["worst"]["margin"]) == (2, pytest.approx(9.4))


def test_a_failed_run_is_the_worst_sample():
    runs = [{"gain_db": -7.0}, {"failed": "post: no fit"}, {"gain_db": -2.0}]
    found = yields.row_yield(ROWS["conversion_gain"], runs)
    assert found["worst"] == {"sample": 2, "value": None, "margin": -math.inf}
    assert found["met"] == 1


def counted(met, margin=1.0):
    return {"met": met, "samples": 200, "worst": {"sample": 1, "value": 0.0, "margin": margin}}


@pytest.mark.parametrize("first, second, worst", [
    (199, 200, "mos_tt"), (200, 199, "mos_ss"), (150, 150, "mos_tt"),
])
def test_worst_corner_in_both_orders(first, second, worst):
    results = {"mos_tt": counted(first), "mos_ss": counted(second), "mos_ff": counted(200)}
    assert yields.worst_corner(results, CORNERS) == worst


@pytest.mark.parametrize("first, second, worst", [
    (1.48, 1.52, "mos_tt"), (1.52, 1.48, "mos_ss"),
])
def test_equal_yields_go_to_the_worst_sample(first, second, worst):
    results = {"mos_tt": counted(200, first), "mos_ss": counted(200, second),
               "mos_ff": counted(200, 2.0)}
    assert yields.worst_corner(results, CORNERS) == worst
    assert yields.worst_corner(results, list(reversed(CORNERS))) == worst


def test_lower_yield_outranks_a_nearer_worst_sample():
    results = {"mos_tt": counted(200, 0.01), "mos_ss": counted(199, -0.5), "mos_ff": counted(198, 3.0)}
    assert yields.worst_corner(results, CORNERS) == "mos_ff"


def test_exact_tie_goes_to_the_configuration_order():
    results = {"mos_fs": counted(190), "mos_ss": counted(190), "mos_tt": counted(200)}
    assert yields.worst_corner(results, CORNERS) == "mos_ss"
    assert yields.worst_corner(results, list(reversed(CORNERS))) == "mos_fs"


def test_worst_corner_of_nothing():
    assert yields.worst_corner({}, CORNERS) is None


# one run folder

FIGURES = ["p1db_dbm"]


def test_a_run_gives_its_figure(tmp_path):
    write_run(tmp_path / "run", (CASES / "post_compression.txt").read_text())
    assert yields.read_run(tmp_path / "run", FIGURES) == {"p1db_dbm": -7.9312}


def test_a_refused_run_is_a_failed_run(tmp_path):
    write_run(tmp_path / "run", (CASES / "post_refused.txt").read_text())
    run = yields.read_run(tmp_path / "run", FIGURES)
    assert run == {"failed": "compression: no compression found in range: the gain falls at "
                             "most 0.912 dB up to -10 dBm"}


def test_a_simulator_error_is_a_failed_run(tmp_path):
    write_run(tmp_path / "run", log="run_simulator_error.txt")
    run = yields.read_run(tmp_path / "run", FIGURES)
    assert run["failed"].startswith("ngspice: Error: Transient iteration limit reached")


@pytest.mark.parametrize("case, message", [
    ("post_garbled.txt", "cannot read p1db_dbm"),
    ("post_twice.txt", "printed twice"),
    ("post_traceback.txt", "no figure of p1db_dbm and no refusal"),
])
def test_a_bad_record_fails(tmp_path, case, message):
    write_run(tmp_path / "run", (CASES / case).read_text())
    with pytest.raises(YieldError, match=message):
        yields.read_run(tmp_path / "run", FIGURES)


def test_an_infinite_figure_fails(tmp_path):
    write_run(tmp_path / "run", "p1db_dbm = 1e999\n")
    with pytest.raises(YieldError, match="cannot read"):
        yields.read_run(tmp_path / "run", FIGURES)


def test_one_of_two_figures_fails(tmp_path):
    write_run(tmp_path / "run", "if_offset_mv = 0.0123\n")
    with pytest.raises(YieldError, match="lo_leakage_dbm missing"):
        yields.read_run(tmp_path / "run", ["if_offset_mv", "lo_leakage_dbm"])


def test_a_run_without_post_log_or_error_fails(tmp_path):
    write_run(tmp_path / "run")
    with pytest.raises(YieldError, match="no post.log"):
        yields.read_run(tmp_path / "run", FIGURES)


def test_a_run_without_run_log_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(YieldError, match="no run.log"):
        yields.read_run(tmp_path / "run", FIGURES)


def test_a_deck_print_is_read_from_run_log(tmp_path):
    write_run(tmp_path / "run")
    with open(tmp_path / "run" / "run.log", "a") as log:
        log.write("p1db_dbm = -8.25\n")
    assert yields.read_run(tmp_path / "run", FIGURES, post=False) == {"p1db_dbm": -8.25}


# one bench and corner

def gains(samples):
    return {"gain_db": [-2.58 + 0.001 * k for k in range(samples)]}


def test_a_part_is_read_whole(tmp_path):
    write_part(tmp_path, "conversion", "mos_ss", 5, gains(5))
    part = yields.read_part(tmp_path, "conversion", "mos_ss", ["gain_db"], 5, True)
    assert [run["gain_db"] for run in part["samples"]] == pytest.approx(gains(5)["gain_db"])
    assert part["nominal"] == {"gain_db": -2.58}


@pytest.mark.parametrize("samples, spoil, match", [
    (200, lambda base: shutil.rmtree(base / "mos_ss_sample_137"), "sample 137 has no run folder"),
    (200, lambda base: (base / "mos_ss_sample_64" / "post.log").write_text("gain_db = -2.5.8\n"),
     "sample 64: .*cannot read gain_db"),
    (3, lambda base: shutil.rmtree(base / "mos_ss"), "sample 0 has no run folder"),
], ids=["missing_sample", "garbled_sample", "missing_nominal"])
def test_a_spoiled_part_names_its_sample(tmp_path, samples, spoil, match):
    base = write_part(tmp_path, "conversion", "mos_ss", samples, gains(samples))
    spoil(base)
    with pytest.raises(YieldError, match=match):
        yields.read_part(tmp_path, "conversion", "mos_ss", ["gain_db"], samples, True)


def test_an_unexpected_run_folder_fails(tmp_path):
    write_part(tmp_path, "lo_only", "mos_ss", 3, {"if_offset_mv": [0.1, 0.2, 0.3]})
    with pytest.raises(YieldError, match="unexpected run folder mos_ss"):
        yields.read_part(tmp_path, "lo_only", "mos_ss", ["if_offset_mv"], 3, False)


def test_no_run_folders_fails(tmp_path):
    with pytest.raises(YieldError, match="no run folders"):
        yields.read_part(tmp_path, "conversion", "mos_ss", ["gain_db"], 3, True)


def test_a_refused_sample_misses_every_row_of_its_bench(tmp_path):
    values = {"if_offset_mv": [0.01] * 200, "lo_leakage_dbm": [-80.0] * 200}
    base = write_part(tmp_path, "lo_only", "mos_ff", 200, values, nominal=False)
    (base / "mos_ff_sample_42" / "post.log").write_text("post: lo_only: the record is empty\n")
    part = yields.read_part(tmp_path, "lo_only", "mos_ff", list(values), 200, False)
    for name in ("if_offset", "lo_leakage"):
        result = yields.row_yield(ROWS[name], part["samples"])
        assert (result["met"], result["samples"], result["failed"]) == (199, 200, [42])
        assert result["spread"] is None


# agreement with signoff's own summary

def test_summary_agrees(tmp_path):
    values = gains(200)
    write_part(tmp_path, "conversion", "mos_ss", 200, values)
    part = yields.read_part(tmp_path, "conversion", "mos_ss", ["gain_db"], 200, True)
    yields.check_printed(printed("conversion", "mos_ss", values), "conversion", "mos_ss", part,
                         ["gain_db"])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("-2.381", "-2.371"), "spans"),
    (lambda text: text.replace("conversion mos_ss mismatch", "conversion mos_tt mismatch"),
     "0 mismatch lines"),
    (lambda text: text.replace("conversion mos_ss: gain_db=-2.58", "conversion mos_ss: gain_db=-2.5"),
     "nominal gain_db"),
])
def test_summary_that_disagrees_fails(tmp_path, change, message):
    values = gains(200)
    write_part(tmp_path, "conversion", "mos_ss", 200, values)
    part = yields.read_part(tmp_path, "conversion", "mos_ss", ["gain_db"], 200, True)
    with pytest.raises(YieldError, match=message):
        yields.check_printed(change(printed("conversion", "mos_ss", values)), "conversion",
                             "mos_ss", part, ["gain_db"])


LO_ONLY = {"if_offset_mv": [0.0056, 0.0026, 0.0055], "lo_leakage_dbm": [-79.9103, -83.0919, -77.5187]}


def lo_only_part(tmp_path):
    write_part(tmp_path, "lo_only", "mos_ff", 3, LO_ONLY, nominal=False)
    return yields.read_part(tmp_path, "lo_only", "mos_ff", list(LO_ONLY), 3, False)


def test_three_sigma_agrees_with_signoff(tmp_path):
    text = printed("lo_only", "mos_ff", LO_ONLY)
    assert "2 values from -0.00054508 to 0.0096784" in text
    yields.check_printed(text, "lo_only", "mos_ff", lo_only_part(tmp_path), list(LO_ONLY),
                         CONFIG["rows"])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("to -71.786", "to -71.9"), "row lo_leakage spans"),
    (lambda text: text.replace("3sigma of 3", "3sigma of 4"), "over 3 samples, signoff printed .* over 4"),
    (lambda text: text.replace("row if_offset", "row if_offset_low"), "no three-sigma values"),
])
def test_three_sigma_that_disagrees_fails(tmp_path, change, message):
    with pytest.raises(YieldError, match=message):
        yields.check_printed(change(printed("lo_only", "mos_ff", LO_ONLY)), "lo_only", "mos_ff",
                             lo_only_part(tmp_path), list(LO_ONLY), CONFIG["rows"])


def test_summary_counts_the_failed_runs(tmp_path):
    values = gains(10)
    base = write_part(tmp_path, "conversion", "mos_ss", 10, values)
    (base / "mos_ss_sample_3" / "post.log").write_text("post: conversion: refused\n")
    part = yields.read_part(tmp_path, "conversion", "mos_ss", ["gain_db"], 10, True)
    yields.check_printed(printed("conversion", "mos_ss", values, failed=1), "conversion", "mos_ss",
                         part, ["gain_db"])
    with pytest.raises(YieldError, match="signoff counts 2 of 10"):
        yields.check_printed(printed("conversion", "mos_ss", values, failed=2), "conversion",
                             "mos_ss", part, ["gain_db"])
    with pytest.raises(YieldError, match="sample 3 gave no figure"):
        yields.check_printed(printed("conversion", "mos_ss", values), "conversion", "mos_ss",
                             part, ["gain_db"])


# run count and time

def test_run_count_of_the_configuration():
    # lo_only has no row without samples, so signoff gives it no nominal run
    assert CONFIG["nominal"] == {"conversion": True, "twotone": True, "compression": True,
                                 "lo_only": False}
    assert yields.run_count(CONFIG) == 3 * 5 * 201 + 5 * 200 == 4015


def test_estimate_arithmetic():
    times = {"extracted": {bench: (2.0, 10.0) for bench in CONFIG["benches"]}}
    # 201 runs on 5 cores are 41 waves, 200 runs are 40
    assert yields.part_seconds(CONFIG, "conversion", "extracted", 5, times=times) == 2 + 41 * 10
    assert yields.part_seconds(CONFIG, "lo_only", "extracted", 5, times=times) == 2 + 40 * 10
    assert yields.part_seconds(CONFIG, "lo_only", "extracted", 1, times=times) == 2 + 200 * 10
    parts = yields.plan(CONFIG, "extracted", times)
    assert len(parts) == 20
    assert yields.estimate(CONFIG, parts, "extracted", 5, times=times) == 20 * 2 + 15 * 410 + 5 * 400


def test_estimate_of_the_measured_times():
    parts = yields.plan(CONFIG, "extracted", TIMES)
    expected = sum(setup * 5 + math.ceil((200 + CONFIG["nominal"][bench]) / 5) * run * 5
                   for bench, (setup, run) in TIMES["extracted"].items())
    assert yields.estimate(CONFIG, parts, "extracted", 5, TIMES) == pytest.approx(expected)


def test_estimate_refuses_a_bench_without_a_time():
    with pytest.raises(YieldError, match="no measured time of bench twotone"):
        yields.part_seconds(CONFIG, "twotone", "extracted", 5, times={"extracted": {}})


def test_estimate_refuses_no_cores():
    with pytest.raises(YieldError):
        yields.part_seconds(CONFIG, "twotone", "extracted", 0, TIMES)


def test_plan_runs_one_corner_at_a_time_the_quickest_bench_first():
    order = yields.plan(CONFIG, "extracted", TIMES)
    assert order[:4] == [("lo_only", "mos_tt"), ("conversion", "mos_tt"),
                         ("compression", "mos_tt"), ("twotone", "mos_tt")]
    assert [corner for _, corner in order[::4]] == CORNERS


def test_duration():
    assert yields.duration(59 * 60) == "59 min"
    assert yields.duration(3 * 3600 + 7 * 60 + 20) == "3 h 07 min"


# resume

def record(bench, corner, samples=3, netlist="extracted"):
    figures = yields.figures_of(CONFIG, bench)
    runs = [{name: -1.0 for name in figures} for _ in range(samples)]
    return {"bench": bench, "corner": corner, "netlist": netlist, "samples_per_corner": samples,
            "revision": "abc1234", "cores": 5, "seconds": 60.0,
            "nominal": runs[0] if CONFIG["nominal"][bench] else None, "samples": runs}


def stored(root, bench, corner, content):
    folder = yields.part_folder("extracted", bench, corner, root)
    folder.mkdir(parents=True)
    (folder / yields.RESULTS).write_text(content if isinstance(content, str) else json.dumps(content))


def test_a_stored_part_is_skipped_and_a_half_done_one_is_not(tmp_path):
    stored(tmp_path, "conversion", "mos_tt", record("conversion", "mos_tt"))
    # a stopped run leaves its run folders without a results file
    write_part(yields.part_folder("extracted", "conversion", "mos_ss", tmp_path), "conversion",
               "mos_ss", 2, gains(2))
    found = yields.stored_parts(CONFIG, "extracted", samples=3, root=tmp_path)
    assert list(found) == [("conversion", "mos_tt")]


@pytest.mark.parametrize("content", [
    "{\"bench\": \"conversion\", ",
    record("conversion", "mos_tt", samples=2),
    record("conversion", "mos_tt", netlist="schematic"),
    record("conversion", "mos_ss"),
    {**record("conversion", "mos_tt"), "nominal": None},
    {**record("conversion", "mos_tt"), "samples": [{"gain_db": -1.0}, {"gain_db": None},
                                                    {"gain_db": -1.0}]},
])
def test_a_stored_part_that_does_not_fit_runs_again(tmp_path, content):
    stored(tmp_path, "conversion", "mos_tt", content)
    assert yields.stored_parts(CONFIG, "extracted", samples=3, root=tmp_path) == {}


def test_a_record_is_written_whole(tmp_path):
    path = tmp_path / "figures.json"
    yields.store(path, {"samples": [1, 2]})
    assert json.loads(path.read_text()) == {"samples": [1, 2]}
    assert not (tmp_path / "figures.json.partial").exists()


def test_run_part_stores_the_figures(tmp_path, monkeypatch):
    values = gains(4)

    def simulate(command):
        out = Path(command[command.index("--out") + 1])
        assert command[command.index("--samples") + 1] == "4" and "--schematic" not in command
        if out.exists():
            shutil.rmtree(out)
        base = write_part(out, "conversion", "mos_sf", 4, values)
        (base / "mos_sf_sample_1" / "conversion.dat").write_text("time vsrc\n")
        (base / "mos_sf_sample_2" / "conversion.dat").write_text("time vsrc\n")
        (base / "mos_sf_sample_2" / "post.log").write_text("post: conversion: refused\n")
        return printed("conversion", "mos_sf", values, failed=1)

    monkeypatch.setattr(yields, "simulate", simulate)
    record = yields.run_part(CONFIG, "conversion", "mos_sf", "extracted", 5, "abc1234",
                             samples=4, root=tmp_path)
    folder = yields.part_folder("extracted", "conversion", "mos_sf", tmp_path)
    assert yields.load(folder / yields.RESULTS, "conversion", "mos_sf", "extracted", ["gain_db"],
                       4, True) == record
    assert [path.parent.name for path in folder.glob("spec/*/*/*.dat")] == ["mos_sf_sample_2"]
    assert record["samples"][1] == {"failed": "conversion: refused"}


def test_run_part_stores_nothing_when_a_sample_is_missing(tmp_path, monkeypatch):
    def simulate(command):
        out = Path(command[command.index("--out") + 1])
        base = write_part(out, "conversion", "mos_sf", 4, gains(4))
        shutil.rmtree(base / "mos_sf_sample_4")
        return printed("conversion", "mos_sf", gains(4))

    monkeypatch.setattr(yields, "simulate", simulate)
    with pytest.raises(YieldError, match="sample 4 has no run folder"):
        yields.run_part(CONFIG, "conversion", "mos_sf", "extracted", 5, "abc1234", samples=4,
                        root=tmp_path)
    folder = yields.part_folder("extracted", "conversion", "mos_sf", tmp_path)
    assert not (folder / yields.RESULTS).exists()


def test_signoff_command():
    command = yields.signoff_command(CONFIG, "twotone", "mos_fs", 200, "build/yield/x", 5,
                                     "schematic")
    assert command[:4] == ["signoff", "sim", "signoff/mixer.toml", "twotone"]
    assert command[4:] == ["--corner", "mos_fs", "--samples", "200", "--out", "build/yield/x",
                           "-j", "5", "--schematic"]
    with pytest.raises(YieldError, match="nokit"):
        yields.signoff_command(CONFIG, "twotone", "mos_fs", 200, "x", 5, "nokit")


# configuration

def test_binding_rows_of_the_configuration():
    assert [row["name"] for row in CONFIG["rows"]] == ["conversion_gain", "iip3", "p1db",
                                                       "if_offset", "lo_leakage"]
    assert CORNERS == ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"]


def test_an_unreadable_configuration_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    path = tmp_path / "signoff" / "broken.toml"
    path.write_text("include = [\n")
    with pytest.raises(YieldError, match="cannot read"):
        yields.configuration(path)


def test_a_configuration_without_corners_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    path = tmp_path / "signoff" / "bare.toml"
    path.write_text('[[bench]]\nname = "conversion"\ndeck = "x.sp"\n')
    with pytest.raises(YieldError, match="no corner"):
        yields.configuration(path)


# page

def full_parts(samples=4, refused=None):
    parts = {}
    for bench, corner in yields.plan(CONFIG, "extracted", TIMES):
        part = record(bench, corner, samples)
        part["samples"] = [dict(run) for run in part["samples"]]
        for index, run in enumerate(part["samples"]):
            for name in run:
                run[name] = {"gain_db": -2.5, "iip3_dbm": 1.0, "p1db_dbm": -8.0,
                             "if_offset_mv": 0.01 * index, "lo_leakage_dbm": -60.0 + index}[name]
        parts[(bench, corner)] = part
    if refused:
        parts[refused]["samples"][1] = {"failed": "compression: no compression found in range"}
    return parts


def test_page_of_a_whole_run():
    text = yields.page(STUDY, CONFIG, full_parts(), "extracted", samples=4)
    assert "``make yield``" in text and "seeds 1 to 4" in text
    gain = next(line for line in text.splitlines() if line.startswith("conversion_gain "))
    assert gain.split()[5:] == ["4", "(100.0", "%)"] * 5 + ["mos_tt"]
    assert "partial" not in text
    assert "Every stored run printed its figures." in text
    assert "reads IIP3 at two tones of -30 dBm each in available power" in text


def test_page_of_a_partial_run_with_a_refused_sample():
    parts = full_parts(refused=("compression", "mos_ff"))
    del parts[("twotone", "mos_fs")]
    text = yields.page(STUDY, CONFIG, parts, "extracted", samples=4,
                       failures={("twotone", "mos_fs"): "failed: sample 3 has no run folder"})
    assert "The run is partial. 1 of 20 bench and corner pairs are missing" in text
    assert "rows iip3 at the corners below" in text
    assert "twotone  mos_fs  failed: sample 3 has no run folder" in text
    assert "compression  mos_ff  2       compression: no compression found in range" in text
    assert "p1db             mos_ff  2       failed   --" in text
    assert "lo_leakage       mos_tt  4       -57 dBm  17 dB" in text
    p1db = next(line for line in text.splitlines() if line.startswith("p1db "))
    assert "3 (75.0 %)" in p1db and p1db.endswith("mos_ff")
    iip3 = next(line for line in text.splitlines() if line.startswith("iip3 "))
    assert iip3.endswith("mos_tt of 4")


def test_page_of_nothing_fails():
    with pytest.raises(YieldError, match="no part"):
        yields.page(STUDY, CONFIG, {}, "extracted")


# commands

def test_plan_prints_the_count_and_the_estimate(monkeypatch, capsys):
    monkeypatch.setattr(yields, "stored_parts", lambda config, netlist, root: {})
    assert yields.main(["plan", "--cores", "5"], STUDY) == 0
    printed_line = capsys.readouterr().out
    assert "= 4015 ngspice runs" in printed_line
    parts = yields.plan(CONFIG, "extracted", TIMES)
    assert f"about {yields.duration(yields.estimate(CONFIG, parts, 'extracted', 5, TIMES))} on 5 cores" in printed_line


def test_a_failed_corner_fails_the_run_and_names_the_sample(tmp_path, monkeypatch, capsys):
    parts = full_parts(samples=200)
    del parts[("conversion", "mos_fs")]

    def run_part(config, bench, corner, netlist, cores, started_at, root):
        raise YieldError(f"{bench} at {corner}, sample 17: {tmp_path}/post.log:1: cannot read "
                         f"gain_db from 'gain_db = -2.5.8'")

    monkeypatch.setattr(yields, "stored_parts", lambda config, netlist, root: dict(parts))
    monkeypatch.setattr(yields, "run_part", run_part)
    study = dataclasses.replace(STUDY, pages={**STUDY.pages, "extracted": tmp_path / "yield.rst"})
    assert yields.main(["run", "--cores", "5"], study) == 1
    assert "conversion at mos_fs FAILED: conversion at mos_fs, sample 17" in capsys.readouterr().err
    text = (tmp_path / "yield.rst").read_text()
    assert "conversion  mos_fs  failed: conversion at mos_fs, sample 17" in text
