#!/usr/bin/env python3
"""Model bench: extracts the real-number model's parameters from the transistors at the run's
corner, runs the model with the sequencer's RTL, and compares its wake-up with the transistors'."""

import cmath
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

# the wake-up that the parameters are fitted on, and one at another code and sign that nothing is
# fitted on, as gain code and input offset
FITTED = (3, 0.020)
UNFITTED = (2, -0.020)

# model_params.sp: the hold of Coc is released at the sequencer's time after pd falls, first with the
# output held at +20 mV of input offset, then after a second fall of pd SECOND_WAKEUP_S later at
# -20 mV; cancel_fast rises again KICK_WINDOW_S after its fall, and the output is saturated until
# SATURATED_S
SECOND_WAKEUP_S = 14.6e-6
KICK_WINDOW_S = 6e-6
SATURATED_S = 13.6e-6

# the transistors' wake-ups: more Newton steps on the first point of each reference sweep, where
# ngspice's default of 100 falls back to source stepping and a transient operating point for
# minutes at ss_cold, and the reference switched off for the transient, in which it only idles
TRANSISTOR_ITERATIONS = 500

# the model's own runs: its wake-ups last until the slow loop has settled, whose output is then the
# mean over the last SETTLED_SPAN_S, and its responses are to a step small enough to keep the
# integrator linear
WAKEUP_STOP_NS = 150e3
SETTLED_SPAN_S = 5e-6
RESPONSE_STEP_V = 1e-3
RAMP_V_PER_US = 1e-3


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


def kick(times, values, switch, window, fast, slow, loop_hz):
    """Output step at the fall of cancel_fast that gives the transistors' mean output over window
    after it, where the output moves from its fast to its slow settled value and the step decays,
    both with the slow loop's pole at loop_hz."""
    if window <= 0.0 or loop_hz <= 0.0:
        raise BenchError(f"no kick over a window of {window:g} s with a slow loop at {loop_hz:g} Hz")
    tau = 1.0 / (2 * math.pi * loop_hz)
    share = tau / window * (1.0 - math.exp(-window / tau))
    mean = mean_between(times, values, switch, switch + window)
    return (mean - fast - (slow - fast) * (1.0 - share)) / share


def release_step(times, values, release):
    """Output held before the release, and the step at the release that puts the integrator's slew,
    the line through the output's crossings of 80 and 60 % of the held output, back at the release."""
    held = mean_between(times, values, release - 0.2e-6, release - 10e-9)
    sign = 1.0 if held > 0 else -1.0
    signed = [sign * v for v in values]
    first = falling_time(times, signed, 0.8 * abs(held), after=release)
    second = falling_time(times, signed, 0.6 * abs(held), after=first)
    slope = 0.2 * abs(held) / (second - first)
    return held, sign * (0.8 * abs(held) + slope * (first - release) - abs(held))


def step_response_db(times, values, step, freqs):
    """Level in dB at each of freqs of the system whose response to an input step of size step at
    times[0] is values, taken as linear between samples and constant after the last."""
    if step == 0.0:
        raise BenchError("a step of zero")
    if len(times) < 2 or len(values) != len(times) or any(b <= a for a, b in zip(times, times[1:])):
        raise BenchError("a step response needs rising times with a value at each")
    levels = []
    for freq in freqs:
        omega = 2 * math.pi * freq
        total = complex(values[0])
        previous = 1.0 + 0.0j
        for index in range(1, len(times)):
            now = cmath.exp(-1j * omega * (times[index] - times[0]))
            slope = (values[index] - values[index - 1]) / (times[index] - times[index - 1])
            total += slope * (previous - now) / (1j * omega)
            previous = now
        if total == 0:
            raise BenchError(f"no response at {freq:g} Hz")
        levels.append(20.0 * math.log10(abs(total / step)))
    return levels


def frequencies(low_hz, high_hz, per_decade=20):
    count = int(round(per_decade * math.log10(high_hz / low_hz)))
    return [low_hz * 10 ** (index / per_decade) for index in range(count + 1)]


def after(times, values, start):
    """Times from start and values less the last value before it, from start on."""
    before = [v for t, v in zip(times, values) if t < start]
    if not before:
        raise BenchError(f"no samples before {start:g} s")
    kept = [(t - start, v - before[-1]) for t, v in zip(times, values) if t >= start]
    if len(kept) < 2:
        raise BenchError(f"no samples after {start:g} s")
    return [t for t, _ in kept], [v for _, v in kept]


