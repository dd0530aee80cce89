import math
import re

import numpy as np
import pytest

from bench import tones
from bench.tones import ToneError

RF = 1.57542e9
LO = 1.40042e9
IF = RF - LO
SUM = RF + LO

# dc and four tones spanning 60 dB
DC = 0.6
FREQUENCIES = (IF, RF, LO, SUM)
AMPLITUDES = (0.2, 2e-4, 0.02, 2e-3)
PHASES = (0.3, -1.1, 2.0, 0.7)


def uneven_time(length, shortest, longest, seed=1575):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(2 * length / shortest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= length]


def tone_sum(time, frequencies, amplitudes, phases, dc=0.0):
    values = np.full_like(time, dc)
    for frequency, amplitude, phase in zip(frequencies, amplitudes, phases):
        values += amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return values


def write_wrdata(path, time, vectors):
    names = ["time", *vectors]
    columns = [time, *vectors.values()]
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def mixer_record(extra=(), shortest=20e-12, longest=80e-12):
    time = uneven_time(100e-9, shortest, longest)
    values = tone_sum(time, FREQUENCIES, AMPLITUDES, PHASES, DC)
    for frequency, amplitude in extra:
        values += amplitude * np.cos(2 * np.pi * frequency * time + 0.4)
    return time, values


def db_error(measured, expected):
    return np.abs(20 * np.log10(np.asarray(measured) / np.asarray(expected)))


# fit on a non-uniform record

def test_tones_read_back_from_wrdata(tmp_path):
    time, values = mixer_record()
    path = write_wrdata(tmp_path / "ifp.txt", time, {"v(ifp)": values, "i(vlo)": -values})
    waveform = tones.read_waveform(path)
    assert list(waveform) == ["time", "v(ifp)", "i(vlo)"]
    assert np.ptp(np.diff(waveform["time"])) > 50e-12

    fit = tones.fit_tones(waveform["time"], waveform["v(ifp)"], FREQUENCIES)
    assert np.all(db_error(fit.amplitudes, AMPLITUDES) < 0.01)
    assert np.allclose(fit.phases, PHASES, atol=1e-3)
    assert fit.dc == pytest.approx(DC, abs=1e-6)
    assert fit.residual < 1e-6


def test_small_distant_tone_left_out_of_model():
    time, values = mixer_record(extra=[(2 * LO, 1e-3 * AMPLITUDES[0])],
                                shortest=5e-12, longest=20e-12)
    fit = tones.fit_tones(time, values, FREQUENCIES)
    assert np.all(db_error(fit.amplitudes, AMPLITUDES) < 0.01)


@pytest.mark.xfail(strict=True, reason="an unmodelled tone leaks through the trapezoid weights "
                   "at about -50 dB of its own size when steps are a sixth of its period, "
                   "which moves the -60 dBc RF tone by 0.026 dB")
def test_small_distant_tone_left_out_of_coarse_model():
    time, values = mixer_record(extra=[(2 * LO, 1e-3 * AMPLITUDES[0])])
    fit = tones.fit_tones(time, values, FREQUENCIES)
    assert np.all(db_error(fit.amplitudes, AMPLITUDES) < 0.01)


def test_large_tone_left_out_of_model_fails():
    time, values = mixer_record(extra=[(2 * LO, 0.1 * AMPLITUDES[0])])
    with pytest.raises(ToneError, match="does not model"):
        tones.fit_tones(time, values, FREQUENCIES)


def test_residual_limit_edges():
    time, values = mixer_record(extra=[(2 * LO, 5e-3 * AMPLITUDES[0])])
    residual = tones.fit_tones(time, values, FREQUENCIES, residual_limit=1.0).residual
    assert 1e-3 < residual < 1e-2

    # the ratio prints to three figures, so the case past the limit stands 2 % beyond it
    tones.fit_tones(time, values, FREQUENCIES, residual_limit=residual * 1.001)
    with pytest.raises(ToneError, match="does not model") as refusal:
        tones.fit_tones(time, values, FREQUENCIES, residual_limit=residual * 0.98)
    printed, limit = re.search(r"ratio (\S+) exceeds (\S+):", str(refusal.value)).groups()
    assert float(printed) > float(limit)


