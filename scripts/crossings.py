#!/usr/bin/env python3
"""Table of the crossing runs: each row of each bench, judged at each corner from the values that signoff sim wrote."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

RUN_FIELDS = ["block", "bench", "corners", "date", "status", "command"]
VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]
RESULT_FIELDS = ["block", "bench", "corner", "row", "figure", "value", "unit", "where", "limit", "status", "note",
                 "date", "command"]


class CrossingsError(Exception):
    pass


def load(path, root, seen=None):
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise CrossingsError(f"{path} includes itself")
    seen.add(path.resolve())
    if not path.exists():
        raise CrossingsError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: {error}")
    include = data.get("include", [])
    rows = []
    for name in [include] if isinstance(include, str) else include:
        rows += load(root / name, root, seen)
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise CrossingsError(f"{path}: a row needs a name, a figure and a bound")
        rows.append(row)
    return rows


def read_runs(path):
    if not path.exists():
        raise CrossingsError(f"{path} is missing")
    runs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split("\t")
        if len(fields) != len(RUN_FIELDS):
            raise CrossingsError(f"{path}:{number} has {len(fields)} fields, not {len(RUN_FIELDS)}")
        run = dict(zip(RUN_FIELDS, fields))
        if not re.fullmatch(r"\d{4}-\d\d-\d\d", run["date"]) or not run["status"].isdigit():
            raise CrossingsError(f"{path}:{number} needs a date and an exit status")
        run["corners"] = run["corners"].split(",")
        runs.append(run)
    if not runs:
        raise CrossingsError(f"{path} lists no runs")
    return runs


def read_values(path):
    if not path.exists():
        raise CrossingsError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_FIELDS:
            raise CrossingsError(f"{path} does not start with the header {','.join(VALUE_FIELDS)}")
        values = []
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise CrossingsError(f"{path}:{number} has no number for its value")
            if not math.isfinite(value) or not record["where"]:
                raise CrossingsError(f"{path}:{number} has no finite value or no corner")
            values.append((record["row"], record["where"], value))
    return values


def read_log(path, bench):
    """Figures and failures that signoff sim printed for each run of the bench."""
    figures, notes = [], {}
    if not path.exists():
        return figures, notes
    for line in path.read_text().splitlines():
        if line.startswith("SIGNOFF ERROR"):
            notes.setdefault("*", line.strip())
        match = re.match(rf"{re.escape(bench)} (\S+(?: \w+=\S+)*): (.*)$", line)
        if not match:
            continue
        where, text = match.groups()
        pairs = re.findall(r"(\w+)=([^,\s]+)", text)
        if not re.match(r"\w+=", text):
            notes.setdefault(where.split()[0], text.strip())
            continue
        for name, word in pairs:
            try:
                value = float(word)
            except ValueError:
                continue
            if math.isfinite(value):
                figures.append((name, where, value))
    return figures, notes


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def margin(row, value):
    low = value - row["min"] if "min" in row else math.inf
    high = row["max"] - value if "max" in row else math.inf
    return min(low, high)


def judge(rows, run, values, printed, notes):
    bench = run["bench"]
    results = []
    for row in rows:
        if row["figure"].split(".")[0] != bench or row.get("samples"):
            continue
        for corner in run["corners"]:
            found = [(where, value) for name, where, value in values if name == row["name"] and where.split()[0] == corner]

            # signoff writes no values for a row when any of its runs failed, but prints each run's figures
            if not found:
                figure = row["figure"].split(".", 1)[1]
                found = [(where, value) for name, where, value in printed if name == figure and where.split()[0] == corner]
            result = {"block": run["block"], "bench": bench, "corner": corner, "row": row["name"],
                      "figure": row["figure"], "value": "", "unit": row.get("unit", ""), "where": "",
                      "limit": limit_text(row), "status": "no figure", "note": "",
                      "date": run["date"], "command": run["command"]}
            if found:
                where, value = min(found, key=lambda pair: margin(row, pair[1]))
                status = "met" if margin(row, value) >= 0 else "missed"
                result.update(value=f"{value:.4g}", where=" ".join(where.split()[1:]),
                              status=status + (" (stretch)" if row.get("stretch") else ""))
            else:
                result["note"] = notes.get(corner, notes.get("*", f"exit status {run['status']}"))
            results.append(result)
    return results


def collect(config, folder, root):
    rows = load(config, root)
    results = []
    for run in read_runs(folder / "runs.tsv"):
        printed, notes = read_log(folder / f"{run['bench']}.log", run["bench"])
        try:
            values = read_values(folder / run["bench"] / "spec" / "values.csv")
        except CrossingsError as error:
            values, printed = [], []
            notes.setdefault("*", str(error))
        bench_results = judge(rows, run, values, printed, notes)
        if not bench_results:
            raise CrossingsError(f"no row of {config} judges bench {run['bench']}")
        results += bench_results
    return results


def show(results):
    columns = ["block", "bench", "corner", "row", "value", "unit", "where", "limit", "status", "date"]
    widths = {name: max(len(name), *(len(result[name]) for result in results)) for name in columns}
    lines = ["  ".join(name.ljust(widths[name]) for name in columns)]
    for result in results:
        lines.append("  ".join(result[name].ljust(widths[name]) for name in columns).rstrip())
        if result["note"]:
            lines.append(f"    {result['note']}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=Path)
    parser.add_argument("folder", type=Path, help="the runs' folder, with runs.tsv and a folder for each bench")
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root, for includes")
    args = parser.parse_args()
    try:
        results = collect(args.config, args.folder, args.root)
    except CrossingsError as error:
        sys.exit(f"crossings: {error}")

    with (args.folder / "results.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, RESULT_FIELDS)
        writer.writeheader()
        writer.writerows(results)
    print(show(results))

    missing = [result for result in results if result["status"] == "no figure"]
    missed = [result for result in results if result["status"].startswith("missed")]
    print(f"{len(results)} results: {len(missed)} missed, {len(missing)} without a figure")
    if missing:
        sys.exit("crossings: some runs gave no figure")


if __name__ == "__main__":
    main()
