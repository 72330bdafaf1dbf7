#!/usr/bin/env python3
"""Long records of the real-number model, with the parameters that the model bench extracts at
each corner; writes doc/model_records.rst."""

import argparse
import concurrent.futures
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import BenchError  # noqa: E402

BAND_V = 0.010
# the model's settled output against the transistors' DC sweep at the same offset, gain and corner
SETTLED_TOLERANCE_V = 0.1e-3
WAKEUP_LIMIT_S = 6e-6
STEP_AT_S = 100e-6
STEP_V = 0.010
FITTED = (3, 0.020)


def stage_parameters(text):
    """The model's parameters and the supply from the parameter module of the model bench."""
    found = {name: float(value) for name, value in re.findall(r"stage\.(\w+) = ([-+0-9.eE]+);", text)}
    supply = re.findall(r"model_tb\.VDD = ([-+0-9.eE]+);", text)
    if not found or len(supply) != 1:
        raise BenchError("the model bench's parameters are missing or garbled")
    return found, float(supply[0])


def bench_figure(text, name):
    """A figure that the model bench printed once as 'name = number'."""
    found = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)$", text)
    if len(found) != 1:
        raise BenchError(f"the model bench printed {name} {len(found)} times")
    return float(found[0])


def releases(times, pd):
    """Times at which pd falls."""
    return [times[index] for index in range(1, len(times)) if pd[index - 1] > 0.5 >= pd[index]]


def hold_figures(times, errors, release, until):
    """Worst error from 6 us after the release to the end, and the error at the end."""
    window = [abs(e) for t, e in zip(times, errors) if release + WAKEUP_LIMIT_S <= t <= until]
    if not window:
        raise BenchError("no samples after the wake-up")
    return max(window), errors[-1]


def wakeup_figures(times, errors, pd):
    """Worst wake-up time and worst error 6 us after each release of pd that has 6 us awake."""
    starts = releases(times, pd)
    worst_time, worst_error, count = 0.0, 0.0, 0
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else times[-1]
        awake = [(t, e) for t, e, p in zip(times, errors, pd) if start <= t < stop and p < 0.5]
        if not awake or awake[-1][0] < start + WAKEUP_LIMIT_S:
            continue
        span_times = [t for t, _ in awake]
        span_errors = [e for _, e in awake]
        worst_time = max(worst_time, model.wakeup_time(span_times, span_errors, start, BAND_V))
        worst_error = max(worst_error, abs(model.interpolate(span_times, span_errors, start + WAKEUP_LIMIT_S)))
        count += 1
    if count == 0:
        raise BenchError("no release of pd is followed by 6 us awake")
    return worst_time, worst_error, count


def step_figures(times, errors, step_at):
    """Peak error after the input step, and the time from the step until the error is back within the band."""
    after = [(t, e) for t, e in zip(times, errors) if t >= step_at]
    if not after:
        raise BenchError("no samples after the input step")
    peak = max(abs(e) for _, e in after)
    return peak, model.wakeup_time([t for t, _ in after], [e for _, e in after], step_at, BAND_V)


def run_record(workdir, stage, supply, record, stop_ns, code, offset):
    workdir.mkdir(parents=True, exist_ok=True)
    gate = model.write_clock_gate(workdir)
    settings = {"RECORD": record, "STOP_NS": stop_ns, "CODE": code, "OFFSET_V": offset, "STEP_V": STEP_V, "VDD": supply}
    text = model.parameter_module(stage, "model_records_tb", settings)
    (workdir / "record_parameters.sv").write_text(text.replace("module model_parameters", "module record_parameters"))
    sources = [ROOT / "benches/model_records_tb.sv", ROOT / "rtl/eggdoc_model.sv", ROOT / "rtl/eggdoc_sequencer.sv",
               gate, model.kit_verilog() / "sg13g2_udp.v", workdir / "record_parameters.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", "model_records_tb", "-s", "record_parameters",
                               "-o", "record.vvp"] + [str(s) for s in sources], cwd=workdir, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", "record.vvp"], cwd=workdir, capture_output=True, text=True)
    if run.returncode != 0 or "$finish called" not in run.stdout:
        raise BenchError(f"the record did not finish: {run.stdout[-300:]}{run.stderr[-300:]}")
    times, vod, pd = model.read_columns(workdir / "record.txt", 3)
    return [t * 1e-9 for t in times], vod, pd


def condition(code, offset):
    return f"{6 * code} dB, {offset * 1e3:+g} mV"


def hold_row(corner, name, times, vod, pd, reference, condition_text):
    """A slow hold against the transistors' settled value: within the band from 6 us after the
    release, and settled within SETTLED_TOLERANCE_V of it at the end."""
    errors = [v - reference for v in vod]
    worst, last = hold_figures(times, errors, releases(times, pd)[0], times[-1])
    met = worst < BAND_V and abs(last) <= SETTLED_TOLERANCE_V
    return (corner, name, f"{condition_text}: settles at {vod[-1] * 1e3:.3f} mV against {reference * 1e3:.3f} mV, "
            f"{worst * 1e3:.2f} mV worst from 6 us", "met" if met else "missed")