def range_offset(times, values, offsets, band):
    """Input offset at the first rise of the output through band."""
    moment = rising_time(times, values, band)
    return interpolate(times, offsets, moment)


# simulations

def kit_verilog():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def write_clock_gate(workdir):
    path = Path(workdir, f"{sequencer.CELL}.v")
    try:
        sequencer.extract_cell(kit_verilog() / "sg13g2_stdcell.v", path)
    except sequencer.BenchError as error:
        raise BenchError(str(error)) from None
    return path


def parameter_module(parameters, testbench, settings):
    """A module of defparams: the model's parameters, then the testbench's own settings."""
    lines = [f"    defparam {testbench}.stage.{name} = {value:.9g};" for name, value in parameters.items()]
    lines += [f"    defparam {testbench}.{name} = {value:.9g};" for name, value in settings.items()]
    return "module model_parameters;\n" + "\n".join(lines) + "\nendmodule\n"


def icarus(workdir, parameters, testbench="model_tb", settings=None, output=None):
    """Runs a testbench of the model with the parameters and settings given, and gives what it
    printed; the file that it writes is renamed to output."""
    settings = {"VDD": vdd(), **(settings or {})}
    Path(workdir, "model_parameters.sv").write_text(parameter_module(parameters, testbench, settings))
    sources = [ROOT / f"benches/{testbench}.sv", ROOT / "rtl/eggdoc_model.sv"]
    if testbench == "model_tb":
        write_clock_gate(workdir)
        sources += [ROOT / "rtl/eggdoc_sequencer.sv", Path(workdir, f"{sequencer.CELL}.v"), kit_verilog() / "sg13g2_udp.v"]
    sources.append(Path(workdir, "model_parameters.sv"))
    compile_ = subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", testbench, "-s", "model_parameters",
                               "-o", f"{testbench}.vvp"] + [str(s) for s in sources],
                              cwd=workdir, capture_output=True, text=True)
    Path(workdir, "iverilog.log").write_text(compile_.stdout + compile_.stderr)
    if compile_.returncode != 0:
        raise BenchError("iverilog failed, see iverilog.log")
    run = subprocess.run(["vvp", "-n", f"{testbench}.vvp"], cwd=workdir, capture_output=True, text=True)
    Path(workdir, "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout:
        raise BenchError("the RTL run did not finish, see vvp.log")
    written = Path(workdir, "model_wakeup.txt" if testbench == "model_tb" else "model_response.txt")
    if output:
        os.replace(written, Path(workdir, output))
    else:
        written.unlink()
    return run.stdout


# extraction from the transistors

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


def extract_transient(workdir, parameters, figures, en_rise, fast_fall):
    """Bias delay, release, slew, fast residual and current limit from model_params.sp with the
    control pins at the sequencer's times; gives its output for the kick, which needs the slow
    settled value."""
    compose(ROOT / "benches/model_params.sp", Path(workdir, "model_params.sp"),
            params={"t_en": f"{en_rise:.4g}", "t_fast": f"{fast_fall:.4g}"})
    ngspice(Path(workdir, "model_params.sp"), workdir)
    columns = read_columns(Path(workdir, "model_params.txt"), 6)
    times, vod, pd = columns[0], columns[1], columns[3]
    pd_fall = falling_time(times, pd, vdd() / 2, after=0.9e-6)

    # held output, with the sign of the stage
    held = mean_between(times, vod, en_rise - 0.2e-6, en_rise - 10e-9)
    sign = 1.0 if held > 0 else -1.0
    signed = [sign * v for v in vod]
    figures["held_output_mv"] = 1e3 * held
    figures["dc_gain"] = held / INPUT_OFFSET_V
    half = rising_time(times, signed, abs(held) / 2, after=pd_fall)
    pole_lag = 1.0 / (2 * math.pi * parameters["POLE_3_HZ"])
    parameters["BIAS_DELAY_NS"] = max(0.0, (half - pd_fall - pole_lag) * 1e9)

    # settled output in fast mode, as a fraction of what the canceller removes
    fast = mean_between(times, vod, fast_fall - 0.2e-6, fast_fall)
    figures["residual_fast_mv"] = 1e3 * fast
    parameters["RESIDUAL_FAST"] = fast / (parameters["GAIN_3"] * INPUT_OFFSET_V)

    # slew of the correction from the held output, and the input range of the integrator
    # taken from 80 to 60 % of the held output, past the kick that the release of Coc gives
    slope = fall_rate(times, signed, en_rise, 0.8 * abs(held), 0.6 * abs(held))
    omega = 2 * math.pi * parameters["LOOP_FAST_HZ"]
    parameters["LINEAR_RANGE_V"] = linear_range(slope, omega, 0.7 * abs(held))
    figures["cancel_slew_v_per_us"] = slope / 1e6

    # step at the release of Coc, a common part and a fraction of the held output
    releases = (en_rise, en_rise + SECOND_WAKEUP_S)
    (first_held, first_step), (second_held, second_step) = [release_step(times, vod, moment) for moment in releases]
    if abs(first_held - second_held) < abs(held):
        raise BenchError(f"the output was held at {first_held * 1e3:.4g} and {second_held * 1e3:.4g} mV at the releases")
    parameters["RELEASE_FRACTION"] = (first_step - second_step) / (first_held - second_held)
    parameters["RELEASE_V"] = first_step - parameters["RELEASE_FRACTION"] * first_held
    figures["release_step_mv"] = 1e3 * first_step
    figures["release_step_opposite_mv"] = 1e3 * second_step

    # current limit, from the output left over at 100 mV of input offset
    saturated = mean_between(times, vod, SATURATED_S - 0.2e-6, SATURATED_S)
    correction = figures["dc_gain"] * SATURATION_OFFSET_V - saturated
    if abs(saturated) < 2 * BAND_V:
        raise BenchError(f"the injector is not at its limit at {SATURATION_OFFSET_V * 1e3:g} mV of input offset")
    parameters["CORRECTION_MAX_V"] = abs(correction)
    figures["correction_max_mv"] = 1e3 * abs(correction) / figures["dc_gain"]
    return times, vod


def transistor_wakeup(folder, code, offset, en_rise, fast_fall, label, opposite=False):
    """The transistors' wake-up at the RTL's times and its settled value, with the times from pd and
    from cancel_en to the last moment the error is 10 mV or more, and if asked the settled value at
    the opposite offset."""
    folder.mkdir(parents=True, exist_ok=True)
    compose(ROOT / "benches/wakeup_reference.sp", folder / "wakeup_reference.sp",
            params={"offset": f"{offset:.6g}", "code": str(code), "opposite": str(int(opposite)),
                    "iterations": str(TRANSISTOR_ITERATIONS)})
    ngspice(folder / "wakeup_reference.sp", folder)
    compose(ROOT / "benches/wakeup_analog.sp", folder / "wakeup_analog.sp",
            params={"t_en": f"{en_rise:.4g}", "t_fast": f"{fast_fall:.4g}", "offset": f"{offset:.6g}", "code": str(code)})
    ngspice(folder / "wakeup_analog.sp", folder)
    result = {}
    try:
        result["settled"] = wakeup_error.reference(folder / "wakeup_reference.txt", offset * 1e3, f"{label}_settled_mv")
        if opposite:
            result["opposite"] = wakeup_error.reference(folder / "wakeup_reference_opposite.txt", -offset * 1e3,
                                                        f"{label}_settled_opposite_mv")
        run = wakeup_error.read(folder / "wakeup_analog.txt", ["time", "output", "pd", "cancel_en", "cancel_fast"])
    except wakeup_error.WakeupError as error:
        raise BenchError(str(error)) from None
    times = run["time"]
    pd_fall = falling_time(times, run["pd"], vdd() / 2, after=0.9e-6)
    enabled = rising_time(times, run["cancel_en"], vdd() / 2, after=pd_fall)
    errors = [v - result["settled"] for v in run["output"]]
    result["from_pd"] = wakeup_time(times, errors, pd_fall, BAND_V)
    result["from_en"] = wakeup_time(times, errors, enabled, BAND_V)
    return result


# the model's own outputs

def model_wakeup(workdir, parameters, code, offset, output):
    """The model's wake-up with the sequencer's RTL, run until its slow loop has settled: its settled
    output, the output just before cancel_fast falls, its error 6 us after pd falls and its times
    from pd and from cancel_en."""
    printed = icarus(workdir, parameters, settings={"CODE": code, "OFFSET_V": offset, "STOP_NS": WAKEUP_STOP_NS},
                     output=output)
    pd_fall = read_printed(printed, "pd_fall_ns") * 1e-9
    en_rise = read_printed(printed, "cancel_en_rise_ns") * 1e-9
    fast_fall = read_printed(printed, "cancel_fast_fall_ns") * 1e-9
    times, vod = read_columns(Path(workdir, output), 2)
    times = [t * 1e-9 for t in times]
    settled = mean_between(times, vod, times[-1] - SETTLED_SPAN_S, times[-1])
    errors = [v - settled for v in vod]
    return {"settled": settled, "fast": mean_between(times, vod, fast_fall - 0.2e-6, fast_fall),
            "error": interpolate(times, errors, pd_fall + 6e-6),
            "from_pd": wakeup_time(times, errors, pd_fall, BAND_V), "from_en": wakeup_time(times, errors, en_rise, BAND_V)}


def model_response(workdir, parameters, code, mode, stop_ns, sample_ns, fine_span_ns=0.0):
    """The model's response to a step of RESPONSE_STEP_V at 1 us, from it on."""
    settings = {"CODE": code, "MODE": mode, "STEP_V": RESPONSE_STEP_V, "STEP_AT_NS": 1000.0, "STOP_NS": stop_ns,
                "SAMPLE_NS": sample_ns, "FINE_NS": 0.2, "FINE_SPAN_NS": fine_span_ns}
    icarus(workdir, parameters, "model_response_tb", settings, f"model_response_{mode}_{code}.txt")
    times, vod, _ = read_columns(Path(workdir, f"model_response_{mode}_{code}.txt"), 3)
    return after([t * 1e-9 for t in times], vod, 1e-6)


def model_figures(workdir, parameters):
    """Gain and cutoffs of the model from its step responses, and its cancel range from a ramp."""
    figures = {}

    # the canceller is released once at the start of each run, and its step would take the slow
    # loop's time to die away, so these runs leave it out
    parameters = {**parameters, "RELEASE_V": 0.0, "RELEASE_FRACTION": 0.0}
    upper = frequencies(1e5, 1e9)
    for code in range(CODES):
        times, vod = model_response(workdir, parameters, code, 0, 1500.0, 0.2)
        levels = step_response_db(times, vod, RESPONSE_STEP_V, upper)
        figures[f"gain_db_{code}"] = level_db(upper, levels, 1e6)
        figures[f"upper_cutoff_mhz_{code}"] = upper_cutoff(upper, levels, 1e6, figures[f"gain_db_{code}"]) / 1e6

    lower = frequencies(100.0, 1e7)
    times, vod = model_response(workdir, parameters, 3, 2, 301e3, 10.0, 1000.0)
    levels = step_response_db(times, vod, RESPONSE_STEP_V, lower)
    passband = level_db(lower, levels, 1e6)
    figures["lower_cutoff_slow_khz"] = lower_cutoff(lower, levels, 1e6, passband) / 1e3
    times, vod = model_response(workdir, parameters, 3, 1, 21e3, 2.0, 1000.0)
    levels = step_response_db(times, vod, RESPONSE_STEP_V, lower)
    figures["lower_cutoff_fast_khz"] = lower_cutoff(lower, levels, 10e6, passband) / 1e3

    # the injector's limit alone sets the model's range in either mode, and the fast loop follows a
    # ramp that would leave the slow one behind by more than the band
    settings = {"CODE": 3, "MODE": 3, "RAMP_V_PER_US": RAMP_V_PER_US, "STEP_AT_NS": 1000.0,
                "STOP_NS": 1000.0 + 1e3 * 1.5 * SATURATION_OFFSET_V / RAMP_V_PER_US, "SAMPLE_NS": 10.0}
    icarus(workdir, parameters, "model_response_tb", settings, "model_ramp.txt")
    times, vod, offsets = read_columns(Path(workdir, "model_ramp.txt"), 3)
    figures["cancel_range_mv"] = 1e3 * range_offset(times, vod, offsets, BAND_V)
    return figures


def show(prefix, figures):
    for name, value in figures.items():
        print(f"{prefix}_{name} = {value:.6g}")
    sys.stdout.flush()


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/model")
    workdir.mkdir(parents=True, exist_ok=True)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: run the bench through signoff")

    # parameters from the transistors, printed as they are found, so that a run that fails later
    # still shows them
    parameters, extracted = extract_small_signal(workdir)
    show("extracted", extracted)
    shown = set(extracted)

    # the control pins' times come from the sequencer's RTL alone, so a first run of the testbench
    # with the parameters found so far gives them
    printed = icarus(workdir, parameters, settings={"STOP_NS": 7000.0})
    pd_fall = read_printed(printed, "pd_fall_ns") * 1e-9
    en_rise = read_printed(printed, "cancel_en_rise_ns") * 1e-9
    fast_fall = read_printed(printed, "cancel_fast_fall_ns") * 1e-9
    print(f"cancel_en_us = {(en_rise - pd_fall) * 1e6:.6g}")
    print(f"cancel_fast_us = {(fast_fall - pd_fall) * 1e6:.6g}", flush=True)

    params_times, params_vod = extract_transient(workdir, parameters, extracted, en_rise, fast_fall)
    show("extracted", {name: value for name, value in extracted.items() if name not in shown})

    # the transistors at those times, each against its own settled value from a DC sweep
    fitted = transistor_wakeup(workdir, *FITTED, en_rise, fast_fall, "transistor", opposite=True)
    unfitted = transistor_wakeup(workdir / "unfitted", *UNFITTED, en_rise, fast_fall, "transistor_unfitted")
    print(f"transistor_wakeup_us = {fitted['from_pd'] * 1e6:.6g}")
    print(f"transistor_wakeup_en_us = {fitted['from_en'] * 1e6:.6g}")
    print(f"transistor_unfitted_wakeup_us = {unfitted['from_pd'] * 1e6:.6g}")
    print(f"transistor_unfitted_wakeup_en_us = {unfitted['from_en'] * 1e6:.6g}", flush=True)

    # slow residual and the kick of the mode switch, which need the settled value
    parameters["RESIDUAL_SLOW"] = fitted["settled"] / (parameters["GAIN_3"] * INPUT_OFFSET_V)
    fast = mean_between(params_times, params_vod, fast_fall - 0.2e-6, fast_fall)
    parameters["KICK_V"] = kick(params_times, params_vod, fast_fall, KICK_WINDOW_S, fast, fitted["settled"],
                                parameters["LOOP_SLOW_HZ"])
    for code in range(CODES):
        print(f"param_pole_mhz_{code} = {parameters[f'POLE_{code}_HZ'] / 1e6:.6g}")
        print(f"param_q_{code} = {parameters[f'Q_{code}']:.6g}")
    for mode in ("FAST", "SLOW"):
        print(f"param_loop_{mode.lower()}_khz = {parameters[f'LOOP_{mode}_HZ'] / 1e3:.6g}")
        print(f"param_inner_{mode.lower()}_khz = {parameters[f'INNER_{mode}_HZ'] / 1e3:.6g}")
        print(f"param_residual_{mode.lower()}_pct = {parameters[f'RESIDUAL_{mode}'] * 1e2:.6g}")
    print(f"param_bias_delay_ns = {parameters['BIAS_DELAY_NS']:.6g}")
    print(f"param_linear_range_mv = {parameters['LINEAR_RANGE_V'] * 1e3:.6g}")
    print(f"param_correction_max_mv = {parameters['CORRECTION_MAX_V'] * 1e3:.6g}")
    print(f"param_release_mv = {parameters['RELEASE_V'] * 1e3:.6g}")
    print(f"param_release_fraction_pct = {parameters['RELEASE_FRACTION'] * 1e2:.6g}")
    print(f"param_kick_mv = {parameters['KICK_V'] * 1e3:.6g}", flush=True)

    # the model's own outputs
    show("model", model_figures(workdir, parameters))
    model = model_wakeup(workdir, parameters, *FITTED, "model_wakeup_fitted.txt")
    opposite = model_wakeup(workdir, parameters, FITTED[0], -FITTED[1], "model_wakeup_opposite.txt")
    model_unfitted = model_wakeup(workdir, parameters, *UNFITTED, "model_wakeup_unfitted.txt")
    show("model", {"settled_mv": 1e3 * model["settled"], "settled_opposite_mv": 1e3 * opposite["settled"],
                   "mode_step_mv": 1e3 * (model["settled"] - model["fast"]),
                   "wakeup_error_mv": 1e3 * abs(model["error"]), "wakeup_us": 1e6 * model["from_pd"],
                   "wakeup_en_us": 1e6 * model["from_en"], "unfitted_settled_mv": 1e3 * model_unfitted["settled"],
                   "unfitted_wakeup_us": 1e6 * model_unfitted["from_pd"],
                   "unfitted_wakeup_en_us": 1e6 * model_unfitted["from_en"]})

    # agreement: from pd, which counts the RTL's clock cycles on both sides, and from cancel_en
    print(f"wakeup_en_error_pct = {error_percent(model['from_en'], fitted['from_en']):.6g}")
    print(f"unfitted_error_pct = {error_percent(model_unfitted['from_en'], unfitted['from_en']):.6g}")
    print(f"wakeup_error_pct = {error_percent(model['from_pd'], fitted['from_pd']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
