import math
import shutil
from pathlib import Path

import pytest

from bench import repeated, spice
from mixer.analysis import noise_spread

CASES = Path(__file__).parent / "cases"
RUNS = CASES / "repeated"
INCLUDES = CASES / "includes"


# includes named in full

def test_relative_includes_are_named_in_full():
    text = spice.includes_in_full((INCLUDES / "deck.sp").read_text(), INCLUDES, 2, "deck.sp")
    assert text.splitlines()[1:4] == [".include /nowhere/header.spice",
                                      f".include {INCLUDES / 'control.sp'}",
                                      f".include {INCLUDES / 'densities.sp'}"]


@pytest.mark.parametrize("count", [1, 3])
def test_a_count_of_includes_that_differs_is_refused(count):
    with pytest.raises(spice.SpiceError, match=f"includes 2 files by a relative path, not {count}"):
        spice.includes_in_full((INCLUDES / "deck.sp").read_text(), INCLUDES, count, "deck.sp")


def test_a_missing_include_is_refused():
    with pytest.raises(spice.SpiceError, match="absent.sp, which does not exist"):
        spice.includes_in_full((INCLUDES / "missing.sp").read_text(), INCLUDES, 2, "missing.sp")


# figures of a log

def test_every_line_of_a_figure_log_is_read_in_order():
    assert spice.figures("b = 2.5\na = -1e-3\n", "post.log") == [("b", 2.5), ("a", -1e-3)]


def test_a_line_that_is_no_figure_fails_a_figure_log():
    with pytest.raises(spice.SpiceError, match="post.log:2: cannot read 'a: 1'"):
        spice.figures("b = 2.5\na: 1\n", "post.log")


def test_asked_figures_are_read_among_other_lines():
    output = "Note: a line of ngspice\nB_LO = 4.9e-01\ntdiff = 1e-9 targ= 2e-9\n"
    assert spice.figures(output, "ngspice", ["b_lo"]) == [("b_lo", 0.49)]


@pytest.mark.parametrize("value, message", [("4.9e-0l", "not a number"), ("", "not a number"),
                                            ("inf", "not finite"), ("nan", "not finite")])
def test_an_asked_figure_that_is_no_finite_number_fails(value, message):
    with pytest.raises(spice.SpiceError, match=f"ngspice:1: cannot read b_lo from .*{message}"):
        spice.printed(f"b_lo = {value}\n", ["b_lo"])


# repeated runs

def test_signoff_command_of_one_run():
    assert repeated.command("signoff/mixer.toml", "noise", "mos_tt", "out", {"tnoise": 6e-6},
                            schematic=True) == [
        "signoff", "sim", "signoff/mixer.toml", "noise", "--corner", "mos_tt", "--at",
        "tnoise=6e-06", "--out", "out", "-j", "1", "--schematic"]


def fake_signoff(case, commands):
    """A stand-in for signoff sim that copies a recorded run folder to the run's --out."""
    def simulate(line):
        commands.append(line)
        shutil.copytree(RUNS / case, line[line.index("--out") + 1])
    return simulate


def test_one_run_prints_the_figure_and_no_spread(tmp_path, monkeypatch, capsys):
    commands = []
    monkeypatch.setattr(repeated, "simulate", fake_signoff("one_run", commands))
    assert noise_spread.main(["--netlist", "extracted", "--records", "6e-6", "--runs", "1",
                              "--workers", "1", "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "noise_spread: 1 run of the noise testbench on the extracted netlist, 1 at a time",
        "6 us: 9.123 dB from one run, which gives no spread"]
    assert commands == [repeated.command("signoff/mixer.toml", "noise", "mos_tt",
                                         tmp_path / "extracted" / "6us_1", {"tnoise": 6e-6})]


def test_two_runs_print_their_spread(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(repeated, "simulate", fake_signoff("one_run", []))
    assert noise_spread.main(["--records", "6e-6", "--runs", "2", "--workers", "1",
                              "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[1] == (
        "6 us: 9.123 9.123  mean 9.123, largest less least 0.000, standard deviation 0.000 dB")


@pytest.mark.parametrize("case, message", [
    ("garbled", "cannot read nf_ssb_db from '9.12x4', which is not a number"),
    ("not_finite", "cannot read nf_ssb_db from 'nan', which is not finite"),
    ("missing", "printed no value for nf_ssb_db"),
    ("twice", "nf_ssb_db is printed twice"),
])
def test_a_garbled_or_missing_figure_fails_the_run(tmp_path, monkeypatch, case, message):
    monkeypatch.setattr(repeated, "simulate", fake_signoff(case, []))
    with pytest.raises(spice.SpiceError, match=message):
        noise_spread.main(["--records", "6e-6", "--runs", "1", "--workers", "1",
                           "--out", str(tmp_path)])


def test_a_run_without_its_log_fails(tmp_path):
    (tmp_path / "spec" / "noise" / "mos_tt").mkdir(parents=True)
    with pytest.raises(spice.SpiceError, match="0 runs of bench noise with a command.log"):
        repeated.figure_of(tmp_path, "noise", "nf_ssb_db")


def test_summary_of_one_figure():
    assert repeated.summary("6 us", [9.4], "dB") == "6 us: 9.400 dB from one run, which gives no spread"


@pytest.mark.parametrize("figures", [[], [math.nan], [9.4, math.inf]])
def test_summary_refuses_no_run_and_a_figure_that_is_not_finite(figures):
    with pytest.raises(ValueError):
        repeated.summary("6 us", figures, "dB")


def test_zero_runs_are_refused():
    with pytest.raises(ValueError, match="0 runs"):
        repeated.repeat(lambda case, index: 1.0, [None], 0, 1)
    with pytest.raises(SystemExit):
        noise_spread.main(["--runs", "0"])
