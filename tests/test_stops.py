import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "stops.py"
sys.path.insert(0, str(SCRIPT.parent))

import stops  # noqa: E402

STOPPED = """Initial Transient Solution
Warning: non-convergence, node pd is nan
doAnalyses: TRAN:  Timestep too small; time = 1.36351e-07, timestep = 1.25e-20: trouble with node "pd"

tran simulation(s) aborted
"""

FINISHED = """Initial Transient Solution
No. of Data Rows : 2400
end_us = 1.4000000000e+00
Note: Simulation executed from .control section
"""


def test_stop_is_read_with_its_time():
    assert stops.judge(STOPPED, 1, 1.4) == ("stop", "0.1364 us")


def test_finished_run_passes():
    assert stops.judge(FINISHED, 0, 1.4) == ("pass", "to 1.4 us")


@pytest.mark.parametrize("log, returncode, detail", [
    ("", 0, "no end time in the log"),
    (FINISHED.replace("1.4000000000e+00", "1.4.0"), 0, "end time 1.4.0 unreadable"),
    (FINISHED.replace("1.4000000000e+00", "9.0e-01"), 0, "ended at 0.9 us"),
    (FINISHED, None, "time-out"),
    (FINISHED, 139, "ngspice exit 139"),
    (FINISHED + "Error: no such vector time\n", 0, "Error: no such vector time"),
])
def test_garbled_or_cut_run_fails(log, returncode, detail):
    assert stops.judge(log, returncode, 1.4) == ("fail", detail)


def write(out, remedy, corner, phase, outcome):
    folder = out / remedy / corner / f"phase{phase:02d}"
    folder.mkdir(parents=True)
    if outcome:
        record = {"remedy": remedy, "corner": corner, "phase": phase, "outcome": outcome, "detail": ""}
        (folder / "outcome.json").write_text(json.dumps(record))


def test_table_counts_stops_over_finished_runs(tmp_path):
    for phase, outcome in enumerate(["stop", "pass", "stop", "fail"]):
        write(tmp_path, "none", "tt", phase, outcome)
    write(tmp_path, "edges", "tt", 0, None)
    text = stops.table(stops.read_records(tmp_path), ["none", "edges"], ["tt", "ff_hot"])
    assert text.splitlines()[2:] == [
        "| none | 2 of 3, 1 failed | not run |",
        "| edges | no result, 1 failed | not run |",
    ]


def test_unknown_outcome_is_refused(tmp_path):
    write(tmp_path, "none", "tt", 0, "maybe")
    with pytest.raises(ValueError):
        stops.read_records(tmp_path)


def tabulate(out):
    return subprocess.run([sys.executable, str(SCRIPT), "--table", "--out", str(out), "--remedies", "none",
                           "--corners", "tt"], capture_output=True, text=True)


def test_empty_folder_fails(tmp_path):
    result = tabulate(tmp_path / "missing")
    assert result.returncode != 0
    assert "no runs" in result.stderr


def test_failed_run_fails_the_table(tmp_path):
    write(tmp_path, "none", "tt", 0, "stop")
    write(tmp_path, "none", "tt", 1, "fail")
    result = tabulate(tmp_path)
    assert result.returncode == 1
    assert "| none | 1 of 1, 1 failed |" in result.stdout


def test_clean_table_passes(tmp_path):
    write(tmp_path, "none", "tt", 0, "stop")
    write(tmp_path, "none", "tt", 1, "pass")
    result = tabulate(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "table.md").read_text().splitlines()[2] == "| none | 1 of 2 |"


BENCH = """title line
vclk clksrc 0 pulse(0 {dvdd} 0.5u 1n 1n 24n 50n)
vavdd avdd 0 pwl(0 0 0.4u {vdd})
xref avdd2 vss pd2 en2 fast2 inp2 inn2 outp2 outn2 vcm g0 g1 eggdoc_analog
.control
tran 1n 7u 0 10n
meas tran t_pd when v(pd)=0.6 fall=1
.endc
.end
"""


def test_deck_moves_the_clock_and_ends_early(tmp_path):
    text = stops.deck(BENCH, tmp_path, [".temp 27"], [], "edges", 512.5, 1.4)
    assert "vclk clksrc 0 pulse(0 {dvdd} 512.500n 1n 1n 24n 50n)" in text
    assert "vbreak0 break0 0 pulse(0 1 512.450n 0.1n 0.1n 0.1n 25n)" in text
    assert "tran 1n 1.4u 0 10n" in text
    assert "meas tran" not in text
    assert text.rstrip().endswith(".end")


def test_remedy_that_misses_the_bench_stops(tmp_path):
    with pytest.raises(SystemExit):
        stops.deck(BENCH, tmp_path, [], [], "settled", 500.0, 1.4)


def test_bench_without_tran_stops(tmp_path):
    with pytest.raises(SystemExit):
        stops.deck(BENCH.replace("tran 1n 7u 0 10n\n", ""), tmp_path, [], [], "none", 500.0, 1.4)


def test_phases_spread_over_one_period_from_the_first():
    assert stops.phase_delays(10) == [(k, 500.0 + 5.0 * k) for k in range(10)]
    assert stops.phase_delays(10, 6) == [(6, 530.0), (7, 535.0), (8, 540.0), (9, 545.0)]
    assert stops.phase_delays(4, 1)[0] == (1, 512.5)


@pytest.mark.parametrize("phases, first", [(10, 10), (10, -1), (0, 0)])
def test_empty_phase_range_is_refused(phases, first):
    with pytest.raises(ValueError):
        stops.phase_delays(phases, first)


def test_trtol_and_logic_decks(tmp_path):
    text = stops.deck(BENCH, tmp_path, [], [], "trtol", 500.0, 1.4)
    assert ".option trtol=1\n.control" in text
    text = stops.deck(BENCH, tmp_path, [], [], "logic", 505.0, 7.02)
    assert "tran 1n 7.02u 0 10n" in text
    assert "wrdata wakeup.txt v(outp)-v(outn) v(pd) v(xdut.cancel_en) v(xdut.cancel_fast)" in text
    assert ".option trtol" not in text


def test_include_is_inlined_with_the_project_root(tmp_path):
    (tmp_path / "view.spice").write_text('.model gates d_cosim sim_args=["$ROOT/build/seq/x.vvp"]\n')
    text = stops.deck(BENCH.replace("title line\n", "title line\n.include view.spice\n"), tmp_path, [], [],
                      "logic", 500.0, 7.02)
    assert f'sim_args=["{stops.ROOT}/build/seq/x.vvp"]' in text


def test_xspice_port_mismatch_fails():
    log = FINISHED.replace("end_us", "Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.\nend_us")
    assert stops.judge(log, 0, 1.4)[0] == "fail"


def test_error_spread_over_phases_in_either_order():
    records = [{"corner": "tt", "error_mv": 0.6, "wakeup_us": 1.8}, {"corner": "tt", "error_mv": 0.5, "wakeup_us": 1.9},
               {"corner": "ff_hot", "error_mv": 0.4, "wakeup_us": 1.6}, {"corner": "ff_hot", "error_mv": 0.45,
                                                                        "wakeup_us": 1.5},
               {"corner": "ss_cold", "outcome": "stop"}]
    lines = stops.errors(records, ["tt", "ss_cold", "ff_hot"]).splitlines()
    assert lines[2:] == ["| tt | 2 | 0.500 to 0.600 | 1.800 to 1.900 |", "| ff_hot | 2 | 0.400 to 0.450 | 1.500 to 1.600 |"]
    records[0]["wakeup_us"] = None
    assert "not all settled" in stops.errors(records, ["tt"])
