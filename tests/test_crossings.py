import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "crossings.py"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

LIMITS = """
[[spec]]
name = "gain"
about = "Gain error at each code"
figure = "ac.gain_error_db"
min = -1.0
max = 1.0
unit = "dB"
at = { gain_db = [0, 18] }

[[spec]]
name = "lower_cutoff"
about = "Lower cutoff"
figure = "ac.lower_cutoff_hz"
max = 30e3
unit = "Hz"

[[spec]]
name = "offset_sigma"
about = "Output offset, sigma over samples"
figure = "ac.vos_mv"
max = 8.0
samples = 50
statistic = "sigma"
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name = "sequence_slow"
about = "Clock periods from the rise of cancel_en to the fall of cancel_fast"
figure = "sequence.slow_cycles"
min = 69.5
max = 70.5
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
AC_SS_HOT = HEADER + (
    "| Gain error at each code | at least -1, at most 1 | -0.52 | dB | ss_hot gain_db=0 | -0.52 | -0.31 | met on the schematic |\n"
    "| Lower cutoff | at most 30000 | 8000 | Hz | ss_hot gain_db=18 | 8000 | 8000 | met on the schematic |\n")
AC_FF_COLD = HEADER + (
    "| Gain error at each code | at least -1, at most 1 | -1.25 | dB | ff_cold gain_db=0 | -1.25 | 0.2 | missed on the schematic |\n"
    "| Lower cutoff | at most 30000 | 14000 | Hz | ff_cold gain_db=18 | 14000 | 14000 | met on the schematic |\n")
SEQ_FF_COLD = HEADER + (
    "| Clock periods from the rise of cancel_en to the fall of cancel_fast | at least 69.5, at most 70.5 |  | cycles |  |  |  | not measured |\n")
SEQ_LOG = ('sequence ff_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.775e-06: trouble with node "pd"\n'
           "row sequence_slow, not measured: 1 of 1 runs gave no value\n")

RUNS = [
    "eggdoc_gain_bank\tac\tss_hot\t2026-12-23\t0\tsignoff sim c.toml ac --corner ss_hot",
    "eggdoc_gain_bank\tac\tff_cold\t2026-12-23\t0\tsignoff sim c.toml ac --corner ff_cold",
    "eggdoc_sequencer\tsequence\tff_cold\t2026-12-24\t1\tsignoff sim c.toml sequence --corner ff_cold",
]


def project(tmp_path, tables=None, runs=RUNS):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    folder = tmp_path / "build"
    tables = {("ac", "ss_hot"): AC_SS_HOT, ("ac", "ff_cold"): AC_FF_COLD,
              ("sequence", "ff_cold"): SEQ_FF_COLD} if tables is None else tables
    for (bench, corner), text in tables.items():
        (folder / bench / corner / "spec").mkdir(parents=True)
        if text is not None:
            (folder / bench / corner / "spec" / "table.md").write_text(text)
        (folder / bench / f"{corner}.log").write_text(SEQ_LOG if bench == "sequence" else "")
    (folder / "runs.tsv").write_text("\n".join(runs) + "\n")
    return folder


def run(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "crossings.toml", "build"],
                            capture_output=True, text=True, cwd=tmp_path)
    table = tmp_path / "build" / "results.csv"
    rows = list(csv.DictReader(table.open())) if table.exists() else []
    return result, {(row["bench"], row["corner"], row["row"]): row for row in rows}


def test_known_answer(tmp_path):
    project(tmp_path, runs=RUNS[:2])
    result, rows = run(tmp_path)
    assert result.returncode == 0
    assert len(rows) == 4
    gain = rows["ac", "ss_hot", "gain"]
    assert (gain["value"], gain["unit"], gain["where"], gain["status"]) == ("-0.52", "dB", "gain_db=0", "met on the schematic")
    assert rows["ac", "ff_cold", "gain"]["value"] == "-1.25"
    assert rows["ac", "ff_cold", "gain"]["status"] == "missed on the schematic"
    assert rows["ac", "ff_cold", "lower_cutoff"]["limit"] == "at most 30000"
    assert rows["ac", "ff_cold", "lower_cutoff"]["value"] == "14000"
    assert rows["ac", "ss_hot", "gain"]["date"] == "2026-12-23"
    assert "3 met, 1 not met, 0 without a figure" in result.stdout


def test_not_measured_fails_after_printing(tmp_path):
    project(tmp_path)
    result, rows = run(tmp_path)
    assert result.returncode != 0
    slow = rows["sequence", "ff_cold", "sequence_slow"]
    assert slow["status"] == "not measured" and slow["value"] == ""
    assert "Timestep too small" in slow["note"]
    assert slow["date"] == "2026-12-24"
    assert rows["ac", "ss_hot", "gain"]["status"] == "met on the schematic"
    assert "1 without a figure" in result.stdout


def test_missing_table_fails(tmp_path):
    project(tmp_path, tables={("ac", "ss_hot"): AC_SS_HOT, ("ac", "ff_cold"): None}, runs=RUNS[:2])
    result, rows = run(tmp_path)
    assert result.returncode != 0
    assert rows["ac", "ff_cold", "gain"]["status"] == "no verdict"
    assert rows["ac", "ff_cold", "lower_cutoff"]["status"] == "no verdict"
    assert rows["ac", "ss_hot", "gain"]["status"] == "met on the schematic"


def test_row_missing_from_table_fails(tmp_path):
    short = "\n".join(AC_SS_HOT.splitlines()[:3]) + "\n"
    project(tmp_path, tables={("ac", "ss_hot"): short}, runs=RUNS[:1])
    result, rows = run(tmp_path)
    assert result.returncode != 0
    assert rows["ac", "ss_hot", "gain"]["status"] == "met on the schematic"
    assert rows["ac", "ss_hot", "lower_cutoff"]["status"] == "no verdict"


@pytest.mark.parametrize("text", [
    AC_SS_HOT.replace("| Row | Limit", "| Name | Limit"),
    AC_SS_HOT.replace("| Hz | ss_hot gain_db=18 |", "| Hz |"),
    "",
])
def test_garbled_table_fails(tmp_path, text):
    project(tmp_path, tables={("ac", "ss_hot"): text}, runs=RUNS[:1])
    result, rows = run(tmp_path)
    assert result.returncode != 0
    assert all(row["status"] == "no verdict" for row in rows.values())
    assert "header" in rows["ac", "ss_hot", "gain"]["note"]


def test_unknown_row_fails(tmp_path):
    project(tmp_path, tables={("ac", "ss_hot"): AC_SS_HOT.replace("Lower cutoff", "Upper cutoff")}, runs=RUNS[:1])
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "'Upper cutoff' names 0 rows" in result.stderr


def test_garbled_runs_fail(tmp_path):
    project(tmp_path, runs=["eggdoc_gain_bank\tac\tss_hot"])
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "fields" in result.stderr


def test_missing_include_fails(tmp_path):
    project(tmp_path)
    (tmp_path / "limits.toml").unlink()
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "limits.toml is missing" in result.stderr


def test_runs_are_one_for_each_corner():
    assert crossings.parse_runs("a:ac:ss_hot,ff_cold b:tone_0db:tt") == [
        ("a", "ac", "ss_hot"), ("a", "ac", "ff_cold"), ("b", "tone_0db", "tt")]


@pytest.mark.parametrize("text", ["", "a:ac", "a::tt", "a:ac:tt:x"])
def test_garbled_run_words_are_refused(text):
    with pytest.raises(crossings.CrossingsError):
        crossings.parse_runs(text)
