#!/usr/bin/env python3
"""Gain and third harmonic of the tone bench, from the samples that the deck wrote with wrdata."""

import argparse
import math
import os
import sys
from pathlib import Path


def fail(message):
    sys.exit(f"tone_harmonics: {message}")


def read(path):
    if not path.exists():
        fail(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            fail(f"{path}:{number} is not numbers")
        if len(values) != 6:
            fail(f"{path}:{number} has {len(values)} columns, not 6")
        rows.append((values[0], values[1], values[3], values[5]))
    if not rows:
        fail(f"{path} holds no samples")
    return rows


def component(times, values, frequency):
    real = sum(v * math.cos(2 * math.pi * frequency * t) for t, v in zip(times, values))
    imaginary = sum(v * math.sin(2 * math.pi * frequency * t) for t, v in zip(times, values))
    return 2 * complex(real, imaginary) / len(values)


def measure(rows, start, stop, frequency):
    if rows[-1][0] < stop * (1 - 1e-9):
        fail(f"the samples end at {rows[-1][0]:.4g} s, before the window ends at {stop:.4g} s")
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        fail(f"the window holds {cycles:.4g} periods, not a whole number")
    window = [row for row in rows if start <= row[0] < stop * (1 - 1e-12)]
    steps = [b[0] - a[0] for a, b in zip(window, window[1:])]
    if len(window) < 20 * 3 * round(cycles) or max(steps) > 1.01 * min(steps):
        fail("the window is not sampled evenly and finely enough")
    fast_high = max(row[3] for row in rows) / 2
    if any(row[3] > fast_high for row in window):
        fail("cancel_fast is still high inside the window")
    times = [row[0] for row in window]
    output = [row[1] for row in window]
    source = [row[2] for row in window]
    first = component(times, output, frequency)
    third = abs(component(times, output, 3 * frequency))
    drive = component(times, source, frequency)
    if abs(first) == 0 or abs(drive) == 0:
        fail("no tone in the window")

    # the stage is non-inverting from inp-inn to outp-outn
    if (first / drive).real <= 0:
        fail("the output tone is inverted against the input")
    first = abs(first)
    drive = abs(drive)
    return 20 * math.log10(first / drive), 20 * math.log10(third / first), 2 * first


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tone.txt"))
    parser.add_argument("--start", type=float, default=5.5e-6)
    parser.add_argument("--stop", type=float, default=7.5e-6)
    parser.add_argument("--frequency", type=float, default=2e6)
    args = parser.parse_args()
    gain, hd3, swing = measure(read(Path(args.data)), args.start, args.stop, args.frequency)
    print(f"gain_db = {gain:.4f}")
    print(f"hd3_dbc = {hd3:.2f}")
    print(f"output_vpp = {swing:.4f}")


if __name__ == "__main__":
    main()
