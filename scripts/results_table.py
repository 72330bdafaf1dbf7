"""Tables of results for the README and the datasheet: the worst value of each row at each corner,
from the model, the schematic and the extracted core.

    python3 scripts/results_table.py SCHEMATIC.csv EXTRACTED.csv --run "..." --readme README.md \
        --model tt=LOG ss_cold=LOG ff_hot=LOG --flow LOG --datasheet doc/datasheet.rst

The two arguments are the values.csv that `signoff sim` and `signoff run` leave, the first from a run with
--schematic; each may be several files joined by commas, one for each configuration named by --config. The model's figures are read from the model bench's command.log at each corner, and the
sequencer's from the flow bench's. The rows, their limits and order come from signoff/eggdoc.toml and
the files it includes.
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
SHEET_BEGIN = ".. results table: written by scripts/results_table.py, do not edit"
SHEET_END = ".. end of results table"
MODEL_BEGIN = ".. model table: written by scripts/results_table.py, do not edit"
MODEL_END = ".. end of model table"
NOMINAL_DB = (0.0, 6.0, 12.0, 18.0)

# the model's own figure for each row, from what the model bench printed at one corner: its gain and
# cutoffs from step responses of the model in Icarus, its settled outputs and range from its own runs
MODEL_ROWS = {
    "gain": lambda f: [f[f"model_gain_db_{code}"] - nominal for code, nominal in enumerate(NOMINAL_DB)],
    "upper_cutoff": lambda f: [1e6 * f[f"model_upper_cutoff_mhz_{code}"] for code in range(len(NOMINAL_DB))],
    "lower_cutoff": lambda f: [1e3 * f["model_lower_cutoff_slow_khz"]],
    "lower_cutoff_fast": lambda f: [1e3 * f["model_lower_cutoff_fast_khz"]],
    "mode_step": lambda f: [f["model_mode_step_mv"]],
    "cancel_positive": lambda f: [f["model_settled_mv"]],
    "cancel_negative": lambda f: [f["model_settled_opposite_mv"]],
    "cancel_range": lambda f: [f["model_cancel_range_mv"]],
    "wakeup_analog": lambda f: [f["model_wakeup_error_mv"]],
}

# the model's parameters, as the model bench extracted them from the transistors
MODEL_PARAMETERS = [
    ("extracted_gain_db_0", "Gain, code 0", "dB"), ("extracted_gain_db_3", "Gain, code 3", "dB"),
    ("param_pole_mhz_0", "Upper pole pair, code 0", "MHz"), ("param_q_0", "Quality factor, code 0", ""),
    ("param_pole_mhz_3", "Upper pole pair, code 3", "MHz"), ("param_q_3", "Quality factor, code 3", ""),
    ("param_loop_slow_khz", "Canceller loop, slow", "kHz"), ("param_inner_slow_khz", "Pole inside the loop, slow", "kHz"),
    ("param_loop_fast_khz", "Canceller loop, fast", "kHz"), ("param_inner_fast_khz", "Pole inside the loop, fast", "kHz"),
    ("param_linear_range_mv", "Integrator input range", "mV"),
    ("extracted_correction_max_mv", "Injector limit, input-referred", "mV"),
    ("param_residual_fast_pct", "Settled output, fast, of the output removed", "%"),
    ("param_residual_slow_pct", "Settled output, slow, of the output removed", "%"),
    ("param_release_mv", "Step at the release of Coc, common", "mV"),
    ("param_release_fraction_pct", "Step at the release of Coc, of the held output", "%"),
    ("param_kick_mv", "Step at the fall of cancel_fast", "mV"),
    ("param_bias_delay_ns", "Bias start-up delay", "ns"),
]

# the model's own outputs against the transistors'
MODEL_FIGURES = [
    ("model_gain_db_3", "Gain, code 3, model", "dB"), ("extracted_gain_db_3", "Gain, code 3, transistors", "dB"),
    ("model_upper_cutoff_mhz_3", "Upper cutoff, code 3, model", "MHz"),
    ("extracted_upper_cutoff_mhz_3", "Upper cutoff, code 3, transistors", "MHz"),
    ("model_lower_cutoff_slow_khz", "Lower cutoff, slow, model", "kHz"),
    ("extracted_lower_cutoff_slow_khz", "Lower cutoff, slow, transistors", "kHz"),
    ("model_lower_cutoff_fast_khz", "Lower cutoff, fast, model", "kHz"),
    ("extracted_lower_cutoff_fast_khz", "Lower cutoff, fast, transistors", "kHz"),
    ("model_settled_mv", "Settled output, 18 dB, +20 mV, model", "mV"),
    ("transistor_settled_mv", "Settled output, 18 dB, +20 mV, transistors", "mV"),
    ("model_settled_opposite_mv", "Settled output, 18 dB, -20 mV, model", "mV"),
    ("transistor_settled_opposite_mv", "Settled output, 18 dB, -20 mV, transistors", "mV"),
    ("model_unfitted_settled_mv", "Settled output, 12 dB, -20 mV, model", "mV"),
    ("transistor_unfitted_settled_mv", "Settled output, 12 dB, -20 mV, transistors", "mV"),
    ("cancel_en_us", "cancel_en after pd falls (RTL)", "us"), ("cancel_fast_us", "cancel_fast falls after pd (RTL)", "us"),
    ("model_wakeup_us", "Wake-up from pd, 18 dB, +20 mV, model", "us"),
    ("transistor_wakeup_us", "Wake-up from pd, 18 dB, +20 mV, transistors", "us"),
    ("wakeup_error_pct", "Model against transistors, from pd", "%"),
    ("model_wakeup_en_us", "Wake-up from cancel_en, 18 dB, +20 mV, model", "us"),
    ("transistor_wakeup_en_us", "Wake-up from cancel_en, 18 dB, +20 mV, transistors", "us"),
    ("wakeup_en_error_pct", "Model against transistors, from cancel_en", "%"),
    ("model_unfitted_wakeup_en_us", "Wake-up from cancel_en, 12 dB, -20 mV, model", "us"),
    ("transistor_unfitted_wakeup_en_us", "Wake-up from cancel_en, 12 dB, -20 mV, transistors", "us"),
    ("unfitted_error_pct", "Model against transistors, 12 dB, -20 mV", "%"),
]

# the sequencer's figures that the flow bench prints, as substitutions of the datasheet
FLOW_BEGIN = ".. flow figures: written by scripts/results_table.py, do not edit"
FLOW_END = ".. end of flow figures"
FLOW_FIGURES = [
    ("setup_slack_ns", "sequencer_setup_slack", "{:.2f} ns"), ("hold_slack_ns", "sequencer_hold_slack", "{:.3f} ns"),
    ("route_violations", "sequencer_route_violations", "{:.0f}"), ("sequencer_area_um2", "sequencer_cell_area", "{} um²"),
    ("sequencer_die_area_um2", "sequencer_die_area", "{} um²"),
]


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


def merged_values(paths):
    values = {}
    for path in paths.split(","):
        for row, corners in read_values(path).items():
            if row in values:
                raise TableError(f"row {row} is in more than one of {paths}")
            values[row] = corners
    return values


def rows(config):
    if isinstance(config, (list, tuple)):
        return [row for name in config for row in rows(name)]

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


def read_log(path, last):
    """Figures that a command bench printed, as name = number lines; last is the figure that it
    prints when it finishes."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if " = " not in line:
            continue
        name, text = line.split(" = ", 1)
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: not finite")
        figures[name.strip()] = value
    if last not in figures:
        raise TableError(f"{path} has no {last}, so the bench did not finish")
    return figures


