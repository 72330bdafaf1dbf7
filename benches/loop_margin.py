#!/usr/bin/env python3
"""Phase margins of the loop bench, from the probe readings that the deck wrote with wrdata."""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

LOOPS = ("diff", "outcm", "stagecm", "canceller")


class MeasureError(Exception):
    pass


def read_response(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    freqs, values = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            freq, real, imag = (float(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected frequency, real and imaginary parts") from None
        if not all(map(math.isfinite, (freq, real, imag))) or freq <= 0:
            raise MeasureError(f"{path}:{number}: not a finite point at a positive frequency")
        if freqs and freq <= freqs[-1]:
            raise MeasureError(f"{path}:{number}: frequency does not rise")
        freqs.append(freq)
        values.append(complex(real, imag))
    if len(freqs) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    return freqs, values


def loop_gain(voltage, current):
    """Middlebrook's double injection at one break point.

    voltage is the node voltage on the receiving side for a unit series voltage,
    current the current through the series source, driver to receiver, for a unit shunt current into the receiving side.
    """
    gains = []
    for v, i in zip(voltage, current):
        try:
            voltage_gain = -(v + 1) / v
            current_gain = -i / (i + 1)
            gains.append((voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2))
        except ZeroDivisionError:
            raise MeasureError("degenerate probe reading") from None
    return gains


def unwrapped_phase(values):
    phases, previous = [], None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if previous is not None:
            phase += 360 * round((previous - phase) / 360)
        phases.append(phase)
        previous = phase
    return phases


def phase_margin(freqs, gains):
    """Margin at the highest crossing where the loop gain falls through 1, with that frequency.

    The phase is unwrapped from the lowest frequency, so a lagging loop past -180 degrees reads negative,
    and the margin is the distance to -180 degrees on either side.
    """
    if any(gain == 0 for gain in gains):
        raise MeasureError("loop gain is exactly zero")
    decibels = [20 * math.log10(abs(gain)) for gain in gains]
    phases = unwrapped_phase(gains)
    falling = [k for k in range(len(freqs) - 1) if decibels[k] >= 0 > decibels[k + 1]]
    if not falling:
        raise MeasureError("the loop gain never falls through 0 dB")
    k = falling[-1]
    share = decibels[k] / (decibels[k] - decibels[k + 1])
    low, high = math.log10(freqs[k]), math.log10(freqs[k + 1])
    crossover = 10 ** (low + share * (high - low))
    phase = phases[k] + share * (phases[k + 1] - phases[k])
    return 180 - abs(phase), crossover


def measure(folder, names=LOOPS):
    folder = Path(folder)
    margins = {}
    for name in names:
        freqs, voltage = read_response(folder / f"loop_{name}_v.txt")
        current_freqs, current = read_response(folder / f"loop_{name}_i.txt")
        if len(current_freqs) != len(freqs) or any(abs(a - b) > 1e-6 * a for a, b in zip(freqs, current_freqs)):
            raise MeasureError(f"loop_{name}: the two runs have different frequencies")
        try:
            margins[name] = phase_margin(freqs, loop_gain(voltage, current))
        except MeasureError as error:
            raise MeasureError(f"loop_{name}: {error}") from None
    return margins


def figures(margins):
    return {
        "phase_margin_deg": margins["diff"][0],
        "cm_phase_margin_deg": min(margins["outcm"][0], margins["stagecm"][0]),
        "canceller_phase_margin_deg": margins["canceller"][0],
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--loop", action="append", default=[], metavar="NAME=FIGURE",
                        help="measure loop_NAME_v.txt and loop_NAME_i.txt alone and print its margin as FIGURE")
    args = parser.parse_args(argv[1:])
    if not args.folder:
        print("loop_margin: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    chosen = dict(item.split("=", 1) for item in args.loop if "=" in item)
    if len(chosen) != len(args.loop) or not all(chosen) or not all(chosen.values()):
        print("loop_margin: --loop takes NAME=FIGURE", file=sys.stderr)
        return 2
    try:
        margins = measure(args.folder, list(chosen) or LOOPS)
    except MeasureError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1
    for name, (margin, crossover) in margins.items():
        print(f"{name} loop: {margin:.2f} deg at {crossover:.4g} Hz")
    results = {figure: margins[name][0] for name, figure in chosen.items()} if chosen else figures(margins)
    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