def test_span_leaves_out_start_up():
    time, values = mixer_record()
    values = values + 0.3 * np.exp(-time / 5e-9)
    with pytest.raises(ToneError, match="does not model"):
        tones.fit_tones(time, values, FREQUENCIES)

    fit = tones.fit_tones(time, values, FREQUENCIES, start=40e-9)
    assert np.all(db_error(fit.amplitudes, AMPLITUDES) < 0.01)


# resolution and sampling

@pytest.mark.parametrize("periods, resolved", [(4.04, True), (3.96, False)])
def test_close_tones_resolution_edge(periods, resolved):
    spacing = 50e6
    frequencies = (1e9, 1e9 + spacing)
    time = np.linspace(0, periods / spacing, 2000)
    values = tone_sum(time, frequencies, (1.0, 0.5), (0.0, 1.0))
    if resolved:
        fit = tones.fit_tones(time, values, frequencies)
        assert np.all(db_error(fit.amplitudes, (1.0, 0.5)) < 0.01)
    else:
        with pytest.raises(ToneError, match="does not resolve"):
            tones.fit_tones(time, values, frequencies)


def test_lowest_tone_needs_four_periods():
    time = np.linspace(0, 3.96 / IF, 2000)
    values = tone_sum(time, (IF,), (1.0,), (0.0,))
    with pytest.raises(ToneError, match="does not resolve"):
        tones.fit_tones(time, values, (IF,))


@pytest.mark.parametrize("gap, sampled", [(80e-12, True), (90e-12, False)])
def test_longest_step_edge(gap, sampled):
    time = np.arange(0, 100e-9, 20e-12)
    time = np.concatenate((time[:2000], time[2000:] + gap - 20e-12))
    values = tone_sum(time, FREQUENCIES, AMPLITUDES, PHASES, DC)
    if sampled:
        tones.fit_tones(time, values, FREQUENCIES)
    else:
        with pytest.raises(ToneError, match="under-sampled"):
            tones.fit_tones(time, values, FREQUENCIES)


@pytest.mark.parametrize("frequencies, message", [
    ((), "no frequency"),
    ((RF, LO, RF), "twice"),
    ((RF, 0.0), "positive"),
    ((RF, -IF), "positive"),
    ((RF, math.nan), "positive"),
])
def test_bad_frequency_lists(frequencies, message):
    time, values = mixer_record()
    with pytest.raises(ToneError, match=message):
        tones.fit_tones(time, values, frequencies)


def test_span_outside_record_fails():
    time, values = mixer_record()
    with pytest.raises(ToneError, match="outside the record"):
        tones.fit_tones(time, values, FREQUENCIES, start=-1e-9)
    with pytest.raises(ToneError, match="outside the record"):
        tones.fit_tones(time, values, FREQUENCIES, start=60e-9, stop=50e-9)


def test_too_few_samples_fail():
    time = np.linspace(0, 30e-9, 30)
    values = tone_sum(time, (IF,), (1.0,), (0.0,))
    with pytest.raises(ToneError, match="unknowns"):
        tones.fit_tones(time, values, (IF, 2 * IF, 3 * IF, 4 * IF))


def test_constant_waveform_fails():
    time, _ = mixer_record()
    with pytest.raises(ToneError, match="constant"):
        tones.fit_tones(time, np.full_like(time, 0.6), FREQUENCIES)


def test_nan_in_values_fails():
    time, values = mixer_record()
    values[100] = math.nan
    with pytest.raises(ToneError, match="NaN"):
        tones.fit_tones(time, values, FREQUENCIES)


# reading wrdata files

def good_rows(count=20):
    return [f" {k * 1e-11: .8e}  {math.sin(k): .8e}" for k in range(count)]