def read_model_log(path):
    return read_log(path, "wakeup_error_pct")


def read_flow_log(path):
    return read_log(path, "sequencer_die_area_um2")


def model_values(logs):
    """The model's figure of each row at each corner, in the form that read_values gives."""
    values = {}
    for corner, figures in logs.items():
        for row, figure in MODEL_ROWS.items():
            try:
                values.setdefault(row, {})[corner] = figure(figures)
            except KeyError as missing:
                raise TableError(f"the model's figures at {corner} have no {missing}") from None
    return values


def judged_rows(config):
    for row in rows(config):
        if row.get("min") is not None or row.get("max") is not None:
            yield row


def table(config, schematic, extracted, run):
    lines = [BEGIN, "",
             f"Worst value at each corner, from {run}. A dash means the row gave no figure there, or is not judged there.", "",
             "| Row | Limit | Schematic tt | ss_cold | ff_hot | Extracted tt | ss_cold | ff_hot |",
             "|---|---|---|---|---|---|---|---|"]
    for row in judged_rows(config):
        low, high = row.get("min"), row.get("max")
        cells = []
        for source in (schematic, extracted):
            for corner in CORNERS:
                found = source.get(row["name"], {}).get(corner)
                cells.append(f"{worst(found, low, high):.4g}" if found else "-")
        if all(cell == "-" for cell in cells):
            continue
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines + ["", END])


