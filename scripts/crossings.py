#!/usr/bin/env python3
"""The crossing runs: one signoff sim for each bench and corner, and a table of the verdicts that signoff gave.

    python3 scripts/crossings.py CONFIG FOLDER --runs "BLOCK:BENCH:CORNER,CORNER ..." --jobs 6
    python3 scripts/crossings.py CONFIG FOLDER          (tabulate the runs already in FOLDER)

Each run is signoff sim CONFIG BENCH --corner CORNER --samples 0 --out FOLDER/BENCH/CORNER, with its
output in FOLDER/BENCH/CORNER.log and a line in FOLDER/runs.tsv. The verdict, figure and limit of each
row come from the table.md that signoff sim leaves in the run's spec folder; this script judges nothing
itself. It only names each row of that table, whose first column is the row's about text, from CONFIG.
"""

import argparse
import concurrent.futures
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

RUN_FIELDS = ["block", "bench", "corner", "date", "status", "command"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
RESULT_FIELDS = ["block", "bench", "corner", "row", "figure", "value", "unit", "where", "limit", "status", "note",
                 "date", "command"]


class CrossingsError(Exception):
    pass


def load(path, root, seen=None):
    """The [[spec]] rows of a configuration and the files it includes."""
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
        if "name" not in row or "figure" not in row:
            raise CrossingsError(f"{path}: a row needs a name and a figure")
        rows.append(row)
    return rows


def parse_runs(text):
    """BLOCK:BENCH:CORNER,CORNER words, one run for each corner."""
    runs = []
    for word in text.split():
        parts = word.split(":")
        if len(parts) != 3 or not all(parts):
            raise CrossingsError(f"run {word!r} is not BLOCK:BENCH:CORNERS")
        block, bench, corners = parts
        runs += [(block, bench, corner) for corner in corners.split(",") if corner]
    if not runs:
        raise CrossingsError("no runs given")
    return runs


def simulate(config, folder, block, bench, corner):
    out = folder / bench / corner
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(folder / bench / f"{corner}.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    return [block, bench, corner, datetime.date.today().isoformat(), str(status), " ".join(command)]


def run_all(config, folder, runs, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        lines = list(pool.map(lambda run: simulate(config, folder, *run), runs))
    for block, bench, corner, *_ in lines:
        print((folder / bench / f"{corner}.log").read_text(), end="")
    (folder / "runs.tsv").write_text("".join("\t".join(line) + "\n" for line in lines))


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
        if not re.fullmatch(r"\d{4}-\d\d-\d\d", run["date"]) or not run["status"].lstrip("-").isdigit():
            raise CrossingsError(f"{path}:{number} needs a date and an exit status")
        runs.append(run)
    if not runs:
        raise CrossingsError(f"{path} lists no runs")
    return runs


def read_table(path):
    """The rows of a table.md that signoff sim wrote, as dicts keyed by its header."""
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or set("".join(cells[1])) - set("-: "):
        raise CrossingsError(f"{path} does not start with the header {' | '.join(TABLE_HEADER)}")
    records = []
    for number, row in enumerate(cells[2:], 3):
        if len(row) != len(TABLE_HEADER) or not row[0] or not row[-1]:
            raise CrossingsError(f"{path}:{number} has not the {len(TABLE_HEADER)} cells of the header")
        records.append(dict(zip(TABLE_HEADER, row)))
    return records


def why(log_path):
    """The first line of a run's output that tells why a row has no figure."""
    if not log_path.exists():
        return f"{log_path} is missing"
    for line in log_path.read_text().splitlines():
        if re.search(r"not measured|SIGNOFF ERROR|\berror\b|[Tt]imestep too small", line):
            return line.strip()
    return ""


def collect(config, folder, root):
    rows = load(config, root)
    results = []
    for run in read_runs(folder / "runs.tsv"):
        bench, corner = run["bench"], run["corner"]
        mine = [row for row in rows if row["figure"].split(".")[0] == bench and not row.get("samples")]
        if not mine:
            raise CrossingsError(f"no row of {config} judges bench {bench}")
        by_about = {}
        for row in mine:
            by_about.setdefault(row.get("about", row["name"]), []).append(row)
        base = {"block": run["block"], "bench": bench, "corner": corner, "value": "", "unit": "", "where": "",
                "limit": "", "note": "", "date": run["date"], "command": run["command"]}
        log = folder / bench / f"{corner}.log"
        table = folder / bench / corner / "spec" / "table.md"
        try:
            records = read_table(table) if table.exists() else []
        except CrossingsError as error:
            records = []
            base["note"] = str(error)
        judged = set()
        for record in records:
            named = by_about.get(record["Row"], [])
            if len(named) != 1:
                raise CrossingsError(f"{table}: row {record['Row']!r} names {len(named)} rows of bench {bench}")
            row = named[0]
            judged.add(row["name"])
            result = dict(base, row=row["name"], figure=row["figure"], value=record["Worst"], unit=record["Unit"],
                          where=" ".join(record["Where"].split()[1:]), limit=record["Limit"],
                          status=record["Status"])
            if not record["Worst"]:
                result["note"] = why(log) or f"exit status {run['status']}"
            results.append(result)
        for row in mine:
            if row["name"] not in judged:
                note = base["note"] or why(log) or f"no verdict from signoff sim, exit status {run['status']}"
                results.append(dict(base, row=row["name"], figure=row["figure"], status="no verdict", note=note))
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
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("config", type=Path)
    parser.add_argument("folder", type=Path, help="the runs' folder, with runs.tsv and a folder for each bench")
    parser.add_argument("--runs", help="run these first, as BLOCK:BENCH:CORNER,CORNER words")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs at a time, one thread each")
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root, for includes")
    args = parser.parse_args()
    try:
        if args.runs is not None:
            run_all(args.config, args.folder, parse_runs(args.runs), args.jobs)
        results = collect(args.config, args.folder, args.root)
    except CrossingsError as error:
        sys.exit(f"crossings: {error}")

    with (args.folder / "results.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, RESULT_FIELDS)
        writer.writeheader()
        writer.writerows(results)
    print(show(results))

    met = [result for result in results if result["status"].startswith("met")]
    empty = [result for result in results if not result["value"]]
    print(f"{len(results)} results: {len(met)} met, {len(results) - len(met) - len(empty)} not met, "
          f"{len(empty)} without a figure")
    if empty:
        sys.exit("crossings: some runs gave no figure")


if __name__ == "__main__":
    main()