def write_lines(tmp_path, lines):
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_missing_file(tmp_path):
    with pytest.raises(ToneError, match="cannot read"):
        tones.read_waveform(tmp_path / "absent.txt")


def test_read_empty_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(ToneError, match="empty"):
        tones.read_waveform(path)


def test_read_header_only(tmp_path):
    with pytest.raises(ToneError, match="0 rows"):
        tones.read_waveform(write_lines(tmp_path, [" time  v(ifp)"]))


def test_read_too_few_rows(tmp_path):
    path = write_lines(tmp_path, [" time  v(ifp)", *good_rows(15)])
    with pytest.raises(ToneError, match="15 rows"):
        tones.read_waveform(path)


def test_read_no_header(tmp_path):
    with pytest.raises(ToneError, match="wave.txt:1: no header"):
        tones.read_waveform(write_lines(tmp_path, good_rows()))


def test_read_no_time_column(tmp_path):
    path = write_lines(tmp_path, [" v(ifp)  v(ifn)", *good_rows()])
    with pytest.raises(ToneError, match="wave.txt:1: the first column"):
        tones.read_waveform(path)


def test_read_repeated_name(tmp_path):
    path = write_lines(tmp_path, [" time  v(ifp)  v(ifp)", *good_rows()])
    with pytest.raises(ToneError, match="twice"):
        tones.read_waveform(path)


@pytest.mark.parametrize("row, message", [
    (" 1.0e-9x  0.5", "'1.0e-9x' is not a number"),
    (" 1.0e-9  0.5  0.5", "3 fields"),
    (" 1.0e-9", "1 fields"),
    (" 1.0e-9  nan", "a value is NaN"),
    (" 1.0e-9  -inf", "a value is NaN or infinite"),
])
def test_read_bad_row(tmp_path, row, message):
    rows = good_rows()
    rows[4] = row
    path = write_lines(tmp_path, [" time  v(ifp)", *rows])
    with pytest.raises(ToneError, match=f"wave.txt:6: {message}"):
        tones.read_waveform(path)


@pytest.mark.parametrize("time", ["3.00000000e-11", "2.00000000e-11"])
def test_read_time_not_increasing(tmp_path, time):
    rows = good_rows()
    rows[4] = f" {time}  0.5"
    path = write_lines(tmp_path, [" time  v(ifp)", *rows])
    with pytest.raises(ToneError, match="wave.txt:6: time"):
        tones.read_waveform(path)


# IIP3

def cubic_outputs(level_dbm, a1, a3, frequencies):
    amplitude = math.sqrt(2 * 100 * 1e-3 * 10 ** (level_dbm / 10))
    time = uneven_time(500e-9, 50e-12, 150e-12)
    drive = tone_sum(time, frequencies[:2], (amplitude, amplitude), (0.0, 0.9))
    output = a1 * drive + a3 * drive ** 3
    return tones.fit_tones(time, output, frequencies).amplitudes


def test_iip3_of_cubic_matches_hand_value():
    # hand value for y = a1 x + a3 x^3: tone amplitude at the intercept A^2 = (4/3)|a1/a3|
    a1, intercept_dbm = 0.8, 5.0
    intercept_amplitude_squared = 2 * 100 * 1e-3 * 10 ** (intercept_dbm / 10)
    a3 = -(4 / 3) * a1 / intercept_amplitude_squared
    assert tones.dbm_in_100_ohm(math.sqrt((4 / 3) * abs(a1 / a3))) == pytest.approx(5.0)

    f1, f2 = 170e6, 180e6
    frequencies = (f1, f2, 2 * f1 - f2, 2 * f2 - f1)
    levels = (-30.0, -25.0)
    amplitudes = [cubic_outputs(level, a1, a3, frequencies) for level in levels]
    fundamentals = [pair[:2] for pair in amplitudes]
    products = [pair[2:] for pair in amplitudes]

    iip3, lower_slope, upper_slope = tones.iip3_dbm(levels, fundamentals, products)
    assert iip3 == pytest.approx(intercept_dbm, abs=0.05)
    assert lower_slope == pytest.approx(3.0, abs=0.01)
    assert upper_slope == pytest.approx(3.0, abs=0.01)


