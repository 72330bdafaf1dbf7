#!/usr/bin/env python3
"""Long records of the real-number model, with the parameters that the model bench extracts at
each corner; writes doc/model_records.rst."""

import argparse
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
WAKEUP_LIMIT_S = 6e-6
STEP_AT_S = 100e-6


def residual_slow(parameters_text):
    match = re.search(r"stage\.RESIDUAL_SLOW_V = ([-+0-9.eE]+);", parameters_text)
    if not match:
        raise BenchError("the model bench's parameters have no RESIDUAL_SLOW_V")
    return float(match.group(1))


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


def run_record(workdir, parameters_text, record, stop_ns):
    gate = model.write_clock_gate(workdir)
    text = parameters_text.replace("defparam model_tb.", "defparam model_records_tb.")
    text = text.replace("endmodule", f"    defparam model_records_tb.RECORD = {record};\n"
                                     f"    defparam model_records_tb.STOP_NS = {stop_ns:.6g};\nendmodule")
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


def corner_records(corner, stop_ns, fresh):
    out = ROOT / "build/records" / corner
    parameters = out / "spec/model" / corner / "model_parameters.sv"
    if fresh or not parameters.is_file():
        result = subprocess.run(["signoff", "sim", "signoff/eggdoc.toml", "model", "--corner", corner, "--out", str(out)],
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0 or not parameters.is_file():
            raise BenchError(f"the model bench failed at {corner}: {result.stdout[-400:]}{result.stderr[-400:]}")
    text = parameters.read_text()
    settled = residual_slow(text)
    rows = []

    records = ROOT / "build/records" / f"{corner}_records"
    workdir = records / "hold"
    workdir.mkdir(parents=True, exist_ok=True)
    times, vod, pd = run_record(workdir, text, 0, stop_ns)
    errors = [v - settled for v in vod]
    worst, last = hold_figures(times, errors, releases(times, pd)[0], times[-1])
    rows.append((corner, "slow_hold", f"{worst * 1e3:.3f} mV worst from 6 us to {stop_ns / 1e6:g} ms, "
                 f"{last * 1e3:.3f} mV at the end", "met" if worst <= BAND_V else "missed"))

    workdir = records / "wakeups"
    workdir.mkdir(parents=True, exist_ok=True)
    times, vod, pd = run_record(workdir, text, 1, stop_ns)
    errors = [v - settled for v in vod]
    worst_time, worst_error, count = wakeup_figures(times, errors, pd)
    rows.append((corner, "repeated_wakeups", f"{count} releases, wake-up {worst_time * 1e6:.3f} us worst, "
                 f"{worst_error * 1e3:.3f} mV worst at 6 us", "met" if worst_error <= BAND_V else "missed"))

    workdir = records / "step"
    workdir.mkdir(parents=True, exist_ok=True)
    times, vod, pd = run_record(workdir, text, 2, stop_ns)
    peak, recovery = step_figures(times, [v - settled for v in vod], STEP_AT_S)
    rows.append((corner, "offset_step", f"{peak * 1e3:.1f} mV peak, back within 10 mV {recovery * 1e6:.1f} us "
                 "after the step", "recorded"))
    return rows


def write_table(rows, stop_ns, path):
    lines = [
        ".. generated by scripts/model_records.py (make model-records), do not edit",
        "",
        "Model records",
        "=============",
        "",
        "Records too long for transistor simulation run on the real-number model with the sequencer's RTL,",
        "each with the parameters that the model bench extracts at its corner. The stage is at 18 dB with",
        f"20 mV of input offset, and every record is {stop_ns / 1e6:g} ms long. The error is the differential",
        "output against the model's settled residual in slow mode, and each record must keep it within 10 mV",
        "from 6 us after every release of pd. slow_hold releases pd once and holds the stage awake in slow",
        "mode. repeated_wakeups releases pd for 12 us and raises it for 2 us, again and again. offset_step",
        "steps the input offset from 20 to 30 mV 100 us after the release, in slow mode, and records how long",
        "the slow canceller takes to bring the output back. No limit of the specification applies to it.",
        "The model has no leakage into Coc, so slow_hold shows only that its slow loop holds the residual. The",
        "transistors' leakage is judged by the offset and wake-up rows at ff_hot.",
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
    parser.add_argument("--doc", default=str(ROOT / "doc/model_records.rst"))
    arguments = parser.parse_args()
    stop_ns = arguments.stop_ms * 1e6
    rows = []
    try:
        for corner in arguments.corners.split():
            rows += corner_records(corner, stop_ns, arguments.fresh)
    except BenchError as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    write_table(rows, stop_ns, Path(arguments.doc))
    for row in rows:
        print("  ".join(row))
    return 0 if all(row[3] != "missed" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
