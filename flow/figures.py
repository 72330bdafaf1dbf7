import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
METRICS = Path("orfs/logs/ihp-sg13g2/eggdoc_sequencer/base")

# an unconstrained design reports a slack near 1e30
LARGEST_SLACK_NS = 1000.0


class FigureError(Exception):
    pass


def corner_slacks(log, corner):
    if not log.is_file():
        raise FigureError(f"{log}: missing")
    text = log.read_text(errors="replace")

    labels = re.findall(r"(?m)^corner = (\S+)\s*$", text)
    if labels != [corner]:
        raise FigureError(f"{log}: expected one 'corner = {corner}' line, found {labels}")

    slacks = {}
    for name in SLACKS:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(values) != 1:
            raise FigureError(f"{log}: expected one {name} line, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise FigureError(f"{log}: {name} is not a number: {values[0]!r}") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FigureError(f"{log}: {name} = {values[0]} means no path was timed")
        slacks[name] = value
    return slacks


def metric(path, key):
    try:
        metrics = json.loads(path.read_text())
    except FileNotFoundError:
        raise FigureError(f"{path}: missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FigureError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{path}: {key} is not a number: {value!r}")
    return value


def figures(run):
    run = Path(run)
    per_corner = {corner: corner_slacks(run / f"timing_{corner}.log", corner) for corner in CORNERS}
    result = {name: min(slacks[name] for slacks in per_corner.values()) for name in SLACKS}

    violations = metric(run / METRICS / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations < 0 or violations != int(violations):
        raise FigureError(f"route violations is not a count: {violations}")
    result["route_violations"] = int(violations)

    # placed standard cells without fill, and the die that the macro occupies
    for name, key in (("sequencer_area_um2", "finish__design__instance__area__stdcell"),
                      ("sequencer_die_area_um2", "finish__design__die__area")):
        area = metric(run / METRICS / "6_report.json", key)
        if area <= 0:
            raise FigureError(f"{name} is not positive: {area}")
        result[name] = area
    if result["sequencer_die_area_um2"] < result["sequencer_area_um2"]:
        raise FigureError("the die is smaller than its cells")
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py RUN_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"sequencer_area_um2 = {result['sequencer_area_um2']:.2f}")
    print(f"sequencer_die_area_um2 = {result['sequencer_die_area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