def slope_case(lower_slope, upper_slope, lower_product=1e-5, upper_product=1e-5):
    levels = (-30.0, -25.0)
    fundamentals = ((0.1, 0.1), (0.1 * 10 ** 0.25, 0.1 * 10 ** 0.25))
    products = ((lower_product, upper_product),
                (lower_product * 10 ** (lower_slope * 5 / 20),
                 upper_product * 10 ** (upper_slope * 5 / 20)))
    return levels, fundamentals, products


@pytest.mark.parametrize("slope", [2.7, 2.71, 3.0, 3.29, 3.3])
def test_iip3_slope_inside(slope):
    _, lower_slope, upper_slope = tones.iip3_dbm(*slope_case(slope, 3.0))
    assert lower_slope == pytest.approx(slope)
    _, lower_slope, upper_slope = tones.iip3_dbm(*slope_case(3.0, slope))
    assert upper_slope == pytest.approx(slope)


@pytest.mark.parametrize("slope", [2.69, 3.31])
def test_iip3_slope_outside(slope):
    with pytest.raises(ToneError, match="lower IM3"):
        tones.iip3_dbm(*slope_case(slope, 3.0))
    with pytest.raises(ToneError, match="upper IM3"):
        tones.iip3_dbm(*slope_case(3.0, slope))


def test_iip3_worst_side_either_order():
    # fundamentals at -20 dB, products at -100 and -94 dB
    iip3, _, _ = tones.iip3_dbm(*slope_case(3.0, 3.0, lower_product=2e-5))
    assert iip3 == pytest.approx(-30 + (-20 - 20 * math.log10(2e-5)) / 2)
    assert iip3 == pytest.approx(6.99, abs=0.01)

    iip3, _, _ = tones.iip3_dbm(*slope_case(3.0, 3.0, upper_product=2e-5))
    assert iip3 == pytest.approx(6.99, abs=0.01)

    iip3, _, _ = tones.iip3_dbm(*slope_case(3.0, 3.0, upper_product=0.5e-5))
    assert iip3 == pytest.approx(10.0)


@pytest.mark.parametrize("levels, fundamentals, products, message", [
    ((-30, -25, -20), ((1, 1), (1, 1)), ((1, 1), (1, 1)), "shapes"),
    ((-30, -25), ((1, 1, 1), (1, 1, 1)), ((1, 1), (1, 1)), "shapes"),
    ((-25, -30), ((1, 1), (1, 1)), ((1, 1), (1, 1)), "ascending"),
    ((-30, -30), ((1, 1), (1, 1)), ((1, 1), (1, 1)), "ascending"),
    ((-30, math.nan), ((1, 1), (1, 1)), ((1, 1), (1, 1)), "ascending"),
    ((-30, -25), ((1, 0), (1, 1)), ((1, 1), (1, 1)), "fundamental"),
    ((-30, -25), ((1, 1), (1, 1)), ((1, 1), (-1, 1)), "product"),
])
def test_iip3_bad_inputs(levels, fundamentals, products, message):
    with pytest.raises(ToneError, match=message):
        tones.iip3_dbm(levels, fundamentals, products)


# P1dB

def third_order_gains(levels, p1db):
    ratio = 10 ** (-1 / 20)
    c = (1 - ratio) / 10 ** (p1db / 10)
    return 12.0 + 20 * np.log10(1 - c * 10 ** (np.asarray(levels) / 10))


def test_p1db_between_one_db_steps():
    levels = np.array([-40.0, *range(-14, -7)])
    gains = third_order_gains(levels, -10.4)
    stepped = levels[np.argmax(gains[0] - gains >= 1)]
    assert stepped == -10.0

    p1db = tones.p1db_dbm(levels, gains)
    assert p1db == pytest.approx(-10.4, abs=0.01)
    assert abs(p1db - stepped) > 0.3


