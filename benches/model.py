#!/usr/bin/env python3
"""Model bench: extracts the real-number model's parameters from the transistors at the run's
corner, runs the model with the sequencer's RTL, and compares its wake-up with the transistors'."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import sequencer
import wakeup_error
from decks import BenchError, compose, ngspice

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

INPUT_OFFSET_V = 0.020
SATURATION_OFFSET_V = 0.100
BAND_V = 0.010
CODES = 4


# readers

def read_columns(path, count):
    """Rows of a wrdata or sample file as lists of floats, with count columns in each."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise BenchError(f"{path.name}:{number}: {len(fields)} columns, expected {count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path.name}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise BenchError(f"{path.name} holds fewer than two rows")
    return [list(column) for column in zip(*rows)]


def read_printed(text, name):
    matches = re.findall(rf"^{name} = ([-+0-9.eE]+)$", text, re.MULTILINE)
    if len(matches) != 1:
        raise BenchError(f"'{name}' printed {len(matches)} times by the RTL run")
    return float(matches[0])


# small-signal measurements

def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise BenchError(f"{x:g} is outside the data ({xs[0]:g} to {xs[-1]:g})")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            x0, x1 = xs[index - 1], xs[index]
            if x1 == x0:
                return ys[index]
            return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - x0) / (x1 - x0)
    return ys[-1]


def level_db(freqs, magnitudes, freq):
    logs = [math.log10(f) for f in freqs]
    return interpolate(logs, magnitudes, math.log10(freq))


def crossing_log(f0, m0, f1, m1, level):
    fraction = (level - m0) / (m1 - m0)
    return 10 ** (math.log10(f0) + fraction * (math.log10(f1) - math.log10(f0)))


def upper_cutoff(freqs, magnitudes, reference_hz, reference_db):
    """First fall through reference_db - 3 dB above reference_hz."""
    level = reference_db - 3.0
    for index in range(1, len(freqs)):
        if freqs[index] <= reference_hz:
            continue
        if magnitudes[index - 1] >= level > magnitudes[index]:
            return crossing_log(freqs[index - 1], magnitudes[index - 1], freqs[index], magnitudes[index], level)
    raise BenchError(f"no upper -3 dB cutoff above {reference_hz:g} Hz")


def lower_cutoff(freqs, magnitudes, reference_hz, reference_db):
    """Last rise through reference_db - 3 dB below reference_hz."""
    level = reference_db - 3.0
    found = None
    for index in range(1, len(freqs)):
        if freqs[index] > reference_hz:
            break
        if magnitudes[index - 1] < level <= magnitudes[index]:
            found = crossing_log(freqs[index - 1], magnitudes[index - 1], freqs[index], magnitudes[index], level)
    if found is None:
        raise BenchError(f"no lower -3 dB cutoff below {reference_hz:g} Hz")
    return found


def flat_band(freqs, magnitudes, low_hz, high_hz):
    """Frequency and level of the largest gain between low_hz and high_hz."""
    band = [(m, f) for f, m in zip(freqs, magnitudes) if low_hz <= f <= high_hz]
    if not band:
        raise BenchError(f"no points between {low_hz:g} and {high_hz:g} Hz")
    magnitude, freq = max(band)
    return freq, magnitude


def pole_pair(cutoff_hz, drop_db):
    """Natural frequency and quality factor of a pole pair with its -3 dB point at cutoff_hz and
    drop_db below the midband at twice cutoff_hz, or (cutoff_hz, 0) for one pole where the drop is
    that of one pole (7 dB) or less, or where the pair's second pole would lie beyond ten times
    cutoff_hz."""
    loss = 10 ** (drop_db / 10.0)
    ratio = math.sqrt(max(loss - 5.0, 0.0) / 12.0)
    if ratio < 0.01:
        return cutoff_hz, 0.0
    damping = (1.0 - ratio * ratio) / ratio + 2.0
    if damping <= 0.0:
        raise BenchError(f"no pole pair falls {drop_db:g} dB at twice its cutoff")
    return cutoff_hz / math.sqrt(ratio), 1.0 / math.sqrt(damping)


