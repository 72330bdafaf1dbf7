import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "crossings.py"

LIMITS = """
[[spec]]
name = "gain"
figure = "ac.gain_error_db"
min = -1.0
max = 1.0
unit = "dB"
at = { gain_db = [0, 18] }

[[spec]]
name = "lower_cutoff"
figure = "ac.lower_cutoff_hz"
max = 30e3
unit = "Hz"

[[spec]]
name = "offset_sigma"
figure = "ac.vos_mv"
max = 8.0
samples = 50
statistic = "sigma"
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name = "sequence_slow"
figure = "sequence.slow_cycles"
min = 69.5
max = 70.5
"""

VALUES = """row,where,value,unit,netlist
gain,ss_hot gain_db=0,-0.52,dB,schematic
gain,ss_hot gain_db=18,-0.31,dB,schematic
gain,ff_cold gain_db=0,-1.25,dB,schematic
gain,ff_cold gain_db=18,0.2,dB,schematic
lower_cutoff,ss_hot gain_db=18,8000.0,Hz,schematic
lower_cutoff,ff_cold gain_db=18,14000.0,Hz,schematic
"""

RUNS = [
    "eggdoc_gain_bank\tac\tss_hot,ff_cold\t2026-12-23\t1\tsignoff sim c.toml ac --corner ss_hot,ff_cold",
    "eggdoc_sequencer\tsequence\tss_hot\t2026-12-23\t1\tsignoff sim c.toml sequence --corner ss_hot",
]


def project(tmp_path, values=VALUES, runs=RUNS):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    folder = tmp_path / "build"
    (folder / "ac" / "spec").mkdir(parents=True)
    if values is not None:
        (folder / "ac" / "spec" / "values.csv").write_text(values)
    (folder / "sequence.log").write_text(
        "sequence ss_hot: the measure t_fast found nothing, and other figures rest on it; see run.log\n")
    (folder / "runs.tsv").write_text("\n".join(runs) + "\n")
    return folder


def run(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "crossings.toml", "build"],
                            capture_output=True, text=True, cwd=tmp_path)
    table = tmp_path / "build" / "results.csv"
    rows = list(csv.DictReader(table.open())) if table.exists() else []
    return result, {(row["bench"], row["corner"], row["row"]): row for row in rows}


def test_known_answer(tmp_path):
    project(tmp_path, runs=RUNS[:1])
    result, rows = run(tmp_path)
    assert result.returncode == 0
    assert len(rows) == 4
    assert rows["ac", "ss_hot", "gain"]["value"] == "-0.52"
    assert rows["ac", "ss_hot", "gain"]["where"] == "gain_db=0"
    assert rows["ac", "ss_hot", "gain"]["status"] == "met"
    assert rows["ac", "ff_cold", "gain"]["value"] == "-1.25"
    assert rows["ac", "ff_cold", "gain"]["status"] == "missed"
    assert rows["ac", "ff_cold", "lower_cutoff"]["limit"] == "at most 30000 Hz"
    assert rows["ac", "ff_cold", "lower_cutoff"]["status"] == "met"
    assert rows["ac", "ss_hot", "gain"]["date"] == "2026-12-23"
    assert "1 missed, 0 without a figure" in result.stdout


def test_run_without_figures_fails_after_printing(tmp_path):
    project(tmp_path)
    result, rows = run(tmp_path)
    assert result.returncode != 0
    assert rows["sequence", "ss_hot", "sequence_slow"]["status"] == "no figure"
    assert "t_fast found nothing" in rows["sequence", "ss_hot", "sequence_slow"]["note"]
    assert rows["ac", "ss_hot", "gain"]["status"] == "met"
    assert "ff_cold" in result.stdout


def test_printed_figures_stand_in_for_empty_values(tmp_path):
    folder = project(tmp_path, runs=RUNS[1:])
    (folder / "sequence" / "spec").mkdir(parents=True)
    (folder / "sequence" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    (folder / "sequence.log").write_text(
        "sequence ss_hot: t_pd=1.0005e-06, enable_cycles=22.022, slow_cycles=70.7\n"
        "sequence ff_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.775e-06\n"
        "row sequence_slow, not measured: 1 of 2 runs gave no value\n")
    (folder / "runs.tsv").write_text(RUNS[1].replace("\tss_hot\t", "\tss_hot,ff_cold\t") + "\n")
    result, rows = run(tmp_path)
    assert result.returncode != 0
    assert rows["sequence", "ss_hot", "sequence_slow"]["value"] == "70.7"
    assert rows["sequence", "ss_hot", "sequence_slow"]["status"] == "missed"
    assert rows["sequence", "ff_cold", "sequence_slow"]["status"] == "no figure"
    assert "Timestep too small" in rows["sequence", "ff_cold", "sequence_slow"]["note"]


def test_corner_missing_from_values_fails(tmp_path):
    project(tmp_path, values="\n".join(VALUES.splitlines()[:3]) + "\n", runs=RUNS[:1])
    result, rows = run(tmp_path)
    assert result.returncode != 0
    assert rows["ac", "ff_cold", "gain"]["status"] == "no figure"
    assert rows["ac", "ss_hot", "lower_cutoff"]["status"] == "no figure"


def test_garbled_values_fail(tmp_path):
    project(tmp_path, values=VALUES.replace("-0.52", "n/a"), runs=RUNS[:1])
    result, rows = run(tmp_path)
    assert result.returncode != 0
    assert all(row["status"] == "no figure" for row in rows.values())
    assert "no number" in rows["ac", "ss_hot", "gain"]["note"]


def test_missing_values_fail(tmp_path):
    project(tmp_path, values=None, runs=RUNS[:1])
    result, rows = run(tmp_path)
    assert result.returncode != 0
    assert all(row["status"] == "no figure" for row in rows.values())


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