def test_p1db_exact_against_its_reference():
    levels = np.array([-40.0, *range(-14, -7)])
    gains = third_order_gains(levels, -10.4)
    ratio = 10 ** (-1 / 20)
    c = (1 - ratio) / 10 ** -1.04
    reference = 1 - c * 10 ** -4
    exact = 10 * math.log10((1 - ratio * reference) / c)
    assert tones.p1db_dbm(levels, gains) == pytest.approx(exact, abs=1e-9)


def tanh_ratio(drive):
    angles = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return 2 * np.mean(np.tanh(drive * np.cos(angles)) * np.cos(angles)) / drive


def test_p1db_tanh_two_db_steps():
    scale = 0.28
    low, high = 1e-3, 10.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if tanh_ratio(middle) > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    true_p1db = tones.dbm_in_100_ohm(low * scale)

    levels = np.arange(-40.0, 8.0, 2.0)
    assert np.min(np.abs(levels - true_p1db)) > 0.5
    drives = np.sqrt(2 * 100 * 1e-3 * 10 ** (levels / 10)) / scale
    gains = [20 * math.log10(tanh_ratio(drive)) for drive in drives]
    assert tones.p1db_dbm(levels, gains) == pytest.approx(true_p1db, abs=0.1)


def test_p1db_no_compression_in_range():
    levels = np.array([-40.0, *range(-30, -19)])
    with pytest.raises(ToneError, match="no compression found in range"):
        tones.p1db_dbm(levels, third_order_gains(levels, -10.4))


def test_p1db_compressed_reference_fails():
    # a sweep that starts at -14 dBm on a -10.4 dBm curve would read -9.0 dBm
    levels = np.arange(-14.0, -7.0)
    with pytest.raises(ToneError, match="already compressed"):
        tones.p1db_dbm(levels, third_order_gains(levels, -10.4))


def test_p1db_coarse_bracket_fails():
    with pytest.raises(ToneError, match="too coarse"):
        tones.p1db_dbm([-40.0, -5.0, 0.0], [10.0, 6.5, 3.0])


@pytest.mark.parametrize("levels, gains, message", [
    ([-40.0], [10.0], "at least two"),
    ([-40.0, -30.0, -20.0], [10.0, 10.0], "at least two"),
    ([-40.0, -20.0, -30.0], [10.0, 10.0, 8.0], "not ascending"),
    ([-40.0, -30.0, -30.0], [10.0, 10.0, 8.0], "not ascending"),
    ([-40.0, -30.0, -20.0], [10.0, math.nan, 8.0], "NaN"),
    ([-40.0, math.inf, -20.0], [10.0, 10.0, 8.0], "NaN"),
])
def test_p1db_bad_inputs(levels, gains, message):
    with pytest.raises(ToneError, match=message):
        tones.p1db_dbm(levels, gains)


# power and gain by hand

def test_dbm_in_100_ohm_by_hand():
    assert tones.dbm_in_100_ohm(1.0) == pytest.approx(10 * math.log10(1 / 200 / 1e-3))
    assert tones.dbm_in_100_ohm(1.0) == pytest.approx(6.9897, abs=1e-4)


def test_available_power_is_matched_pin_power():
    assert tones.available_dbm(2.0) == pytest.approx(tones.dbm_in_100_ohm(1.0))
    assert tones.available_dbm(1.0) == pytest.approx(tones.dbm_in_100_ohm(1.0) - 6.0206,
                                                     abs=1e-4)


def test_gain_by_hand():
    assert tones.gain_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("call", [
    lambda: tones.gain_db(0.0, 1.0),
    lambda: tones.gain_db(1.0, -1.0),
    lambda: tones.gain_db(math.nan, 1.0),
    lambda: tones.gain_db(1.0, math.inf),
    lambda: tones.dbm_in_100_ohm(0.0),
    lambda: tones.available_dbm(math.nan),
])
def test_power_and_gain_refuse_bad_amplitudes(call):
    with pytest.raises(ToneError, match="positive and finite"):
        call()