def pair_level_db(freq, natural_hz, quality):
    """Level of a pole pair (or one pole where quality is 0) at freq, against its midband."""
    x = freq / natural_hz
    if quality == 0.0:
        return -10.0 * math.log10(1.0 + x * x)
    return -10.0 * math.log10((1.0 - x * x) ** 2 + (x / quality) ** 2)


def loop_level_db(freq, loop_hz, inner_hz):
    """Level of the stage's high-pass against its passband, for a canceller loop with an integrator
    of unity-gain frequency loop_hz and a pole at inner_hz inside the loop (0 for none)."""
    s = 1j * freq
    if inner_hz == 0.0:
        response = s / (s + loop_hz)
    else:
        response = s * (s + inner_hz) / (s * s + inner_hz * s + inner_hz * loop_hz)
    return 20.0 * math.log10(abs(response))


def loop_peak_db(ratio):
    """Peak of the high-pass of a loop whose inner pole is ratio times its unity-gain frequency."""
    return max(loop_level_db(10 ** (index / 100.0), 1.0, ratio) for index in range(-200, 201))


def loop_fit(cutoff_hz, peak_db):
    """Unity-gain frequency and inner pole of the canceller loop with its -3 dB point at cutoff_hz
    and peak_db of peaking, or (cutoff_hz, 0) where the peaking is that of one pole (none)."""
    if peak_db <= loop_peak_db(1e4):
        return cutoff_hz, 0.0
    if peak_db >= loop_peak_db(1e-2):
        raise BenchError(f"{peak_db:g} dB of peaking is more than the canceller loop can have")
    low, high = 1e-2, 1e4
    for _ in range(60):
        middle = math.sqrt(low * high)
        if loop_peak_db(middle) > peak_db:
            low = middle
        else:
            high = middle
    ratio = math.sqrt(low * high)

    # -3 dB point of the loop with a unity-gain frequency of 1, on the rise below the peak
    lower, upper = 1e-4, 10.0
    for _ in range(100):
        middle = math.sqrt(lower * upper)
        if loop_level_db(middle, 1.0, ratio) < -3.0103:
            lower = middle
        else:
            upper = middle
    loop_hz = cutoff_hz / math.sqrt(lower * upper)
    return loop_hz, ratio * loop_hz


# transient measurements

def mean_between(times, values, start, stop):
    window = [v for t, v in zip(times, values) if start <= t <= stop]
    if not window:
        raise BenchError(f"no samples between {start:g} and {stop:g} s")
    return sum(window) / len(window)


def falling_time(times, values, level, after=0.0):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if values[index - 1] >= level > values[index]:
            fraction = (values[index - 1] - level) / (values[index - 1] - values[index])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise BenchError(f"no fall through {level:g} after {after:g} s")


def rising_time(times, values, level, after=0.0):
    return falling_time(times, [-v for v in values], -level, after)


def fall_rate(times, values, start, high, low):
    """Mean fall rate from high to low, on the first fall through both after start."""
    if not high > low:
        raise BenchError(f"a fall from {high:g} to {low:g} is no fall")
    first = falling_time(times, values, high, after=start)
    last = falling_time(times, values, low, after=first)
    return (high - low) / (last - first)


