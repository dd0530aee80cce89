import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from doc import datasheet
from doc.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases" / "datasheet"
SCRIPT = Path(__file__).parent.parent / "doc" / "datasheet.py"


@pytest.fixture
def config():
    return datasheet.configuration(CASES / "config.toml", CASES)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "met", folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new))


def spec_named(config, name):
    return next(spec for spec in config["specs"] if spec.name == name)


def line_of(config, rows, name):
    return next(line for line in datasheet.characteristics_rows(config, rows)
                if line[0].split()[0] == name)


# status at the printed precision

def test_row_just_inside_is_met(config, run):
    rows = {"extracted": datasheet.extracted_rows(config, run), "schematic": {}}
    line = line_of(config, rows, "gain")
    assert line[8:13] == ["-5.99", "-2.58", "-2.58", "0.01", "met"]


def test_row_just_past_is_printed_unmet(config, run):
    edit(run / "spec" / "values.csv", "gain,mos_ss,-5.99", "gain,mos_ss,-6.01")
    edit(run / "spec" / "table.md", "| -5.99 | dB | mos_ss | -5.99 | -2.5771 | met |",
         "| -6.01 | dB | mos_ss | -6.01 | -2.5771 | missed |")
    rows = {"extracted": datasheet.extracted_rows(config, run), "schematic": {}}
    line = line_of(config, rows, "gain")
    assert line[8:13] == ["-6.01", "-2.58", "-2.58", "-0.01", "unmet"]
    assert [line[0] for line in datasheet.characteristics_rows(config, rows)] == \
        ["gain", "offset", "area", "noise_figure (stretch)"]


def test_status_that_disagrees_with_the_values_fails(config, run):
    edit(run / "spec" / "values.csv", "gain,mos_ss,-5.99", "gain,mos_ss,-6.01")
    edit(run / "spec" / "table.md", "| -5.99 | dB | mos_ss | -5.99 |", "| -6.01 | dB | mos_ss | -6.01 |")
    with pytest.raises(DatasheetError, match="met in the table"):
        datasheet.extracted_rows(config, run)


def test_limit_itself_is_met(config):
    spec = spec_named(config, "gain")
    figures = datasheet.row_figures(spec, [("mos_tt", -6.0, "dB"), ("mos_ss", -2.0, "dB")], "case")
    assert figures.met and figures.margin == 0


# least, greatest and worst in both orders

@pytest.mark.parametrize("entries", [
    [("mos_tt", -3.0, "dB"), ("mos_ss", -4.0, "dB")],
    [("mos_ss", -4.0, "dB"), ("mos_tt", -3.0, "dB")],
])
def test_least_is_found_in_either_order(config, entries):
    figures = datasheet.row_figures(spec_named(config, "gain"), entries, "case")
    assert (figures.least, figures.typical, figures.greatest) == (-4.0, -3.0, -3.0)
    assert (figures.worst, figures.where) == (-4.0, "mos_ss")


@pytest.mark.parametrize("entries", [
    [("mos_tt", -4.0, "dB"), ("mos_ss", -3.0, "dB")],
    [("mos_ss", -3.0, "dB"), ("mos_tt", -4.0, "dB")],
])
def test_least_moves_with_its_corner(config, entries):
    figures = datasheet.row_figures(spec_named(config, "gain"), entries, "case")
    assert (figures.worst, figures.where, figures.typical) == (-4.0, "mos_tt", -4.0)


@pytest.mark.parametrize("low, high, worst, where", [
    ((-9.0, 1.0), (-1.0, 3.0), -9.0, "mos_tt"),
    ((-1.0, 3.0), (-2.0, 9.5), 9.5, "mos_ss"),
])
def test_worst_of_a_two_sided_row_is_the_nearest_limit(config, low, high, worst, where):
    spec = spec_named(config, "offset")
    entries = [("mos_tt, 3sigma of 3 samples", value, "mV") for value in low] + \
              [("mos_ss, 3sigma of 3 samples", value, "mV") for value in high]
    for order in (entries, entries[::-1]):
        figures = datasheet.row_figures(spec, order, "case")
        assert (figures.worst, figures.where) == (worst, where)
        assert figures.least == min(low + high) and figures.greatest == max(low + high)


