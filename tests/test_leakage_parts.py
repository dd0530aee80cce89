import math

import numpy as np
import pytest

from bench import tones
from mixer.analysis import leakage_parts, post

STEP = 10e-12
STOP = 1e-9 + 10 / post.F_LO

# 1 mV peak in 100 ohm is -53.01 dBm and 0.1 mV is -73.01 dBm
FIXED_DBM = 10 * math.log10(1e-6 / 200 / 1e-3)
RANDOM_DBM = FIXED_DBM - 20


def record(folder, phasor):
    folder.mkdir(parents=True)
    time = np.arange(0, STOP + STEP / 2, STEP)
    vrf = np.real(phasor * np.exp(2j * np.pi * post.F_LO * time))
    rows = "\n".join(f"{t:.12g} {v:.12g} 0" for t, v in zip(time, vrf))
    (folder / "lo_only.dat").write_text("time vrf vif\n" + rows + "\n")
    return folder


def run(tmp_path, fixed, samples):
    record(tmp_path / "nominal" / "spec" / "lo_only" / "mos_tt", fixed)
    for number, sample in enumerate(samples, 1):
        record(tmp_path / "sampled" / "spec" / "lo_only" / f"mos_tt_sample_{number}", sample)
    return [str(tmp_path / "sampled"), "mos_tt", "--fixed", str(tmp_path / "nominal")]


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_phasor_of_a_record(tmp_path):
    phasor = leakage_parts.lo_phasor(record(tmp_path / "run", 1e-3 * np.exp(0.7j)))
    assert abs(phasor) == pytest.approx(1e-3, rel=1e-6)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("offset", [1e-4, 1e-4j], ids=["in phase", "in quadrature"])
def test_random_part_by_hand(tmp_path, capsys, offset):
    # an offset in quadrature hardly moves the amplitude, so only a subtraction of
    # phasors finds it
    arguments = run(tmp_path, 1e-3, [1e-3 + offset, 1e-3 - offset])
    assert leakage_parts.main(arguments) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["samples"] == 2
    assert figures["fixed_dbm"] == pytest.approx(FIXED_DBM, abs=0.01)
    assert figures["random_rms_dbm"] == pytest.approx(RANDOM_DBM, abs=0.01)


def test_without_a_fixed_run_the_samples_are_all_random(tmp_path, capsys):
    arguments = run(tmp_path, 1e-3, [1e-3, -1e-3j])
    assert leakage_parts.main(arguments[:2]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["fixed_dbm"] == -math.inf
    assert figures["random_rms_dbm"] == pytest.approx(FIXED_DBM, abs=0.01)


def test_one_sample_is_refused():
    with pytest.raises(tones.ToneError):
        leakage_parts.parts(1e-3, [2e-3])


def test_missing_samples_fail(tmp_path, capsys):
    assert leakage_parts.main([str(tmp_path), "mos_tt"]) == 1
    assert "no lo_only sample of mos_tt" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    arguments = run(tmp_path, 1e-3, [1e-3, 2e-3])
    (tmp_path / "nominal" / "spec" / "lo_only" / "mos_tt" / "lo_only.dat").unlink()
    assert leakage_parts.main(arguments) == 1
    assert "cannot read the waveform" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    arguments = run(tmp_path, 1e-3, [1e-3, 2e-3])
    path = tmp_path / "sampled" / "spec" / "lo_only" / "mos_tt_sample_2" / "lo_only.dat"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert leakage_parts.main(arguments) == 1
    assert "is not a number" in capsys.readouterr().err