def linear_range(slope, omega, excess):
    """Integrator input range V with slope = omega * V * tanh(excess / V), by bisection."""
    if excess <= 0.0 or slope <= 0.0 or omega <= 0.0:
        raise BenchError(f"cannot solve the integrator's range (slope {slope:g}, omega {omega:g}, excess {excess:g})")
    if slope >= omega * excess:
        raise BenchError(f"the cancel slope {slope:g} V/s is above the linear loop's {omega * excess:g} V/s")
    low, high = 1e-6, 100.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if omega * middle * math.tanh(excess / middle) < slope:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def wakeup_time(times, errors, start, band):
    """Time from start to the last moment the error is band or more; fails if it ends outside."""
    if abs(errors[-1]) >= band:
        raise BenchError(f"the error ends at {errors[-1] * 1e3:.3f} mV, outside {band * 1e3:g} mV")
    last = None
    for index in range(1, len(times)):
        if abs(errors[index - 1]) >= band > abs(errors[index]):
            a, b = abs(errors[index - 1]), abs(errors[index])
            last = times[index - 1] + (a - band) / (a - b) * (times[index] - times[index - 1])
    if last is None or last < start:
        raise BenchError(f"the error is never {band * 1e3:g} mV or more after {start:g} s")
    return last - start


def error_percent(model, reference):
    if reference <= 0.0:
        raise BenchError(f"reference wake-up of {reference:g} s")
    return 100.0 * abs(model - reference) / reference


# simulations

def kit_verilog():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG


def write_clock_gate(workdir):
    path = Path(workdir, f"{sequencer.CELL}.v")
    try:
        sequencer.extract_cell(kit_verilog() / "sg13g2_stdcell.v", path)
    except sequencer.BenchError as error:
        raise BenchError(str(error)) from None
    return path


