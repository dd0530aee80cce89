import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "antenna"


@pytest.fixture(scope="module")
def gates(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gates")
    subprocess.run(["klayout", "-b", "-r", str(CASES / "gates.py"), "-rd", f"out={folder}"], check=True)
    return folder


def check(run, *gds, environment=None, options=()):
    result = subprocess.run([sys.executable, "check/antenna.py", "--run", str(run), *options, *map(str, gds)],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout + result.stderr


def fake(**settings):
    environment = dict(os.environ, **settings)
    environment["PATH"] = f"{CASES / 'fake'}{os.pathsep}{environment['PATH']}"
    return environment


def test_long_line_fails(gates, tmp_path):
    status, output = check(tmp_path, gates / "gate_long.gds")
    assert status == 1
    assert "gate_long: Ant.b_Metal1 1 item" in output


def test_just_past_fails(gates, tmp_path):
    status, output = check(tmp_path, gates / "gate_past.gds")
    assert status == 1
    assert "gate_past: Ant.b_Metal1 1 item" in output


def test_just_under_passes(gates, tmp_path):
    status, output = check(tmp_path, gates / "gate_under.gds")
    assert (status, output.split(" in ")[0]) == (0, "antenna: gate_under clean on 31 rules")


def test_metal2_adds_to_metal1(gates, tmp_path):
    status, output = check(tmp_path, gates / "gate_metal2.gds")
    assert status == 1
    assert "gate_metal2: Ant.b_Metal2 1 item" in output
    assert "Ant.b_Metal1" not in output


def test_diode_protects_long_line(gates, tmp_path):
    status, output = check(tmp_path, gates / "gate_diode.gds")
    assert status == 0, output


@pytest.mark.parametrize("order", [("gate_past", "gate_under"), ("gate_under", "gate_past")])
def test_failing_cell_in_either_place(gates, tmp_path, order):
    status, output = check(tmp_path, *(gates / f"{name}.gds" for name in order))
    assert status == 1
    assert "antenna: gate_under clean" in output
    assert "gate_past: Ant.b_Metal1" in output


def test_missing_gds_fails(tmp_path):
    status, output = check(tmp_path, tmp_path / "absent.gds")
    assert status == 1
    assert "absent: no GDS" in output


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a stream file\n")
    status, output = check(tmp_path, tmp_path / "garbled.gds")
    assert status == 1
    assert "garbled: klayout exited 1" in output


def test_cell_not_in_gds_fails(gates, tmp_path):
    status, output = check(tmp_path, gates / "renamed.gds")
    assert status == 1
    assert "renamed: klayout exited 1" in output


def test_missing_deck_fails(gates, tmp_path):
    status, output = check(tmp_path, gates / "gate_under.gds", options=("--deck", str(tmp_path / "antenna.drc")))
    assert status == 1
    assert "no antenna deck" in output


def test_no_pdk_root_fails(gates, tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    status, output = check(tmp_path, gates / "gate_under.gds", environment=environment)
    assert (status, output.strip()) == (1, "antenna: PDK_ROOT is not set")


def test_missing_klayout_fails(gates, tmp_path):
    status, output = check(tmp_path, gates / "gate_under.gds", environment=dict(os.environ, PATH=str(tmp_path)))
    assert (status, output.strip()) == (1, "antenna: klayout is not on PATH")


def test_unwritten_report_fails_over_old_one(gates, tmp_path):
    assert check(tmp_path, gates / "gate_under.gds")[0] == 0
    status, output = check(tmp_path, gates / "gate_under.gds", environment=fake())
    assert status == 1
    assert "gate_under: cannot read the report" in output


def test_garbled_report_fails(gates, tmp_path):
    status, output = check(tmp_path, gates / "gate_under.gds",
                           environment=fake(FAKE_REPORT=str(CASES / "garbled.lyrdb")))
    assert status == 1
    assert "gate_under: cannot read the report" in output


def test_report_without_rules_fails(gates, tmp_path):
    status, output = check(tmp_path, gates / "gate_under.gds",
                           environment=fake(FAKE_REPORT=str(CASES / "no_rules.lyrdb")))
    assert status == 1
    assert "the antenna rules did not run" in output


def test_time_out_fails(gates, tmp_path):
    status, output = check(tmp_path, gates / "gate_under.gds", environment=fake(FAKE_SLEEP="20"),
                           options=("--timeout", "1"))
    assert status == 1
    assert "gate_under: the deck ran longer than 1.0 s" in output


@pytest.mark.parametrize("cell", ["mixer_core", "mixer_bias"])
def test_project_cell_passes(tmp_path, cell):
    status, output = check(tmp_path, ROOT / "build" / "gds" / f"{cell}.gds")
    assert status == 0, output
    assert output.startswith(f"antenna: {cell} clean on 31 rules")