def worst_corner(source, row):
    """The worst value over the corners, with its corner, as text."""
    low, high = row.get("min"), row.get("max")
    pairs = [(worst(values, low, high), corner)
             for corner, values in source.get(row["name"], {}).items() if corner in CORNERS and values]
    if not pairs:
        return "-"
    value = worst([value for value, _ in pairs], low, high)
    corner = next(corner for candidate, corner in pairs if candidate == value)
    return f"{value:.4g} ({corner})"


def sheet_table(config, model, schematic, extracted, run):
    lines = [SHEET_BEGIN, "", f"Worst value over the corners tt, ss_cold and ff_hot, from {run}. A dash means that the",
             "source gives no figure for the row.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Model", "     - Schematic", "     - Extracted"]
    for row in judged_rows(config):
        cells = [worst_corner(source, row) for source in (model, schematic, extracted)]
        if all(cell == "-" for cell in cells):
            continue
        lines += [f"   * - {row['name']}", f"     - {limit_text(row)}"] + [f"     - {cell}" for cell in cells]
    return "\n".join(lines + ["", SHEET_END])


def figure_table(logs, entries, heading):
    lines = [".. list-table::", "   :header-rows: 1", "", f"   * - {heading}", "     - Unit"]
    lines += [f"     - {corner}" for corner in logs]
    for name, label, unit in entries:
        cells = []
        for corner, figures in logs.items():
            if name not in figures:
                raise TableError(f"the model's figures at {corner} have no {name}")
            cells.append(f"{figures[name]:.4g}")
        lines += [f"   * - {label}", f"     - {unit}"] + [f"     - {cell}" for cell in cells]
    return lines


def model_table(logs, run):
    lines = [MODEL_BEGIN, "", f"From {run}.", ""]
    lines += figure_table(logs, MODEL_PARAMETERS, "Parameter") + [""]
    lines += figure_table(logs, MODEL_FIGURES, "Figure")
    return "\n".join(lines + ["", MODEL_END])


def grouped(value):
    return f"{value:,.0f}".replace(",", " ")


def flow_substitutions(figures, run):
    lines = [FLOW_BEGIN, "", f".. |sequencer_flow_run| replace:: {run}"]
    for name, substitution, form in FLOW_FIGURES:
        if name not in figures:
            raise TableError(f"the flow's figures have no {name}")
        text = form.format(grouped(figures[name])) if "{}" in form else form.format(figures[name])
        lines.append(f".. |{substitution}| replace:: {text}")
    return "\n".join(lines + ["", FLOW_END])


def replace_between(path, begin, end, text):
    document = Path(path).read_text()
    if document.count(begin) != 1 or document.count(end) != 1:
        raise TableError(f"{path} needs exactly one pair of markers '{begin}'")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    Path(path).write_text(head + text + tail)


def write_readme(path, text):
    replace_between(path, BEGIN, END, text)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    parser.add_argument("--run", required=True, help="the runs that made the values, named in the table")
    parser.add_argument("--config", action="append", help="a configuration whose rows are tabled, in order (default: the stage's)")
    parser.add_argument("--readme", help="replace the table between the markers in this file")
    parser.add_argument("--model", nargs=3, metavar="CORNER=LOG", help="the model bench's command.log at each corner")
    parser.add_argument("--model-run", help="the runs of the model bench, named in the model table")
    parser.add_argument("--flow", metavar="LOG", help="the flow bench's command.log")
    parser.add_argument("--datasheet", help="replace the datasheet's tables between their markers in this file")
    args = parser.parse_args()
    args.config = args.config or [str(ROOT / "signoff" / "eggdoc.toml")]
    try:
        schematic = merged_values(args.schematic)
        extracted = merged_values(args.extracted)
        text = table(args.config, schematic, extracted, args.run)
        if args.datasheet:
            if not args.model or not args.model_run or not args.flow:
                raise TableError("the datasheet needs --model, --model-run and --flow")
            logs = {}
            for item in args.model:
                corner, _, path = item.partition("=")
                if corner not in CORNERS or not path:
                    raise TableError(f"--model {item!r} is not CORNER=LOG with a corner of {', '.join(CORNERS)}")
                logs[corner] = read_model_log(path)
            run = f"{args.run}, and for the model {args.model_run}"
            replace_between(args.datasheet, SHEET_BEGIN, SHEET_END,
                            sheet_table(args.config, model_values(logs), schematic, extracted, run))
            replace_between(args.datasheet, MODEL_BEGIN, MODEL_END, model_table(logs, args.model_run))
            replace_between(args.datasheet, FLOW_BEGIN, FLOW_END, flow_substitutions(read_flow_log(args.flow), args.run))
        if args.readme:
            write_readme(args.readme, text)
        elif not args.datasheet:
            print(text)
    except TableError as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
