import math

import pytest

from bench import spice
from mixer.analysis import iip3_level, post
from mixer.analysis.iip3_level import LevelError, Reading
from mixer.sizing import study
from test_benches import CUBIC_IIP3, multiplier


def reading(corner, level, iip3, slopes=(3.1, 3.1)):
    return Reading("extracted", corner, float(level), level + 5.4, slopes, iip3,
                   None if iip3 is None else iip3 - 5.4)


@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    """The twotone deck shifted 10 dB down, around a multiplier of IIP3 0 dBm, with its post.log."""
    folder = tmp_path_factory.mktemp("cubic") / "mos_tt_shift_-10.0"
    folder.mkdir()
    deck = folder / "twotone.sp"
    deck.write_text(study.compose("twotone", "tt", multiplier(1.0, CUBIC_IIP3), {"shift": -10}))
    spice.run(deck, folder, models=True)
    figures = post.twotone(folder)
    (folder / "post.log").write_text("".join(f"{name} = {value:.4f}\n" for name, value in figures.items()))
    return folder


def test_shift_moves_both_levels(cubic_run):
    # the rf pins see the source emf, so each tone is 6.02 dB above its available power
    found = iip3_level.read_run(cubic_run, "extracted", "mos_tt", -40)
    assert found.tone_dbm == pytest.approx(-40 + 10 * math.log10(4), abs=0.01)
    assert found.iip3_dbm == pytest.approx(0.0, abs=0.1)
    assert found.iip3_avail_dbm == pytest.approx(-10 * math.log10(4), abs=0.1)
    assert found.slopes == pytest.approx((3.0, 3.0), abs=0.05)
    _, available, _, _ = post.twotone_levels(cubic_run)
    assert available == pytest.approx([-40.0, -35.0], abs=0.01)


def test_run_of_another_level_fails(cubic_run):
    with pytest.raises(LevelError, match="not -35 dBm"):
        iip3_level.read_run(cubic_run, "extracted", "mos_tt", -35)


@pytest.mark.parametrize("step", [2e-4, -2e-4])
def test_printed_figure_that_disagrees_fails(cubic_run, tmp_path, step):
    folder = tmp_path / cubic_run.name
    folder.mkdir()
    for path in cubic_run.glob("twotone_*.dat"):
        (folder / path.name).write_bytes(path.read_bytes())
    lines = (cubic_run / "post.log").read_text().splitlines()
    name, value = lines[0].split(" = ")
    assert name == "iip3_dbm"
    (folder / "post.log").write_text("\n".join([f"{name} = {float(value) + step:.4f}", *lines[1:]]) + "\n")
    with pytest.raises(LevelError, match="iip3_dbm reads"):
        iip3_level.read_run(folder, "extracted", "mos_tt", -40)


def test_refusal_where_the_slopes_hold_fails(cubic_run, tmp_path):
    folder = tmp_path / cubic_run.name
    folder.mkdir()
    for path in cubic_run.glob("twotone_*.dat"):
        (folder / path.name).write_bytes(path.read_bytes())
    (folder / "post.log").write_text("post: twotone: the lower IM3 product rises 2.509 dB/dB, "
                                     "outside 3.0 +- 0.3; no IIP3 is read from it\n")
    with pytest.raises(LevelError, match="inside the window"):
        iip3_level.read_run(folder, "extracted", "mos_tt", -40)


@pytest.mark.parametrize("text, message", [
    (None, "no post.log"),
    ("", "neither"),
    ("iip3_dbm = 1.2O\n", "not a number"),
    ("iip3 is 1.2\n", "unread line"),
    ("iip3_dbm = 1.2\npost: twotone: no IIP3 is read from it\n", "neither"),
])
def test_garbled_post_log_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "post.log").write_text(text)
    with pytest.raises(LevelError, match=message):
        iip3_level.printed_figures(tmp_path / "post.log")


