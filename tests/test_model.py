import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
from model import BenchError  # noqa: E402


def grid(start, stop, per_decade=40):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def band_pass_db(freqs, gain_db, low_hz, high_hz):
    return [gain_db - 10 * math.log10(1 + (low_hz / f) ** 2) - 10 * math.log10(1 + (f / high_hz) ** 2)
            for f in freqs]


# small-signal

def test_cutoffs_of_a_band_pass():
    freqs = grid(100, 1e9)
    magnitudes = band_pass_db(freqs, 18.0, 10e3, 40e6)
    midband = model.level_db(freqs, magnitudes, 1e6)
    assert midband == pytest.approx(18.0, abs=0.01)
    assert model.upper_cutoff(freqs, magnitudes, 1e6, midband) == pytest.approx(40e6, rel=0.01)
    assert model.lower_cutoff(freqs, magnitudes, 1e6, midband) == pytest.approx(10e3, rel=0.01)


def test_cutoff_missing_fails():
    freqs = grid(1e3, 1e6)
    magnitudes = band_pass_db(freqs, 0.0, 1.0, 1e9)
    with pytest.raises(BenchError):
        model.upper_cutoff(freqs, magnitudes, 1e4, 0.0)
    with pytest.raises(BenchError):
        model.lower_cutoff(freqs, magnitudes, 1e4, 0.0)


def test_flat_band_takes_the_largest_gain_in_either_order():
    assert model.flat_band([1e6, 2e6, 4e6], [10.0, 12.0, 11.0], 1e6, 1e7) == (2e6, 12.0)
    assert model.flat_band([1e6, 2e6, 4e6], [12.0, 10.0, 11.0], 1e6, 1e7) == (1e6, 12.0)
    with pytest.raises(BenchError):
        model.flat_band([1e6], [0.0], 2e6, 3e6)


@pytest.mark.parametrize("natural_hz, quality", [(40e6, 0.73), (100e6, 0.27), (30e6, 1.2)])
def test_pole_pair_round_trip(natural_hz, quality):
    freqs = grid(1e5, 1e9, 200)
    magnitudes = [model.pair_level_db(f, natural_hz, quality) for f in freqs]
    cutoff = model.upper_cutoff(freqs, magnitudes, 1e5, 0.0)
    drop = -model.level_db(freqs, magnitudes, 2 * cutoff)
    fitted_hz, fitted_quality = model.pole_pair(cutoff, drop)
    assert fitted_hz == pytest.approx(natural_hz, rel=0.1)
    assert fitted_quality == pytest.approx(quality, rel=0.1)
    for freq in (cutoff, 2 * cutoff, 4 * cutoff):
        assert model.pair_level_db(freq, fitted_hz, fitted_quality) == pytest.approx(
            model.pair_level_db(freq, natural_hz, quality), abs=0.1)


def test_one_pole_where_the_drop_is_that_of_one_pole():
    assert model.pole_pair(30e6, 10 * math.log10(5.0)) == (30e6, 0.0)
    assert model.pole_pair(30e6, 10 * math.log10(5.0) + 1e-4) == (30e6, 0.0)
    assert model.pole_pair(30e6, 6.0) == (30e6, 0.0)
    assert model.pair_level_db(30e6, 30e6, 0.0) == pytest.approx(-3.0103, abs=1e-3)


@pytest.mark.parametrize("loop_hz, inner_hz", [(700e3, 1.9e6), (11e3, 210e3), (500e3, 800e3)])
def test_loop_fit_round_trip(loop_hz, inner_hz):
    freqs = grid(100, 1e8, 400)
    magnitudes = [model.loop_level_db(f, loop_hz, inner_hz) for f in freqs]
    cutoff = model.lower_cutoff(freqs, magnitudes, 1e8, 0.0)
    peak = model.flat_band(freqs, magnitudes, 100, 1e8)[1]
    fitted_loop, fitted_inner = model.loop_fit(cutoff, peak)
    assert fitted_loop == pytest.approx(loop_hz, rel=0.02)
    assert fitted_inner == pytest.approx(inner_hz, rel=0.05)


def test_loop_fit_of_one_pole_and_of_too_much_peaking():
    assert model.loop_level_db(10e3, 10e3, 0.0) == pytest.approx(-3.0103, abs=1e-3)
    assert model.loop_fit(10e3, 0.0) == (10e3, 0.0)
    with pytest.raises(BenchError):
        model.loop_fit(10e3, 40.0)


# transient

def test_edges_and_their_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    falling = [1.0, 1.0, 0.0, 0.0]
    assert model.falling_time(times, falling, 0.25) == pytest.approx(1.75)
    assert model.rising_time(times, [1 - v for v in falling], 0.25) == pytest.approx(1.25)
    with pytest.raises(BenchError):
        model.falling_time(times, [1 - v for v in falling], 0.5)
    with pytest.raises(BenchError):
        model.falling_time(times, falling, 0.5, after=2.5)