def test_schematic_rows_pick_the_low_side(config):
    rows = datasheet.schematic_rows(config, CASES / "prelayout")
    assert rows["offset"].worst == -9.0 and math.isclose(rows["offset"].margin, 1.0)
    assert rows["gain"].least == -2.5498 and rows["gain"].greatest == -2.4173
    assert "noise_figure" not in rows and "area" not in rows


# hand calculations

def test_margin_and_typical_by_hand(config, run):
    rows = datasheet.extracted_rows(config, run)

    # gain: worst -5.99 dB against at least -6 dB
    assert math.isclose(rows["gain"].margin, 0.01, abs_tol=1e-12)

    # offset at mos_tt from samples 1, 2, 4 mV: mean 7/3, sigma sqrt(7/3) with N - 1
    mean, sigma = 7 / 3, math.sqrt(7 / 3)
    assert math.isclose(rows["offset"].typical, mean, rel_tol=1e-12)
    assert math.isclose(rows["offset"].worst, mean + 3 * sigma, rel_tol=1e-12)
    assert math.isclose(rows["offset"].margin, 10 - (mean + 3 * sigma), rel_tol=1e-12)
    assert math.isclose(rows["area"].margin, 20000 - 493.7196)


def test_samples_agree_with_the_values(config, run):
    spec = spec_named(config, "offset")
    rows = datasheet.extracted_rows(config, run)
    samples = datasheet.sample_figures(spec, run / "spec" / "lo_only")
    assert samples == {"mos_tt": [1.0, 2.0, 4.0], "mos_ss": [0.0, 1.0, 2.0]}
    datasheet.check_samples(spec, rows["offset"], samples, run)


def test_samples_that_disagree_fail(config, run):
    spec = spec_named(config, "offset")
    rows = datasheet.extracted_rows(config, run)
    edit(run / "spec" / "lo_only" / "mos_ss_sample_3" / "post.log", "if_offset_mv = 2.0000",
         "if_offset_mv = 2.0100")
    with pytest.raises(DatasheetError, match="mos_ss"):
        datasheet.check_samples(spec, rows["offset"], datasheet.sample_figures(spec, run / "spec" / "lo_only"), run)


def test_extra_sample_fails(config, run):
    shutil.copytree(run / "spec" / "lo_only" / "mos_tt_sample_3", run / "spec" / "lo_only" / "mos_tt_sample_4")
    with pytest.raises(DatasheetError, match="more than 3 samples"):
        datasheet.sample_figures(spec_named(config, "offset"), run / "spec" / "lo_only")


# missing and garbled inputs

