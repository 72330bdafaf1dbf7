#!/usr/bin/env python3
"""Wake-up error of the wakeup benches: the stage's differential output 6 us after pd falls, against
the settled output of the reference's DC sweep, from the files that the deck wrote with wrdata."""

import argparse
import os
import sys
from pathlib import Path

OFFSET_MV = 20.0
NEIGHBOURS_MV = (-2.0, -1.0, 0.0, 1.0, 2.0)
# a settled stage moves its output by about 0.1 mV for each mV of input offset, and a point that
# landed on an uncancelled solution sits tens of mV away
SPURIOUS_MV = 2.0
BAND_MV = 10.0
WAKEUP_S = 6e-6


class WakeupError(Exception):
    pass


def read(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by the names given,
    scale first."""
    path = Path(path)
    if not path.is_file():
        raise WakeupError(f"{path.name} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WakeupError(f"{path.name} holds no samples")
    header = lines[0].split()
    if len(header) != len(names):
        raise WakeupError(f"{path.name} has the columns {' '.join(header)}, expected {len(names)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise WakeupError(f"{path.name}:{number} has {len(words)} columns, expected {len(names)}")
        try:
            for column, word in zip(columns, words):
                column.append(float(word))
        except ValueError:
            raise WakeupError(f"{path.name}:{number} is not numbers") from None
    return dict(zip(names, columns))


def settled(offsets, outputs, offset_mv=OFFSET_MV):
    """Settled output (V) at offset_mv, the mean of the middle three of the five swept points around
    it, with the five points; fails where a point is missing or their spread shows a spurious one."""
    points = []
    for step in NEIGHBOURS_MV:
        wanted = (offset_mv + step) * 1e-3
        found = [output for offset, output in zip(offsets, outputs) if abs(offset - wanted) < 1e-5]
        if len(found) != 1:
            raise WakeupError(f"the sweep has {len(found)} points at {wanted * 1e3:g} mV")
        points.append(found[0])
    spread = max(points) - min(points)
    if spread * 1e3 > SPURIOUS_MV:
        shown = " ".join(f"{point * 1e3:.4g}" for point in points)
        raise WakeupError(f"the swept points {shown} mV spread by {spread * 1e3:.4g} mV, so one landed on "
                          f"a spurious solution")
    return (5 * sum(points) / len(points) - max(points) - min(points)) / 3, points


def crossing(times, values, level, rising, after=None):
    """First time after 'after' that values pass level in the given direction."""
    for index in range(1, len(times)):
        if after is not None and times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            return times[index - 1] + (level - before) / (now - before) * (times[index] - times[index - 1])
    return None


def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise WakeupError(f"the run ends at {times[-1] * 1e6:.4g} us, before {moment * 1e6:.4g} us")
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            fraction = 0.0 if span == 0 else (moment - times[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def wakeup(times, output, pd, reference, band=BAND_MV * 1e-3):
    """pd's fall, the error at WAKEUP_S after it, and the time from pd's fall to the last moment the
    error was band or more (None where it ends outside band)."""
    high = max(pd)
    if high <= 0:
        raise WakeupError("pd never rises")
    released = crossing(times, pd, high / 2, rising=False, after=crossing(times, pd, high / 2, rising=True))
    if released is None:
        raise WakeupError("pd never falls")
    errors = [value - reference for value in output]
    error = value_at(times, errors, released + WAKEUP_S)
    if abs(error) >= band:
        return released, error, None
    last = None
    for index in range(1, len(times)):
        if times[index] <= released or times[index] > released + WAKEUP_S:
            continue
        before, now = abs(errors[index - 1]), abs(errors[index])
        if before >= band > now:
            last = times[index - 1] + (before - band) / (before - now) * (times[index] - times[index - 1])
    if last is None:
        raise WakeupError(f"the error is never {band * 1e3:g} mV or more after pd falls")
    return released, error, last - released


def reference(path, offset_mv=OFFSET_MV, name="settled_mv"):
    """Settled output at offset_mv from the reference's sweep file, printed with its five points."""
    sweep = read(path, ["offset", "output"])
    value, points = settled(sweep["offset"], sweep["output"], offset_mv)
    print(f"settled points from {offset_mv + NEIGHBOURS_MV[0]:g} to {offset_mv + NEIGHBOURS_MV[-1]:g} mV: "
          + " ".join(f"{point * 1e3:.5g}" for point in points) + " mV")
    print(f"{name} = {value * 1e3:.6g}", flush=True)
    return value


def report(path, settled_v):
    """Prints the control pins' times, the error 6 us after pd falls and the wake-up time."""
    run = read(path, ["time", "output", "pd", "cancel_en", "cancel_fast"])
    times = run["time"]
    released, error, settle = wakeup(times, run["output"], run["pd"], settled_v)
    high = max(run["pd"])
    enabled = crossing(times, run["cancel_en"], high / 2, rising=True, after=released)
    slowed = crossing(times, run["cancel_fast"], high / 2, rising=False, after=released)
    if enabled is None or slowed is None:
        raise WakeupError("cancel_en never rises or cancel_fast never falls after pd")
    print(f"cancel_en_us = {(enabled - released) * 1e6:.6g}")
    print(f"cancel_fast_us = {(slowed - released) * 1e6:.6g}")
    print(f"wakeup_error_mv = {abs(error) * 1e3:.6g}")
    if settle is not None:
        print(f"wakeup_us = {settle * 1e6:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", help="the deck's files are NAME.txt and NAME_reference.txt")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--offset-mv", type=float, default=OFFSET_MV, help="input offset of the run")
    args = parser.parse_args()
    folder = Path(args.dir)
    report(folder / f"{args.name}.txt", reference(folder / f"{args.name}_reference.txt", args.offset_mv))


if __name__ == "__main__":
    try:
        main()
    except WakeupError as error:
        sys.exit(f"wakeup_error: {error}")