def test_refusal_is_read(tmp_path):
    line = "post: twotone: the lower IM3 product rises 2.509 dB/dB, outside 3.0 +- 0.3; no IIP3 is read from it"
    (tmp_path / "post.log").write_text(line + "\n")
    assert iip3_level.printed_figures(tmp_path / "post.log") == ({}, line)


@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_worst_is_the_least_either_way(first, second):
    found = iip3_level.worst([reading("mos_tt", -30, first), reading("mos_ss", -30, second)])
    assert found.iip3_dbm == 1.2


@pytest.mark.parametrize("order", [1, -1])
def test_a_run_that_read_no_iip3_is_worst(order):
    chosen = [reading("mos_tt", -18, -5.0), reading("mos_ss", -18, None, (2.5, 2.9))][::order]
    assert iip3_level.worst(chosen).corner == "mos_ss"


def test_worst_of_nothing_fails():
    with pytest.raises(LevelError):
        iip3_level.worst([])


@pytest.mark.parametrize("iip3, fails", [(-0.01, True), (0.0, False), (0.01, False)])
def test_first_failure_at_the_limit(iip3, fails):
    readings = [reading("mos_tt", -30, 1.5), reading("mos_tt", -20, iip3), reading("mos_ss", -20, 0.8)]
    found = iip3_level.first_failure(readings, 0.0)
    assert (found is not None) == fails
    if fails:
        assert (found.level, found.corner) == (-20.0, "mos_tt")


@pytest.mark.parametrize("order", [1, -1])
def test_first_failure_is_the_lowest_failing_level(order):
    readings = [reading("mos_tt", -19, None, (2.69, 2.8)), reading("mos_tt", -18, -0.5),
                reading("mos_tt", -20, 0.5)][::order]
    found = iip3_level.first_failure(readings, 0.0)
    assert found.level == -19.0


def test_failure_text_names_level_corner_and_slope():
    readings = [reading("mos_tt", -20, 0.6, (2.84, 2.79)), reading("mos_ss", -20, 0.7),
                reading("mos_tt", -19, 0.4), reading("mos_ss", -19, None, (2.69, 2.75))]
    text = iip3_level.failure_text(readings, "extracted", 0.0)
    assert text == ("On the extracted netlist the row first fails at -19 dBm tones, where 1 of 2 corners "
                    "miss it, and at mos_ss no IIP3 is read, because an IM3 product rises 2.69 dB/dB, "
                    "outside 3 ± 0.3. At -20 dBm every corner still holds it, with the least IIP3 "
                    "0.60 dBm at mos_tt.")


def test_failure_text_below_the_limit():
    readings = [reading("mos_tt", -25, 0.2), reading("mos_ss", -25, 0.1),
                reading("mos_tt", -20, -0.01), reading("mos_ss", -20, -0.02)]
    text = iip3_level.failure_text(readings, "extracted", 0.0)
    assert text == ("On the extracted netlist the row first fails at -20 dBm tones, where 2 of 2 corners "
                    "miss it, and IIP3 at mos_ss is -0.02 dBm, below 0 dBm. At -25 dBm every corner "
                    "still holds it, with the least IIP3 0.10 dBm at mos_ss.")


def test_failure_text_when_every_level_holds():
    readings = [reading("mos_tt", -20, 0.6), reading("mos_tt", -30, 1.5)]
    assert iip3_level.failure_text(readings, "extracted", 0.0) == (
        "On the extracted netlist every corner holds the row up to -20 dBm tones.")


def test_run_folder_names_the_shift():
    assert iip3_level.run_folder("out", "mos_tt", -40).name == "mos_tt_shift_-10.0"
    assert iip3_level.run_folder("out", "mos_tt", -30).name == "mos_tt_shift_0.0"
    line = iip3_level.command("schematic", "mos_ss", (-40, -18), "out", 2)
    assert line[line.index("--at") + 1] == "shift=-10,12" and line[-1] == "--schematic"