def corner_records(corner, stop_ns, fresh):
    out = ROOT / "build/records" / corner
    folder = out / "spec/model" / corner
    parameters, log = folder / "model_parameters.sv", folder / "command.log"
    if fresh or not parameters.is_file() or not log.is_file():
        result = subprocess.run(["signoff", "sim", "signoff/eggdoc.toml", "model", "--corner", corner, "--out", str(out)],
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0 or not parameters.is_file():
            raise BenchError(f"the model bench failed at {corner}: {result.stdout[-400:]}{result.stderr[-400:]}")
    stage, supply = stage_parameters(parameters.read_text())
    figures = log.read_text()
    fitted = 1e-3 * bench_figure(figures, "transistor_settled_mv")
    opposite = 1e-3 * bench_figure(figures, "transistor_settled_opposite_mv")
    unfitted_case = model.UNFITTED
    unfitted = 1e-3 * bench_figure(figures, "transistor_unfitted_settled_mv")
    records = ROOT / "build/records" / f"{corner}_records"
    code, offset = FITTED
    rows = []

    times, vod, pd = run_record(records / "hold", stage, supply, 0, stop_ns, code, offset)
    rows.append(hold_row(corner, "slow_hold", times, vod, pd, fitted, condition(code, offset) + " (fitted)"))
    times, vod, pd = run_record(records / "hold_opposite", stage, supply, 0, stop_ns, code, -offset)
    rows.append(hold_row(corner, "slow_hold_opposite", times, vod, pd, opposite, condition(code, -offset)))
    times, vod, pd = run_record(records / "hold_unfitted", stage, supply, 0, stop_ns, *unfitted_case)
    rows.append(hold_row(corner, "slow_hold_unfitted", times, vod, pd, unfitted, condition(*unfitted_case)))

    times, vod, pd = run_record(records / "wakeups", stage, supply, 1, stop_ns, code, offset)
    worst_time, worst_error, count = wakeup_figures(times, [v - fitted for v in vod], pd)
    rows.append((corner, "repeated_wakeups", f"{condition(code, offset)}: {count} releases, wake-up {worst_time * 1e6:.3f} us "
                 f"worst, {worst_error * 1e3:.3f} mV worst at 6 us", "met" if worst_error < BAND_V else "missed"))

    times, vod, pd = run_record(records / "step", stage, supply, 2, stop_ns, code, offset)
    settled = vod[-1]
    peak, recovery = step_figures(times, [v - settled for v in vod], STEP_AT_S)
    rows.append((corner, "offset_step", f"{condition(code, offset)} to {(offset + STEP_V) * 1e3:+g} mV: "
                 f"{peak * 1e3:.1f} mV peak, back within 10 mV {recovery * 1e6:.1f} us after the step, "
                 f"settles at {settled * 1e3:.3f} mV", "recorded"))
    return rows


def write_table(rows, stop_ns, path):
    lines = [
        ".. generated by scripts/model_records.py (make model-records), do not edit",
        "",
        "Model records",
        "=============",
        "",
        "Records too long for transistor simulation run on the real-number model with the sequencer's RTL,",
        "each with the parameters that the model bench extracts at its corner, and every record is",
        f"{stop_ns / 1e6:g} ms long. Each record is judged against the transistors' settled output from the",
        "DC sweeps of the same model bench run, at the same gain, input offset and corner, so the model's",
        "own output can miss it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Record",
        "     - Stimulus",
        "     - Verdict",
        "   * - slow_hold",
        "     - pd released once, stage held awake in slow mode, 18 dB, +20 mV",
        f"     - error within 10 mV from 6 us after the release, settled output within "
        f"{SETTLED_TOLERANCE_V * 1e3:g} mV of the transistors'",
        "   * - slow_hold_opposite",
        "     - as slow_hold, -20 mV",
        "     - as slow_hold",
        "   * - slow_hold_unfitted",
        "     - as slow_hold, 12 dB, -20 mV",
        "     - as slow_hold",
        "   * - repeated_wakeups",
        "     - pd released for 12 us and raised for 2 us, again and again, 18 dB, +20 mV",
        "     - error within 10 mV 6 us after every release",
        "   * - offset_step",
        f"     - input offset stepped from +20 to +30 mV {STEP_AT_S * 1e6:g} us after the release, in slow mode",
        "     - recorded, with no limit of the specification",
        "",
        "The model's slow residual is fitted on the transistors' settled output at 18 dB and +20 mV, so",
        "slow_hold at that point can miss only if the model does not settle. slow_hold_opposite and",
        "slow_hold_unfitted hold the model to values that nothing was fitted on. The model has no leakage",
        "into Coc, so the holds show only that its slow loop keeps the residual. The transistors' leakage is",
        "judged by the offset and wake-up rows at ff_hot.",
        "",
        f"Results of the run of {datetime.date.today().isoformat()}:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Record",
        "     - Result",
        "     - Verdict",
    ]
    for corner, record, result, verdict in rows:
        lines += [f"   * - {corner}", f"     - {record}", f"     - {result}", f"     - {verdict}"]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt ss_cold ff_hot")
    parser.add_argument("--stop-ms", type=float, default=1.0)
    parser.add_argument("--fresh", action="store_true", help="rerun the model bench even if its parameters exist")
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once")
    parser.add_argument("--doc", default=str(ROOT / "doc/model_records.rst"))
    arguments = parser.parse_args()
    stop_ns = arguments.stop_ms * 1e6
    corners = arguments.corners.split()
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            found = list(pool.map(lambda corner: corner_records(corner, stop_ns, arguments.fresh), corners))
    except BenchError as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    rows = [row for corner_rows in found for row in corner_rows]
    write_table(rows, stop_ns, Path(arguments.doc))
    for row in rows:
        print("  ".join(row))
    return 0 if all(row[3] != "missed" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