def test_mean_between():
    times = [0.0, 1.0, 2.0, 3.0]
    assert model.mean_between(times, [1.0, 2.0, 4.0, 8.0], 1.0, 2.0) == pytest.approx(3.0)
    with pytest.raises(BenchError):
        model.mean_between(times, [0.0] * 4, 5.0, 6.0)


def test_fall_rate_between_two_levels():
    times = [index * 1e-9 for index in range(800)]
    kicked = [0.15 if t < 100e-9 else (0.13 if t < 110e-9 else 0.15 - 2e5 * (t - 110e-9)) for t in times]
    assert model.fall_rate(times, kicked, 0.0, 0.12, 0.09) == pytest.approx(2e5, rel=1e-3)
    assert model.fall_rate(times, kicked, 0.0, 0.12, 0.10) == pytest.approx(2e5, rel=1e-3)
    with pytest.raises(BenchError):
        model.fall_rate(times, kicked, 0.0, 0.09, 0.12)
    with pytest.raises(BenchError):
        model.fall_rate(times, [0.15] * 800, 0.0, 0.12, 0.09)


def test_linear_range_round_trip():
    omega = 2 * math.pi * 600e3
    slope = omega * 0.07 * math.tanh(0.15 / 0.07)
    assert model.linear_range(slope, omega, 0.15) == pytest.approx(0.07, rel=1e-4)
    with pytest.raises(BenchError):
        model.linear_range(omega * 0.16, omega, 0.15)
    with pytest.raises(BenchError):
        model.linear_range(-slope, omega, 0.15)


def exponential(sign, tau=0.3e-6, start=1e-6, height=0.159):
    times = [index * 1e-9 for index in range(7000)]
    return times, [sign * height * math.exp(-(t - start) / tau) if t >= start else sign * height for t in times]


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_wakeup_time_of_an_exponential(sign):
    times, errors = exponential(sign)
    expected = 0.3e-6 * math.log(0.159 / 0.010)
    assert model.wakeup_time(times, errors, 1e-6, 0.010) == pytest.approx(expected, rel=1e-3)
    assert model.wakeup_time(times, errors, 0.5e-6, 0.010) == pytest.approx(expected + 0.5e-6, rel=1e-3)


def test_wakeup_time_fails_outside_the_band_or_never_out():
    times, errors = exponential(1.0, tau=10e-6)
    with pytest.raises(BenchError):
        model.wakeup_time(times, errors, 1e-6, 0.010)
    times, errors = exponential(1.0, height=0.005)
    with pytest.raises(BenchError):
        model.wakeup_time(times, errors, 1e-6, 0.010)


def test_error_percent_is_against_the_transistors():
    assert model.error_percent(1.1e-6, 1.0e-6) == pytest.approx(10.0)
    assert model.error_percent(1.0e-6, 1.1e-6) == pytest.approx(9.0909, rel=1e-4)
    with pytest.raises(BenchError):
        model.error_percent(1.0e-6, 0.0)


# readers

def test_read_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0e-9  2.5\n 2.0e-9 -3.5\n\n")
    assert model.read_columns(path, 2) == [[1e-9, 2e-9], [2.5, -3.5]]


@pytest.mark.parametrize("text", ["1.0 2.0\n2.0 nan-ish\n", "1.0 2.0\n2.0\n", "1.0 2.0\n", ""])
def test_read_columns_garbled_fails(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        model.read_columns(path, 2)


def test_read_columns_missing_fails(tmp_path):
    with pytest.raises(BenchError):
        model.read_columns(tmp_path / "absent.txt", 2)


def test_read_printed():
    text = "pd_fall_ns = 1000.000\ncancel_en_rise_ns = 2075.000\n"
    assert model.read_printed(text, "cancel_en_rise_ns") == pytest.approx(2075.0)
    with pytest.raises(BenchError):
        model.read_printed(text, "cancel_fast_fall_ns")
    with pytest.raises(BenchError):
        model.read_printed(text + text, "pd_fall_ns")


# the model's own responses

def first_order(tau, height=1.0, stop=None, step=None, high_pass=False):
    stop = stop or 30 * tau
    step = step or tau / 50
    times = [index * step for index in range(int(stop / step) + 1)]
    if high_pass:
        return times, [height * math.exp(-t / tau) for t in times]
    return times, [height * (1 - math.exp(-t / tau)) for t in times]


def test_step_response_of_a_low_pass():
    tau = 1e-8
    cutoff = 1 / (2 * math.pi * tau)
    times, values = first_order(tau, height=3.0)
    levels = model.step_response_db(times, values, 1.5, [cutoff / 100, cutoff, 10 * cutoff])
    assert levels[0] == pytest.approx(20 * math.log10(2.0), abs=0.01)
    assert levels[1] == pytest.approx(20 * math.log10(2.0) - 3.0103, abs=0.02)
    assert levels[2] == pytest.approx(20 * math.log10(2.0 / math.sqrt(101)), abs=0.05)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_response_of_a_high_pass(sign):
    tau = 15e-6
    cutoff = 1 / (2 * math.pi * tau)
    times, values = first_order(tau, height=sign * 7.7e-3, high_pass=True)
    levels = model.step_response_db(times, values, 1e-3, [cutoff / 10, cutoff, 100 * cutoff])
    assert levels[0] == pytest.approx(20 * math.log10(7.7 / math.sqrt(101)), abs=0.05)
    assert levels[1] == pytest.approx(20 * math.log10(7.7) - 3.0103, abs=0.02)
    assert levels[2] == pytest.approx(20 * math.log10(7.7), abs=0.01)


def test_step_response_with_uneven_samples():
    tau = 1e-6
    times, values = first_order(tau, high_pass=True)
    kept = [(t, v) for index, (t, v) in enumerate(zip(times, values)) if t < 2 * tau or index % 7 == 0]
    level = model.step_response_db([t for t, _ in kept], [v for _, v in kept], 1.0, [1 / (2 * math.pi * tau)])[0]
    assert level == pytest.approx(-3.0103, abs=0.02)


@pytest.mark.parametrize("times, values, step", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 1.0], 1.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 1.0),
    ([0.0], [0.0], 1.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.0),
])
def test_step_response_garbled_fails(times, values, step):
    with pytest.raises(BenchError):
        model.step_response_db(times, values, step, [1.0])


