"""Table of results for the README: the worst value of each row at each corner, schematic and extracted.

    python3 scripts/results_table.py SCHEMATIC.csv EXTRACTED.csv --run "make results, 2026-12-23" --readme README.md

The two files are the values.csv that `signoff sim` leaves, one run with --schematic and one without.
The rows, their limits and order come from signoff/eggdoc.toml and the files it includes.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- results table: written by scripts/results_table.py, do not edit -->"
END = "<!-- end of results table -->"


class TableError(Exception):
    pass


def read_values(path):
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no header with row, where and value")
        values = {}
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value) or not record["row"] or not record["where"]:
                raise TableError(f"{path}:{number}: incomplete or not finite")
            corner = record["where"].split()[0].rstrip(",")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def rows(config):
    def load(path):
        data = tomllib.loads(path.read_text())
        found = []
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            found += load(ROOT / name)
        return found + data.get("spec", [])
    return load(Path(config))


def worst(values, low, high):
    """The value nearest to failing: the least for a minimum, the greatest for a maximum, either for both."""
    if not values:
        raise TableError("no values to choose from")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    if high is not None:
        return max(values)
    if low is not None:
        return min(values)
    raise TableError("a row with neither minimum nor maximum")


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    return (f">= {low:g} {unit}" if low is not None else f"<= {high:g} {unit}").strip()


def table(config, schematic, extracted, run):
    lines = [BEGIN, "",
             f"Worst value at each corner, from {run}. A dash means the row gave no figure there, or is not judged there.", "",
             "| Row | Limit | Schematic tt | ss_cold | ff_hot | Extracted tt | ss_cold | ff_hot |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows(config):
        low, high = row.get("min"), row.get("max")
        if low is None and high is None:
            continue
        cells = []
        for source in (schematic, extracted):
            for corner in CORNERS:
                found = source.get(row["name"], {}).get(corner)
                cells.append(f"{worst(found, low, high):.4g}" if found else "-")
        if all(cell == "-" for cell in cells):
            continue
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines + ["", END])


def write_readme(path, text):
    readme = Path(path).read_text()
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        raise TableError(f"{path} needs exactly one pair of results-table markers")
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    Path(path).write_text(head + text + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    parser.add_argument("--run", required=True, help="the runs that made the values, named in the table")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "eggdoc.toml"))
    parser.add_argument("--readme", help="replace the table between the markers in this file")
    args = parser.parse_args()
    try:
        text = table(args.config, read_values(args.schematic), read_values(args.extracted), args.run)
        if args.readme:
            write_readme(args.readme, text)
        else:
            print(text)
    except TableError as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
