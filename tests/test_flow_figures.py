import json
from pathlib import Path

import pytest

from figures import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.py"
METRICS = Path("orfs/logs/ihp-sg13g2/eggdoc_sequencer/base")


def timing_log(corner, setup, hold):
    return (
        "Startpoint: pd (input port clocked by clk)\n"
        "            4.050   slack (MET)\n"
        f"corner = {corner}\n"
        f"setup_slack_ns = {setup}\n"
        f"hold_slack_ns = {hold}\n"
    )


def make_run(path, slow=(4.0504, 0.4542), fast=(4.6019, 0.1597), violations=0, area=1128.56, die=3205.1):
    (path / "timing_slow.log").write_text(timing_log("slow", *slow))
    (path / "timing_fast.log").write_text(timing_log("fast", *fast))
    metrics = path / METRICS
    metrics.mkdir(parents=True)
    (metrics / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 3,
        "detailedroute__route__drc_errors": violations,
    }))
    (metrics / "6_report.json").write_text(json.dumps({
        "finish__design__instance__area__class:fill_cell": 1418.86,
        "finish__design__instance__area__stdcell": area,
        "finish__design__core__area": 2547.42,
        "finish__design__die__area": die,
    }))
    return path


def test_known_answer(tmp_path):
    code, figures, _ = run_script(SCRIPT, make_run(tmp_path))
    assert code == 0
    assert figures == {
        "setup_slack_ns": pytest.approx(4.0504, abs=1e-4),
        "hold_slack_ns": pytest.approx(0.1597, abs=1e-4),
        "route_violations": 0,
        "sequencer_area_um2": pytest.approx(1128.56, abs=0.01),
        "sequencer_die_area_um2": pytest.approx(3205.1, abs=0.01),
    }


@pytest.mark.parametrize("slow, fast", [
    ((-0.3, 0.8), (2.0, -0.05)),
    ((2.0, -0.05), (-0.3, 0.8)),
])
def test_worst_corner_in_both_orders(tmp_path, slow, fast):
    code, figures, _ = run_script(SCRIPT, make_run(tmp_path, slow=slow, fast=fast))
    assert code == 0
    assert figures["setup_slack_ns"] == pytest.approx(-0.3, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(-0.05, abs=1e-4)


def test_route_violations_counted(tmp_path):
    code, figures, _ = run_script(SCRIPT, make_run(tmp_path, violations=7))
    assert code == 0
    assert figures["route_violations"] == 7


def test_missing_corner_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "timing_fast.log").unlink()
    code, figures, _ = run_script(SCRIPT, run)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("text", [
    timing_log("fast", "4.6O19", 0.1597),
    timing_log("fast", 4.6019, ""),
    timing_log("fast", 4.6019, 0.1597) + "hold_slack_ns = 0.2\n",
    timing_log("fast", 1e30, 0.1597),
    timing_log("slow", 4.6019, 0.1597),
    "[ERROR ORD-0007] 6_final.odb does not exist.\n",
])
def test_garbled_timing_fails(tmp_path, text):
    run = make_run(tmp_path)
    (run / "timing_fast.log").write_text(text)
    code, figures, _ = run_script(SCRIPT, run)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("name, text", [
    ("5_2_route.json", '{"detailedroute__route__drc_errors": '),
    ("5_2_route.json", '{"detailedroute__route__drc_errors__iter:0": 0}'),
    ("5_2_route.json", '{"detailedroute__route__drc_errors": "0"}'),
    ("6_report.json", '{"finish__design__core__area": 2547.42}'),
    ("6_report.json", '{"finish__design__instance__area__stdcell": 0}'),
    ("6_report.json", '{"finish__design__instance__area__stdcell": 1128.56, "finish__design__core__area": 2547.42}'),
    ("6_report.json", '{"finish__design__instance__area__stdcell": 1128.56, "finish__design__die__area": -1}'),
    ("6_report.json", '{"finish__design__instance__area__stdcell": 1128.56, "finish__design__die__area": 900.0}'),
])
def test_garbled_metrics_fail(tmp_path, name, text):
    run = make_run(tmp_path)
    (run / METRICS / name).write_text(text)
    code, figures, _ = run_script(SCRIPT, run)
    assert code != 0
    assert figures == {}


def test_missing_metrics_fail(tmp_path):
    run = make_run(tmp_path)
    (run / METRICS / "5_2_route.json").unlink()
    code, figures, _ = run_script(SCRIPT, run)
    assert code != 0
    assert figures == {}