def icarus(workdir, parameters):
    kit = kit_verilog()
    write_clock_gate(workdir)
    lines = [f"    defparam model_tb.stage.{name} = {value:.9g};" for name, value in parameters.items()]
    lines.append(f"    defparam model_tb.VDD = {float(os.environ.get('SIGNOFF_VDD', '1.2')):.6g};")
    Path(workdir, "model_parameters.sv").write_text("module model_parameters;\n" + "\n".join(lines) + "\nendmodule\n")

    sources = [ROOT / "benches/model_tb.sv", ROOT / "rtl/eggdoc_model.sv", ROOT / "rtl/eggdoc_sequencer.sv",
               Path(workdir, "sg13g2_lgcp_1.v"), kit / "sg13g2_udp.v", Path(workdir, "model_parameters.sv")]
    compile_ = subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", "model_tb", "-s", "model_parameters",
                               "-o", "model_tb.vvp"] + [str(s) for s in sources],
                              cwd=workdir, capture_output=True, text=True)
    Path(workdir, "iverilog.log").write_text(compile_.stdout + compile_.stderr)
    if compile_.returncode != 0:
        raise BenchError("iverilog failed, see iverilog.log")
    run = subprocess.run(["vvp", "-n", "model_tb.vvp"], cwd=workdir, capture_output=True, text=True)
    Path(workdir, "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout:
        raise BenchError("the RTL run did not finish, see vvp.log")
    return run.stdout


# extraction

def extract_small_signal(workdir):
    parameters = {}
    figures = {}

    compose(ROOT / "benches/model_ac.sp", Path(workdir, "model_ac.sp"))
    ngspice(Path(workdir, "model_ac.sp"), workdir)
    for code in range(CODES):
        freqs, magnitudes = read_columns(Path(workdir, f"model_ac_code{code}.txt"), 2)
        midband = level_db(freqs, magnitudes, 1e6)
        cutoff = upper_cutoff(freqs, magnitudes, 1e6, midband)
        drop = midband - level_db(freqs, magnitudes, 2 * cutoff)
        parameters[f"GAIN_{code}"] = 10 ** (midband / 20.0)
        figures[f"gain_db_{code}"] = midband
        figures[f"upper_cutoff_mhz_{code}"] = cutoff / 1e6
        figures[f"upper_drop_db_{code}"] = drop
        parameters[f"POLE_{code}_HZ"], parameters[f"Q_{code}"] = pole_pair(cutoff, drop)
        if code == CODES - 1:
            figures["lower_cutoff_slow_khz"] = lower_cutoff(freqs, magnitudes, 1e6, midband) / 1e3

    # each mode's loop from its -3 dB point against the slow passband and its peaking, which the pole
    # of the integrator's diode node inside the loop gives (about 1.7 dB fast and 0.3 dB slow)
    freqs, magnitudes = read_columns(Path(workdir, "model_ac_code3.txt"), 2)
    slow_peak = flat_band(freqs, magnitudes, 100.0, 1e6)[1] - figures["gain_db_3"]
    parameters["LOOP_SLOW_HZ"], parameters["INNER_SLOW_HZ"] = loop_fit(1e3 * figures["lower_cutoff_slow_khz"], slow_peak)
    freqs, magnitudes = read_columns(Path(workdir, "model_ac_fast.txt"), 2)
    figures["lower_cutoff_fast_khz"] = lower_cutoff(freqs, magnitudes, 10e6, figures["gain_db_3"]) / 1e3
    fast_peak = flat_band(freqs, magnitudes, 100.0, 10e6)[1] - figures["gain_db_3"]
    parameters["LOOP_FAST_HZ"], parameters["INNER_FAST_HZ"] = loop_fit(1e3 * figures["lower_cutoff_fast_khz"], fast_peak)
    figures["slow_peaking_db"] = slow_peak
    figures["fast_peaking_db"] = fast_peak
    return parameters, figures


def extract_transient(workdir, parameters, figures):
    compose(ROOT / "benches/model_params.sp", Path(workdir, "model_params.sp"))
    ngspice(Path(workdir, "model_params.sp"), workdir)
    columns = read_columns(Path(workdir, "model_params.txt"), 6)
    times, vod, pd = columns[0], columns[1], columns[3]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    pd_fall = falling_time(times, pd, vdd / 2, after=0.9e-6)

    # held output, with the sign of the stage
    held = mean_between(times, vod, 2.3e-6, 2.5e-6)
    sign = 1.0 if held > 0 else -1.0
    signed = [sign * v for v in vod]
    figures["held_output_mv"] = 1e3 * held
    figures["dc_gain"] = held / INPUT_OFFSET_V
    half = rising_time(times, signed, abs(held) / 2, after=pd_fall)
    pole_lag = 1.0 / (2 * math.pi * parameters["POLE_3_HZ"])
    parameters["BIAS_DELAY_NS"] = max(0.0, (half - pd_fall - pole_lag) * 1e9)

    # residuals in each mode, and the step between them
    fast = mean_between(times, vod, 4.8e-6, 5.0e-6)
    slow = mean_between(times, vod, 5.8e-6, 6.0e-6)
    parameters["RESIDUAL_FAST_V"] = fast
    parameters["RESIDUAL_SLOW_V"] = slow
    figures["mode_step_mv"] = 1e3 * (slow - fast)

    # slew of the correction from the held output, and the input range of the integrator
    # taken from 80 to 60 % of the held output, past the kick that the release of Coc gives
    slope = fall_rate(times, signed, 2.5e-6, 0.8 * abs(held), 0.6 * abs(held))
    omega = 2 * math.pi * parameters["LOOP_FAST_HZ"]
    parameters["LINEAR_RANGE_V"] = linear_range(slope, omega, 0.7 * abs(held) - sign * fast)
    figures["cancel_slew_v_per_us"] = slope / 1e6

    # current limit, from the output left over at 100 mV of input offset
    saturated = mean_between(times, vod, 7.8e-6, 8.0e-6)
    correction = figures["dc_gain"] * SATURATION_OFFSET_V - saturated
    if abs(saturated) < 2 * BAND_V:
        raise BenchError(f"the injector is not at its limit at {SATURATION_OFFSET_V * 1e3:g} mV of input offset")
    parameters["CORRECTION_MAX_V"] = abs(correction)
    figures["correction_max_mv"] = 1e3 * abs(correction) / figures["dc_gain"]

    return parameters, figures


def transistor_wakeup(workdir, en_rise, fast_fall):
    compose(ROOT / "benches/wakeup_analog.sp", Path(workdir, "wakeup_analog.sp"),
            params={"t_en": f"{en_rise:.4g}", "t_fast": f"{fast_fall:.4g}"})
    ngspice(Path(workdir, "wakeup_analog.sp"), workdir)
    try:
        sweep = wakeup_error.read(Path(workdir, "wakeup_analog_reference.txt"), ["offset", "output"])
        reference = wakeup_error.settled(sweep["offset"], sweep["output"])[0]
        run = wakeup_error.read(Path(workdir, "wakeup_analog.txt"), ["time", "output", "pd", "cancel_en", "cancel_fast"])
    except wakeup_error.WakeupError as error:
        raise BenchError(str(error)) from None
    times, vod, pd = run["time"], run["output"], run["pd"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    pd_fall = falling_time(times, pd, vdd / 2, after=0.9e-6)
    errors = [v - reference for v in vod]
    return wakeup_time(times, errors, pd_fall, BAND_V)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/model")
    workdir.mkdir(parents=True, exist_ok=True)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: run the bench through signoff")

    # parameters as they are found, so that a run that fails later still shows them
    parameters, figures = extract_small_signal(workdir)
    for name, value in figures.items():
        print(f"model_{name} = {value:.6g}")
    for code in range(CODES):
        print(f"model_pole_mhz_{code} = {parameters[f'POLE_{code}_HZ'] / 1e6:.6g}")
        print(f"model_q_{code} = {parameters[f'Q_{code}']:.6g}")
    for mode in ("FAST", "SLOW"):
        print(f"model_loop_{mode.lower()}_khz = {parameters[f'LOOP_{mode}_HZ'] / 1e3:.6g}")
        print(f"model_inner_{mode.lower()}_khz = {parameters[f'INNER_{mode}_HZ'] / 1e3:.6g}", flush=True)
    shown = set(figures)
    parameters, figures = extract_transient(workdir, parameters, figures)
    for name, value in figures.items():
        if name not in shown:
            print(f"model_{name} = {value:.6g}")
    print(f"model_bias_delay_ns = {parameters['BIAS_DELAY_NS']:.6g}")
    print(f"model_linear_range_mv = {parameters['LINEAR_RANGE_V'] * 1e3:.6g}")
    print(f"model_residual_fast_mv = {parameters['RESIDUAL_FAST_V'] * 1e3:.6g}")
    print(f"model_residual_slow_mv = {parameters['RESIDUAL_SLOW_V'] * 1e3:.6g}", flush=True)

    printed = icarus(workdir, parameters)
    pd_fall = read_printed(printed, "pd_fall_ns") * 1e-9
    en_rise = read_printed(printed, "cancel_en_rise_ns") * 1e-9
    fast_fall = read_printed(printed, "cancel_fast_fall_ns") * 1e-9
    print(f"cancel_en_us = {(en_rise - pd_fall) * 1e6:.6g}")
    print(f"cancel_fast_us = {(fast_fall - pd_fall) * 1e6:.6g}", flush=True)
    times, vod = read_columns(Path(workdir, "model_wakeup.txt"), 2)
    times = [t * 1e-9 for t in times]
    errors = [v - parameters["RESIDUAL_SLOW_V"] for v in vod]
    model_error = interpolate(times, errors, pd_fall + 6e-6)
    print(f"model_wakeup_error_mv = {abs(model_error) * 1e3:.6g}", flush=True)
    model = wakeup_time(times, errors, pd_fall, BAND_V)
    print(f"model_wakeup_us = {model * 1e6:.6g}", flush=True)

    transistors = transistor_wakeup(workdir, en_rise, fast_fall)
    print(f"transistor_wakeup_us = {transistors * 1e6:.6g}")
    print(f"wakeup_error_pct = {error_percent(model, transistors):.6g}")

if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
