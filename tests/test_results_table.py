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


MODEL_LOG = """extracted_gain_db_3 = 17.72
model_gain_db_0 = -0.4
model_gain_db_1 = 5.5
model_gain_db_2 = 11.7
model_gain_db_3 = 17.7
model_upper_cutoff_mhz_0 = 26.6
model_upper_cutoff_mhz_1 = 30.6
model_upper_cutoff_mhz_2 = 35.9
model_upper_cutoff_mhz_3 = 39.6
model_lower_cutoff_slow_khz = 10.3
model_lower_cutoff_fast_khz = 520.0
model_mode_step_mv = 0.9
model_settled_mv = 1.2
model_settled_opposite_mv = -1.1
model_cancel_range_mv = 53.7
model_wakeup_error_mv = 0.05
wakeup_error_pct = 6.0
"""


def test_model_log_and_its_rows(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: some text without a figure\n" + MODEL_LOG)
    figures = results_table.read_model_log(log)
    assert figures["model_gain_db_1"] == 5.5
    values = results_table.model_values({"tt": figures})
    assert values["gain"]["tt"] == pytest.approx([-0.4, -0.5, -0.3, -0.3])
    assert values["upper_cutoff"]["tt"][0] == pytest.approx(26.6e6)
    assert values["lower_cutoff"]["tt"] == [pytest.approx(10.3e3)]
    assert values["lower_cutoff_fast"]["tt"] == [pytest.approx(520e3)]
    assert values["cancel_positive"]["tt"] == [pytest.approx(1.2)]
    assert values["cancel_negative"]["tt"] == [pytest.approx(-1.1)]
    assert values["cancel_range"]["tt"] == [pytest.approx(53.7)]


@pytest.mark.parametrize("text", [MODEL_LOG.replace("wakeup_error_pct = 6.0\n", ""),
                                  MODEL_LOG.replace("= 5.5", "= 5.5x"), MODEL_LOG.replace("= 5.5", "= nan")])
def test_model_log_garbled_or_unfinished_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(results_table.TableError):
        results_table.read_model_log(log)
    with pytest.raises(results_table.TableError):
        results_table.read_model_log(tmp_path / "absent.log")


def test_model_log_without_a_figure_of_a_row_fails():
    with pytest.raises(results_table.TableError):
        results_table.model_values({"tt": {"wakeup_error_pct": 6.0}})


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_corner_in_either_order(order):
    values = {"tt": [-0.2], "ff_hot": [-0.6]}
    source = {"gain": {corner: values[corner] for corner in order}}
    assert results_table.worst_corner(source, {"name": "gain", "min": -1.0, "max": 1.0}) == "-0.6 (ff_hot)"
    source = {"upper_cutoff": {corner: [2e7 if corner == "tt" else 3e7] for corner in order}}
    assert results_table.worst_corner(source, {"name": "upper_cutoff", "min": 1.2e7}) == "2e+07 (tt)"
    assert results_table.worst_corner(source, {"name": "gain", "min": -1.0}) == "-"


FLOW_LOG = """setup_slack_ns = 4.0504
hold_slack_ns = 0.1597
route_violations = 0
sequencer_area_um2 = 1128.56
sequencer_die_area_um2 = 3205.10
"""


def test_flow_substitutions(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("flow: wall time 80 s\n" + FLOW_LOG)
    text = results_table.flow_substitutions(results_table.read_flow_log(log), "run r")
    assert ".. |sequencer_die_area| replace:: 3 205 um²" in text
    assert ".. |sequencer_flow_run| replace:: run r" in text
    assert ".. |sequencer_cell_area| replace:: 1 129 um²" in text
    assert ".. |sequencer_setup_slack| replace:: 4.05 ns" in text
    assert ".. |sequencer_hold_slack| replace:: 0.160 ns" in text
    log.write_text(FLOW_LOG.replace("sequencer_die_area_um2 = 3205.10\n", ""))
    with pytest.raises(results_table.TableError):
        results_table.read_flow_log(log)
    log.write_text(FLOW_LOG.replace("= 0\n", "= O\n"))
    with pytest.raises(results_table.TableError):
        results_table.read_flow_log(log)
    with pytest.raises(results_table.TableError):
        results_table.flow_substitutions({"sequencer_die_area_um2": 3205.1}, "run r")


def test_datasheet_tables_are_replaced(tmp_path):
    values = write(tmp_path / "v.csv", ["gain,tt gain_db=0,-0.45,dB,schematic"])
    logs = []
    entries = results_table.MODEL_FIGURES + results_table.MODEL_PARAMETERS
    for corner in ("tt", "ss_cold", "ff_hot"):
        log = tmp_path / f"{corner}.log"
        log.write_text(MODEL_LOG + "".join(f"{name} = 1.0\n" for name, _, _ in entries if name not in MODEL_LOG))
        logs.append(f"{corner}={log}")
    flow = tmp_path / "flow.log"
    flow.write_text(FLOW_LOG)
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("Head\n\n" + "\n".join([results_table.SHEET_BEGIN, "STALE", results_table.SHEET_END, "",
                                             results_table.MODEL_BEGIN, "STALE", results_table.MODEL_END, "",
                                             results_table.FLOW_BEGIN, "STALE", results_table.FLOW_END]) + "\nTail\n")
    code, _ = run(values, values, "--run", "r", "--model", *logs, "--model-run", "m", "--flow", flow, "--datasheet", sheet)
    assert code == 0
    text = sheet.read_text()
    assert "STALE" not in text and text.startswith("Head") and text.endswith("Tail\n")
    assert "   * - gain\n     - -1 to 1 dB\n     - -0.5 (tt)\n     - -0.45 (tt)\n     - -0.45 (tt)" in text
    assert "   * - Wake-up from pd, 18 dB, +20 mV, model\n     - us\n     - 1\n" in text
    assert "   * - Step at the fall of cancel_fast\n     - mV\n     - 1\n" in text
    assert ".. |sequencer_die_area| replace:: 3 205 um²" in text
    code, _ = run(values, values, "--run", "r", "--model", "tt=" + logs[0].split("=")[1], "nokit=x", "ff_hot=y",
                  "--model-run", "m", "--flow", flow, "--datasheet", sheet)
    assert code != 0
    code, _ = run(values, values, "--run", "r", "--model", *logs, "--model-run", "m", "--datasheet", sheet)
    assert code != 0



def test_values_of_two_configurations(tmp_path):
    stage = write(tmp_path / "stage.csv", ["gain,tt gain_db=0,-0.4,dB,schematic"])
    loops = write(tmp_path / "loops.csv", ["vg_stability,ff_hot gain_db=18,61.2,deg,extracted",
                                           "vg_stability,ff_hot gain_db=0,80.5,deg,extracted"])
    code, out = run(f"{stage},{loops}", f"{loops},{stage}", "--run", "r",
                    "--config", ROOT / "signoff" / "eggdoc.toml", "--config", ROOT / "signoff" / "eggdoc_loops.toml")
    assert code == 0
    assert "| gain | -1 to 1 dB | -0.4 | - | - | -0.4 | - | - |" in out
    assert "| vg_stability | >= 55 deg | - | - | 61.2 | - | - | 61.2 |" in out


def test_a_row_in_two_files_fails(tmp_path):
    first = write(tmp_path / "a.csv", ["gain,tt gain_db=0,-0.4,dB,schematic"])
    second = write(tmp_path / "b.csv", ["gain,ss_cold gain_db=0,-0.6,dB,schematic"])
    code, _ = run(f"{first},{second}", first, "--run", "r")
    assert code != 0