def test_missing_column_fails(config, run):
    path = run / "spec" / "values.csv"
    path.write_text("\n".join(line.rsplit(",", 1)[0] for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(DatasheetError, match="no column netlist"):
        datasheet.extracted_rows(config, run)


@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_missing_file_fails(config, run, name):
    (run / "spec" / name).unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.extracted_rows(config, run)


def test_missing_row_fails(config, run):
    edit(run / "spec" / "values.csv", "area,the bounding box of mixer_core,493.7196,um2,layout\n", "")
    with pytest.raises(DatasheetError, match="no values of row area"):
        datasheet.extracted_rows(config, run)


def test_missing_table_line_fails(config, run):
    edit(run / "spec" / "table.md", "| core area |", "| core area, renamed |")
    with pytest.raises(DatasheetError, match="no line for row area"):
        datasheet.extracted_rows(config, run)


def test_missing_corner_fails(config, run):
    edit(run / "spec" / "values.csv", "gain,mos_ss,-5.99,dB,layout\n", "")
    with pytest.raises(DatasheetError, match="no value at mos_ss"):
        datasheet.extracted_rows(config, run)


@pytest.mark.parametrize("old, new, message", [
    ("gain,mos_ss,-5.99,", "gain,mos_ss,-5.99x,", "not a number"),
    ("gain,mos_ss,-5.99,", "gain,mos_ss,nan,", "not finite"),
    ("gain,mos_ss,-5.99,dB,layout", "gain,mos_ss,-5.99,dB", "garbled"),
    ("gain,mos_ss,-5.99,dB,layout", "gain,mos_ss,-5.99,dB,schematic", "netlist"),
    ("gain,mos_ss,", "gain,mos_xx,", "unknown corner"),
    ("3sigma of 3 samples\",-2.0,", "3sigma of 4 samples\",-2.0,", "3sigma of 3 samples"),
])
def test_garbled_value_fails(config, run, old, new, message):
    edit(run / "spec" / "values.csv", old, new)
    with pytest.raises(DatasheetError, match=message):
        datasheet.extracted_rows(config, run)


@pytest.mark.parametrize("old, new, message", [
    ("| met |", "| passed |", "cannot be read"),
    ("| -5.99 | dB | mos_ss |", "| -5.9x | dB | mos_ss |", "not a number"),
    ("| -5.99 | dB | mos_ss |", "| -5.5 | dB | mos_ss |", "worst"),
    ("| core area | at most 20000 |", "| core area | at most 20000 | extra |", "cells"),
])
def test_garbled_table_fails(config, run, old, new, message):
    edit(run / "spec" / "table.md", old, new)
    with pytest.raises(DatasheetError, match=message):
        datasheet.extracted_rows(config, run)


def test_garbled_post_log_fails(config, run):
    edit(run / "spec" / "lo_only" / "mos_tt_sample_2" / "post.log", "if_offset_mv = 2.0000", "if_offset_mv: 2")
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.sample_figures(spec_named(config, "offset"), run / "spec" / "lo_only")


def test_failed_prelayout_run_fails(config, tmp_path):
    shutil.copytree(CASES / "prelayout", tmp_path / "prelayout")
    (tmp_path / "prelayout" / "lo_only" / "sim.exit").write_text("1\n")
    with pytest.raises(DatasheetError, match="exited"):
        datasheet.schematic_rows(config, tmp_path / "prelayout")


# other pages and runs

def test_yield_page():
    page = datasheet.read_yield(CASES / "yield.rst", ["mos_tt", "mos_ss"])
    assert (page["commit"], page["netlist"], page["samples"]) == ("3e1581c", "extracted", 200)
    assert page["rows"]["gain"] == {"counts": {"mos_tt": 200, "mos_ss": 197}, "worst": "mos_ss"}
    assert page["rows"]["offset"]["counts"]["mos_tt"] == 199


@pytest.mark.parametrize("old, new, message", [
    ("Yield\n-----", "Yields\n------", "no section Yield"),
    ("197 (98.5 %)", "197 (98.5%) ", "cannot read"),
    ("commit of the runs  3e1581c", "commit of the runs  HEAD~1 ", "not a commit"),
    ("197 (98.5 %)   mos_ss", "197 (98.5 %)   mos_tt", "least yield"),
])
def test_broken_yield_page_fails(tmp_path, old, new, message):
    path = tmp_path / "yield.rst"
    shutil.copy(CASES / "yield.rst", path)
    edit(path, old, new)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_yield(path, ["mos_tt", "mos_ss"])


def test_sizing_tables():
    sizing = datasheet.read_sizing(CASES / "sizing.rst", ["mos_tt", "mos_ss"])
    assert sizing["commit"] == "4415cda"
    assert list(sizing["curves"]["mos_ss"][1]) == [-2.10, -2.50]
    with pytest.raises(DatasheetError, match="no DC-coupled table at mos_ff"):
        datasheet.read_sizing(CASES / "sizing.rst", ["mos_tt", "mos_ff"])


def test_bias_levels(tmp_path):
    levels = datasheet.read_bias(CASES / "bias", ["mos_tt", "mos_ss"])
    assert levels[("extracted", "mos_ss")] == {"b_lo": 0.47415, "i_bias_ua": 32.376, "vdd": 1.08}
    shutil.copytree(CASES / "bias", tmp_path / "bias")
    edit(tmp_path / "bias" / "schematic" / "spec" / "bias" / "mos_tt" / "run.log", "b_lo = ", "b_lo_v = ")
    with pytest.raises(DatasheetError, match="0 lines 'b_lo"):
        datasheet.read_bias(tmp_path / "bias", ["mos_tt", "mos_ss"])


def test_deck_as_run(tmp_path):
    parsed = datasheet.deck(CASES / "run.sp")
    assert (parsed["process"], parsed["vdd"], parsed["temp"]) == ("tt", 1.08, 27)
    assert parsed["parameters"]["flo"] == "1.40042g" and "signoff_spare0" not in parsed["parameters"]
    assert parsed["sweeps"] == {"levels": "-40 -18 -16", "fixed": "2"}
    assert sum(parsed["resistors"].values()) == 100
    path = tmp_path / "run.sp"
    shutil.copy(CASES / "run.sp", path)
    edit(path, "* run at tt, 1.08 V, 27 C", "* a deck")
    with pytest.raises(DatasheetError, match="title line"):
        datasheet.deck(path)


def test_printed_precision():
    assert datasheet.fmt(-0.001, "dB") == "0.00"
    assert datasheet.fmt(-6.005000001, "dB") == "-6.01"
    assert datasheet.fmt(0.013344, "mV") == "0.0133"
    with pytest.raises(KeyError):
        datasheet.fmt(1.0, "furlong")


# the command

def command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          timeout=60)


def test_command_needs_a_revision():
    result = command("--signoff-run", str(CASES / "met"), "--prelayout-run", str(CASES / "prelayout"),
                     "--bias-run", str(CASES / "bias"))
    assert result.returncode == 2 and "--revision" in result.stderr


def test_command_refuses_an_empty_revision(tmp_path):
    result = command("--revision", "", "--signoff-run", str(CASES / "met"), "--prelayout-run",
                     str(CASES / "prelayout"), "--bias-run", str(CASES / "bias"), "--out", str(tmp_path))
    assert result.returncode == 1 and "not a commit" in result.stderr


def test_command_fails_on_a_missing_run(tmp_path):
    result = command("--revision", "42437c4", "--signoff-run", str(tmp_path / "nothing"),
                     "--prelayout-run", str(CASES / "prelayout"), "--bias-run", str(CASES / "bias"),
                     "--config", str(CASES / "config.toml"), "--root", str(CASES),
                     "--out", str(tmp_path), "--lyp", str(tmp_path / "none.lyp"))
    assert result.returncode == 1 and "no such file" in result.stderr
    assert not (tmp_path / "mixer_datasheet.rst").exists()


# linearity against the RF pins and the available power

REFERENCES = CASES / "references"


@pytest.fixture
def references(tmp_path):
    folder = tmp_path / "references"
    shutil.copytree(REFERENCES, folder)
    return folder


def reference_tables(folder):
    config = datasheet.configuration(folder / "config.toml", folder)
    rows = {"extracted": datasheet.extracted_rows(config, folder / "signoff"),
            "schematic": datasheet.schematic_rows(config, folder / "prelayout")}
    available = datasheet.linearity(config, rows, folder / "signoff", folder / "prelayout")
    return config, rows, available


def test_linearity_rows_give_the_available_power(references):
    config, rows, available = reference_tables(references)
    lines = datasheet.characteristics_rows(config, rows, available, {})
    assert [line[0] for line in lines] == ["iip3 (RF pins)", "iip3 (available power)", "p1db (RF pins)",
                                           "p1db (available power)", "nf_ssb (stretch)"]
    assert lines[0][3:8] == ["1.46", "1.46", "1.62", "1.46", "met"]
    assert lines[1][1:] == ["none", "dBm", "-3.92", "-3.92", "-3.79", "--", "no limit",
                            "-3.91", "-3.91", "-3.77", "--", "no limit"]
    assert lines[3][8:] == ["-13.83", "-13.83", "-13.73", "--", "no limit"]


def test_intercept_rows_name_their_tone_level(references):
    config, rows, available = reference_tables(references)
    sweeps = datasheet.linearity_sweeps(config, available, references / "signoff", references / "prelayout")
    lines = datasheet.characteristics_rows(config, rows, available, {}, sweeps)
    assert [line[0] for line in lines[:4]] == ["iip3 (RF pins, -30 dBm tones)",
                                               "iip3 (available power, -30 dBm tones)", "p1db (RF pins)",
                                               "p1db (available power)"]


@pytest.mark.parametrize("value, least, greatest", [
    ("-3.7702", -3.9051, -3.7702),
    ("-4.0000", -4.0, -3.9051),
])
def test_available_least_and_greatest_in_either_order(references, value, least, greatest):
    # at mos_ss the pin figure stays the greater, whichever way the available figure goes
    edit(references / "signoff" / "spec" / "twotone" / "mos_ss" / "post.log",
         "iip3_avail_dbm = -3.7702", f"iip3_avail_dbm = {value}")
    _, _, available = reference_tables(references)
    figures = datasheet.available_row(available["extracted"]["iip3"])
    assert (figures.least, figures.typical, figures.greatest) == (least, -3.9051, greatest)
    assert available["extracted"]["iip3"]["mos_ss"]["pins"] == 1.6401


def test_every_corner_on_both_netlists(references):
    config, _, available = reference_tables(references)
    header, lines = datasheet.corner_rows(config, available)
    assert header == ["corner", "netlist", "tone at RF pins", "iip3, RF pins", "iip3, available",
                      "p1db, RF pins", "p1db, available"]
    assert lines == [["mos_tt", "schematic", "-24.62", "1.46", "-3.92", "-8.25", "-13.84"],
                     ["mos_tt", "extracted", "-24.61", "1.48", "-3.91", "-8.23", "-13.83"],
                     ["mos_ss", "schematic", "-24.59", "1.62", "-3.79", "-8.13", "-13.74"],
                     ["mos_ss", "extracted", "-24.58", "1.64", "-3.77", "-8.12", "-13.73"]]


def test_reference_and_levels_are_named(references):
    config, _, available = reference_tables(references)
    sweeps = datasheet.linearity_sweeps(config, available, references / "signoff", references / "prelayout")
    assert sweeps == {"twotone.iip3_dbm": [-30.0, -25.0], "compression.p1db_dbm": [-40.0, -18.0, -16.0]}
    text = "\n".join(datasheet.linearity_text(config, available, sweeps))
    assert "referred to the voltage at the RF pins, expressed as power in 100 ohm (V^2 / 200 ohm" in text
    assert "two tones of -30 and then -25 dBm each in available power of the source" in text
    assert "small-signal gain is read at -40 dBm of available power" in text
    assert "-24.62" in text and "no limit" in text


@pytest.mark.parametrize("path, name", [
    ("signoff/spec/twotone/mos_ss/post.log", "iip3_avail_dbm"),
    ("signoff/spec/twotone/mos_tt/post.log", "tone_dbm"),
    ("prelayout/twotone/spec/twotone/mos_ss/post.log", "tone_dbm"),
    ("prelayout/compression/spec/compression/mos_ss/post.log", "p1db_avail_dbm"),
    ("signoff/spec/compression/mos_tt/post.log", "p1db_avail_dbm"),
])
def test_missing_available_figure_fails(references, path, name):
    lines = (references / path).read_text().splitlines(keepends=True)
    (references / path).write_text("".join(line for line in lines if not line.startswith(name)))
    with pytest.raises(DatasheetError, match=f"no figure {name}"):
        reference_tables(references)


@pytest.mark.parametrize("old, new, message", [
    ("iip3_avail_dbm = -3.7702", "iip3_avail_dbm = -3.77O2", "not a number"),
    ("iip3_avail_dbm = -3.7702", "iip3_avail_dbm: -3.7702", "cannot read"),
    ("iip3_dbm = 1.6401", "iip3_dbm = 1.6402", "the values give 1.6401"),
    ("iip3_dbm = 1.6401", "iip3_dbm = 1.6400", "the values give 1.6401"),
])
def test_garbled_or_foreign_post_log_fails(references, old, new, message):
    edit(references / "signoff" / "spec" / "twotone" / "mos_ss" / "post.log", old, new)
    with pytest.raises(DatasheetError, match=message):
        reference_tables(references)


def test_missing_linearity_run_fails(references):
    (references / "prelayout" / "twotone" / "spec" / "twotone" / "mos_ss" / "post.log").unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        reference_tables(references)


@pytest.mark.parametrize("path, old, new, message", [
    ("signoff/spec/twotone/mos_tt/run.sp", "( -30 -25 )", "( -25 -30 )", "ascending"),
    ("signoff/spec/twotone/mos_tt/run.sp", "( -30 -25 )", "( -30 -30 )", "ascending"),
    ("signoff/spec/twotone/mos_tt/run.sp", "( -30 -25 )", "( -30 -2x5 )", "not a number"),
    ("signoff/spec/compression/mos_tt/run.sp", "set levels = ( -40 -18 -16 )\n", "", "no 'set levels'"),
    ("prelayout/twotone/spec/twotone/mos_tt/run.sp", "( -30 -25 )", "( -30 -24 )", "on the schematic"),
    ("signoff/spec/twotone/mos_tt/run.sp", ".param vdd=", ".param shift=-1O\n.param vdd=", "shift"),
    ("signoff/spec/twotone/mos_tt/run.sp", ".param vdd=", ".param shift=-10\n.param vdd=", "extracted"),
])
def test_broken_levels_fail(references, path, old, new, message):
    edit(references / path, old, new)
    config, _, available = reference_tables(references)
    with pytest.raises(DatasheetError, match=message):
        datasheet.linearity_sweeps(config, available, references / "signoff", references / "prelayout")


@pytest.mark.parametrize("shift, levels", [("-10", [-40.0, -35.0]), ("10", [-20.0, -15.0])])
def test_shifted_levels(references, shift, levels):
    for netlist in ("signoff/spec", "prelayout/twotone/spec"):
        edit(references / netlist / "twotone" / "mos_tt" / "run.sp", ".param vdd=",
             f".param shift={shift}\n.param vdd=")
    config, _, available = reference_tables(references)
    sweeps = datasheet.linearity_sweeps(config, available, references / "signoff", references / "prelayout")
    assert sweeps["twotone.iip3_dbm"] == levels


# the record of the noise figure

def test_noise_record_is_printed_beside_its_row(references):
    config, rows, available = reference_tables(references)
    records = datasheet.noise_records(config, rows, references / "signoff")
    assert records == {"nf_ssb": 996.0}
    lines = datasheet.characteristics_rows(config, rows, available, records)
    assert lines[-1][:3] == ["nf_ssb (stretch, 1 us record)", "at most 12", "dB"]
    text = "\n".join(datasheet.noise_text(config, records))
    assert "a record of 1 us" in text and "mixer noise figure, section Spread" in text

    # the figure of record is named, never copied
    assert re.findall(r"\d+(?:\.\d+)?", text) == ["1", "996"]


def test_noise_rows_are_defined_as_lower_bounds(references):
    config, _, available = reference_tables(references)
    transfer = datasheet.Spec("nf_transfer", "noise_transfer.nf_transfer_db", "dB", "SSB noise figure",
                              None, 12, True, ["mos_tt"], 0, "", "noise_transfer")
    config["specs"].append(transfer)
    definitions = dict(datasheet.definition_rows(config, available))
    assert definitions["nf_ssb"] == "SSB noise figure" + datasheet.LOWER_BOUND
    assert definitions["nf_transfer"] == "SSB noise figure" + datasheet.LOWER_BOUND
    assert "lower bound" in datasheet.LOWER_BOUND
    assert definitions["iip3"] == "input third-order intercept in 100 ohm"
    assert definitions["iip3 (available power)"].startswith("iip3 of the same runs")
    assert definitions["p1db"] == "input 1 dB compression point in 100 ohm"


@pytest.mark.parametrize("old, new, message", [
    ("record_ns = 996.0000\n", "", "0 lines 'record_ns"),
    ("record_ns = 996.0000", "record_ns = 996.0000\nrecord_ns = 5996.0000", "2 lines 'record_ns"),
    ("record_ns = 996.0000", "record_ns: 996.0000", "cannot read"),
    ("record_ns = 996.0000", "record_ns = 996.0 ns", "cannot read"),
    ("record_ns = 996.0000", "record_ns = 996.0x", "not a number"),
    ("record_ns = 996.0000", "record_ns = nan", "not finite"),
    ("record_ns = 996.0000", "record_ns = 0.0000", "not a length"),
    ("nf_ssb_db = 9.3940", "nf_ssb_db = 9.3941", "the values give 9.394"),
    ("nf_ssb_db = 9.3940", "nf_ssb_db = 9.3939", "the values give 9.394"),
])
def test_missing_or_garbled_record_fails(references, old, new, message):
    edit(references / "signoff" / "spec" / "noise" / "mos_tt" / "command.log", old, new)
    config, rows, _ = reference_tables(references)
    with pytest.raises(DatasheetError, match=message):
        datasheet.noise_records(config, rows, references / "signoff")


def test_missing_noise_run_fails(references):
    config, rows, _ = reference_tables(references)
    noise = references / "signoff" / "spec" / "noise"
    (noise / "mos_tt" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.noise_records(config, rows, references / "signoff")
    shutil.rmtree(noise / "mos_tt")
    with pytest.raises(DatasheetError, match="0 runs at mos_tt"):
        datasheet.noise_records(config, rows, references / "signoff")


def test_second_noise_run_fails(references):
    config, rows, _ = reference_tables(references)
    noise = references / "signoff" / "spec" / "noise"
    shutil.copytree(noise / "mos_tt", noise / "mos_tt_tnoise_6e-06")
    with pytest.raises(DatasheetError, match="2 runs at mos_tt"):
        datasheet.noise_records(config, rows, references / "signoff")


def test_swept_noise_run_is_read(references):
    noise = references / "signoff" / "spec" / "noise"
    (noise / "mos_tt").rename(noise / "mos_tt_tnoise_1e-06")
    edit(references / "signoff" / "spec" / "values.csv", "nf_ssb,mos_tt,", "nf_ssb,mos_tt tnoise=1e-06,")
    edit(references / "signoff" / "spec" / "table.md", "| dB | mos_tt |", "| dB | mos_tt tnoise=1e-06 |")
    config, rows, _ = reference_tables(references)
    assert rows["extracted"]["nf_ssb"].where == "mos_tt"
    assert datasheet.noise_records(config, rows, references / "signoff") == {"nf_ssb": 996.0}

    edit(references / "signoff" / "spec" / "values.csv", "mos_tt tnoise=1e-06,", "mos_tt tnoise,")
    with pytest.raises(DatasheetError, match="unknown corner 'mos_tt tnoise'"):
        reference_tables(references)


@pytest.mark.parametrize("path, line, message", [
    ("signoff/spec/twotone/mos_ss/post.log", "iip3_avail_dbm", "no figure iip3_avail_dbm"),
    ("prelayout/compression/spec/compression/mos_tt/post.log", "p1db_avail_dbm",
     "no figure p1db_avail_dbm"),
    ("signoff/spec/noise/mos_tt/command.log", "record_ns", "0 lines 'record_ns"),
])
def test_command_stops_on_a_missing_reference(references, tmp_path, path, line, message):
    lines = (references / path).read_text().splitlines(keepends=True)
    (references / path).write_text("".join(text for text in lines if not text.startswith(line)))
    result = command("--revision", "42437c4", "--signoff-run", str(references / "signoff"),
                     "--prelayout-run", str(references / "prelayout"), "--bias-run", str(CASES / "bias"),
                     "--config", str(references / "config.toml"), "--root", str(references),
                     "--out", str(tmp_path), "--lyp", str(tmp_path / "none.lyp"))
    assert result.returncode == 1 and message in result.stderr
    assert not (tmp_path / "mixer_datasheet.rst").exists()


def test_command_passes_the_references_of_a_whole_run(references, tmp_path):
    # the cases hold no conversion deck, so the command stops at the decks, past the references
    schematic = tmp_path / "yield_schematic.rst"
    shutil.copy(CASES / "yield.rst", schematic)
    edit(schematic, "netlist             extracted", "netlist             schematic")
    result = command("--revision", "42437c4", "--signoff-run", str(references / "signoff"),
                     "--prelayout-run", str(references / "prelayout"), "--bias-run", str(CASES / "bias"),
                     "--config", str(references / "config.toml"), "--root", str(references),
                     "--yield-extracted", str(CASES / "yield.rst"), "--yield-schematic", str(schematic),
                     "--sizing", str(CASES / "sizing.rst"),
                     "--out", str(tmp_path), "--lyp", str(tmp_path / "none.lyp"))
    assert result.returncode == 1
    assert "conversion/mos_tt/run.sp: no such file" in result.stderr
