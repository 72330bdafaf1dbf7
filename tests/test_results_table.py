import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import results_table  # noqa: E402

SCRIPT = ROOT / "scripts" / "results_table.py"
HEADER = "row,where,value,unit,netlist\n"


def write(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout


@pytest.mark.parametrize("values", [[3.0, 7.0, 5.0], [7.0, 3.0, 5.0]])
def test_worst_of_a_maximum_and_a_minimum(values):
    assert results_table.worst(values, None, 10.0) == 7.0
    assert results_table.worst(values, 1.0, None) == 3.0


@pytest.mark.parametrize("values", [[-2.5, 0.5, 1.5], [1.5, 0.5, -2.5]])
def test_worst_of_a_window_is_nearest_either_edge(values):
    assert results_table.worst(values, -3.0, 3.0) == -2.5
    assert results_table.worst(values, -1.0, 3.0) == -2.5
    assert results_table.worst([v + 4.0 for v in values], -3.0, 3.0) == 5.5


def test_table_of_known_values(tmp_path):
    schematic = write(tmp_path / "s.csv", [
        "gain,tt gain_db=0,-0.4,dB,schematic", "gain,tt gain_db=18,-0.2,dB,schematic",
        "gain,ss_cold gain_db=0,-0.9,dB,schematic", "lower_cutoff,ff_hot gain_db=18,14000,Hz,schematic",
        "lower_cutoff,ff_hot gain_db=18,21000,Hz,schematic"])
    extracted = write(tmp_path / "e.csv", ["gain,tt gain_db=0,-0.5,dB,schematic", "gain,tt gain_db=6,0.7,dB,schematic",
                                           'offset_sigma,"tt, sigma of 50 samples",1.87,mV,schematic'])
    code, out = run(schematic, extracted, "--run", "test runs")
    assert code == 0
    assert "| gain | -1 to 1 dB | -0.4 | -0.9 | - | 0.7 | - | - |" in out
    assert "| lower_cutoff | <= 30000 Hz | - | - | 2.1e+04 | - | - | - |" in out
    assert "| offset_sigma | <= 8 mV | - | - | - | 1.87 | - | - |" in out
    assert "test runs" in out


def test_readme_markers_are_replaced(tmp_path):
    values = write(tmp_path / "v.csv", ["gain,tt gain_db=0,-0.4,dB,schematic"])
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{results_table.BEGIN}\nstale table\n{results_table.END}\nafter\n")
    code, _ = run(values, values, "--run", "r", "--readme", readme)
    assert code == 0
    text = readme.read_text()
    assert text.startswith("before\n") and text.endswith("after\n") and "stale table" not in text and "| gain |" in text


def test_missing_file_fails(tmp_path):
    values = write(tmp_path / "v.csv", ["gain,tt gain_db=0,-0.4,dB,schematic"])
    code, out = run(values, tmp_path / "absent.csv", "--run", "r")
    assert code != 0 and out == ""


@pytest.mark.parametrize("line", ["gain,tt,nan,dB,schematic", "gain,tt,-0.4x,dB,schematic", "gain,,-0.4,dB,schematic", "gain,tt"])
def test_garbled_value_fails(tmp_path, line):
    code, out = run(write(tmp_path / "v.csv", [line]), write(tmp_path / "w.csv", ["gain,tt,0,dB,x"]), "--run", "r")
    assert code != 0 and out == ""


def test_no_header_fails(tmp_path):
    bad = tmp_path / "v.csv"
    bad.write_text("gain,tt,-0.4,dB,schematic\n")
    code, out = run(bad, bad, "--run", "r")
    assert code != 0 and out == ""