def test_frequencies():
    freqs = model.frequencies(100.0, 1e7)
    assert len(freqs) == 101
    assert freqs[0] == pytest.approx(100.0) and freqs[20] == pytest.approx(1e3) and freqs[-1] == pytest.approx(1e7)


def test_after_a_step():
    times, values = model.after([0.0, 1.0, 2.0, 3.0], [0.5, 0.5, 2.5, 1.5], 1.5)
    assert times == [pytest.approx(0.5), pytest.approx(1.5)]
    assert values == [pytest.approx(2.0), pytest.approx(1.0)]
    with pytest.raises(BenchError):
        model.after([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.0)
    with pytest.raises(BenchError):
        model.after([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.5)


def test_range_offset_of_a_clamped_ramp():
    gain, limit = 7.7, 0.41
    times = [index * 1e-8 for index in range(15000)]
    offsets = [1e3 * t for t in times]
    outputs = [max(0.001 * offset / 0.02, gain * offset - limit) for offset in offsets]
    assert model.range_offset(times, outputs, offsets, 0.010) == pytest.approx((limit + 0.010) / gain, rel=1e-4)
    with pytest.raises(BenchError):
        model.range_offset(times, [0.001] * len(times), offsets, 0.010)


def switched(kick, fast=0.5e-3, slow=1.2e-3, loop_hz=10.6e3, switch=5e-6):
    tau = 1 / (2 * math.pi * loop_hz)
    times = [index * 1e-8 for index in range(1500)]
    values = [fast if t < switch else slow + (fast + kick - slow) * math.exp(-(t - switch) / tau) for t in times]
    return times, values


@pytest.mark.parametrize("kick", [1.0e-3, -2.0e-3])
def test_kick_of_a_switch_that_the_slow_loop_removes(kick):
    times, values = switched(kick)
    assert model.kick(times, values, 5e-6, 6e-6, 0.5e-3, 1.2e-3, 10.6e3) == pytest.approx(kick, rel=0.01)


def test_kick_without_a_step_is_none_and_bad_windows_fail():
    times, values = switched(0.0)
    assert model.kick(times, values, 5e-6, 6e-6, 0.5e-3, 1.2e-3, 10.6e3) == pytest.approx(0.0, abs=1e-5)
    with pytest.raises(BenchError):
        model.kick(times, values, 5e-6, 0.0, 0.5e-3, 1.2e-3, 10.6e3)
    with pytest.raises(BenchError):
        model.kick(times, values, 50e-6, 6e-6, 0.5e-3, 1.2e-3, 10.6e3)


def test_parameter_module():
    text = model.parameter_module({"GAIN_3": 7.69}, "model_tb", {"CODE": 2, "OFFSET_V": -0.02})
    assert "defparam model_tb.stage.GAIN_3 = 7.69;" in text
    assert "defparam model_tb.CODE = 2;" in text and "defparam model_tb.OFFSET_V = -0.02;" in text


@pytest.mark.parametrize("held, step, slope", [(0.153, 0.006, -0.26e6), (-0.153, 0.018, 0.26e6)])
def test_release_step_through_the_slew(held, step, slope):
    release = 2.5e-6
    times = [index * 1e-9 for index in range(3500)]
    values = [held if t < release else held + step + slope * (t - release) for t in times]
    assert model.release_step(times, values, release) == (pytest.approx(held), pytest.approx(step, abs=1e-5))
    with pytest.raises(BenchError):
        model.release_step(times, values, 3.4e-6)


def test_release_step_of_a_slew_that_starts_late():
    release, delay, slope = 2.5e-6, 60e-9, -0.17e6
    times = [index * 1e-9 for index in range(4000)]
    values = [0.153 if t < release else 0.163 + slope * max(0.0, t - release - delay) for t in times]
    assert model.release_step(times, values, release)[1] == pytest.approx(0.010 - slope * delay, abs=1e-5)
