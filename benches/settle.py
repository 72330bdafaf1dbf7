#!/usr/bin/env python3
"""Bias start-up time of the startup bench, from the currents and gate voltages that the deck wrote with wrdata."""

import argparse
import os
import sys
from pathlib import Path


class SettleError(Exception):
    pass


def read(path):
    if not path.exists():
        raise SettleError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SettleError(f"{path} holds no samples")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time" or len(set(names)) != len(names):
        raise SettleError(f"{path} does not start with a header of distinct names, time first")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SettleError(f"{path}:{number} is not numbers")
        if len(values) != len(names):
            raise SettleError(f"{path}:{number} has {len(values)} columns, not {len(names)}")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise SettleError(f"{path} has time going backwards")
    return columns


def crossing(times, values, level, start, rising):
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def events(columns):
    supply = columns.get("v(avdd)", columns.get("avdd"))
    pd = columns.get("v(pd)", columns.get("pd"))
    if supply is None or pd is None:
        raise SettleError("the data needs v(avdd) and v(pd)")
    times = columns["time"]
    full = max(supply)
    if full <= 0:
        raise SettleError("avdd never rises")
    ramp_end = crossing(times, supply, 0.999 * full, times[0] - 1, True)
    if ramp_end is None:
        raise SettleError("avdd does not ramp up from the start")

    # the first window closes as pd starts to rise, and the second opens as pd falls through half avdd
    pd_rise = crossing(times, pd, 0.01 * full, ramp_end, True)
    pd_fall = crossing(times, pd, full / 2, pd_rise, False) if pd_rise is not None else None
    if pd_rise is None or pd_fall is None:
        raise SettleError("no pd pulse after the supply ramp")
    if max(value for t, value in zip(times, pd) if t <= ramp_end) > full / 2:
        raise SettleError("pd is high during the supply ramp")
    return ramp_end, pd_rise, pd_fall, times[-1]


def settle_time(times, values, start, stop, tolerance, floor, band=None):
    window = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(window) < 20:
        raise SettleError(f"too few samples between {start:.4g} s and {stop:.4g} s")

    # the final value is the time average over the last tenth of the window
    tail_start = stop - 0.1 * (stop - start)
    tail = [(t, v) for t, v in window if t >= tail_start]
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(tail, tail[1:]))
    final = area / (tail[-1][0] - tail[0][0])
    if abs(final) < floor:
        raise SettleError(f"final value {final:.4g} is under {floor:.4g}, so the bias never started")

    if band is None:
        band = tolerance * abs(final)
    tail_values = [v for _, v in tail]
    if max(tail_values) - min(tail_values) > band / 5:
        raise SettleError(f"still moving over the last tenth of the window, up to {stop:.4g} s")
    excess = [abs(v - final) - band for _, v in window]
    if excess[-1] > 0:
        raise SettleError(f"still outside the band at {window[-1][0]:.4g} s")
    outside = [index for index, value in enumerate(excess) if value > 0]
    if not outside:
        return 0.0
    last = outside[-1]
    (t0, _), (t1, _) = window[last], window[last + 1]
    entry = t0 + (t1 - t0) * excess[last] / (excess[last] - excess[last + 1])
    return entry - start


def startup(columns, tolerance=0.05, floor=1e-7, gate_band=1e-3, gate_floor=0.1):
    """Currents settle to a relative band; gate_ columns are gate-source voltages of mirror lines,
    which settle to an absolute band."""
    ramp_end, pd_rise, pd_fall, end = events(columns)
    signals = [name for name in columns if name not in ("time", "v(avdd)", "avdd", "v(pd)", "pd")]
    if not signals:
        raise SettleError("the data holds no currents or gate voltages")
    times = columns["time"]
    results = []
    for label, start, stop in (("supply ramp", ramp_end, pd_rise), ("pd release", pd_fall, end)):
        for name in signals:
            gate = name.startswith("gate_")
            try:
                if gate:
                    time = settle_time(times, columns[name], start, stop, tolerance, gate_floor, gate_band)
                else:
                    time = settle_time(times, columns[name], start, stop, tolerance, floor)
            except SettleError as error:
                raise SettleError(f"{name} after the {label}: {error}")
            results.append((time, label, name))
    return max(results)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.txt"))
    parser.add_argument("--tolerance", type=float, default=0.05)
    parser.add_argument("--floor", type=float, default=1e-7, help="least final current of a running bias, A")
    parser.add_argument("--gate-band", type=float, default=1e-3, help="settling band of a gate voltage, V")
    parser.add_argument("--gate-floor", type=float, default=0.1, help="least final gate voltage of a running mirror, V")
    args = parser.parse_args()
    try:
        worst, label, name = startup(read(Path(args.data)), args.tolerance, args.floor, args.gate_band, args.gate_floor)
    except SettleError as error:
        sys.exit(f"settle: {error}")
    print(f"slowest: {name} after the {label}")
    print(f"startup_us = {1e6 * worst:.4f}")


if __name__ == "__main__":
    main()
