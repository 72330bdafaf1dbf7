import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_records as records  # noqa: E402
from model import BenchError  # noqa: E402

STEP = 10e-9


def wakeups(taus, awake=12e-6, asleep=2e-6, height=0.159):
    """pd high for asleep, then low for awake, once for each tau; the error decays from height with tau."""
    times, errors, pd = [], [], []
    t = 0.0
    for tau in taus:
        for index in range(int(round(asleep / STEP))):
            times.append(t)
            errors.append(0.0)
            pd.append(1.0)
            t += STEP
        start = t
        for index in range(int(round(awake / STEP))):
            times.append(t)
            errors.append(height * math.exp(-(t - start) / tau))
            pd.append(0.0)
            t += STEP
    return times, errors, pd


def test_releases_are_the_falling_edges_of_pd():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert records.releases(times, [1, 0, 0, 1, 0, 0]) == [1.0, 4.0]
    assert records.releases(times, [0, 1, 1, 1, 1, 1]) == []


@pytest.mark.parametrize("taus", [(0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6)])
def test_worst_wakeup_in_either_order(taus):
    times, errors, pd = wakeups(taus)
    worst_time, worst_error, count = records.wakeup_figures(times, errors, pd)
    assert count == 2
    assert worst_time == pytest.approx(0.6e-6 * math.log(15.9), rel=0.01)
    assert worst_error == pytest.approx(0.159 * math.exp(-6e-6 / 0.6e-6), rel=0.01)


def test_wakeup_that_never_settles_fails():
    times, errors, pd = wakeups((0.3e-6, 10e-6))
    with pytest.raises(BenchError):
        records.wakeup_figures(times, errors, pd)


def test_no_release_fails():
    with pytest.raises(BenchError):
        records.wakeup_figures([0.0, 1e-6], [0.0, 0.0], [1.0, 1.0])


def test_hold_figures():
    times = [index * 1e-6 for index in range(20)]
    errors = [0.1] * 7 + [0.002, -0.004, 0.001] + [0.0005] * 10
    worst, last = records.hold_figures(times, errors, 1e-6, times[-1])
    assert worst == pytest.approx(0.004)
    assert last == pytest.approx(0.0005)
    with pytest.raises(BenchError):
        records.hold_figures(times, errors, 30e-6, times[-1])


PARAMETERS = """module model_parameters;
    defparam model_tb.stage.GAIN_3 = 7.683;
    defparam model_tb.stage.RESIDUAL_SLOW = 0.00763;
    defparam model_tb.VDD = 1.08;
    defparam model_tb.CODE = 2;
endmodule
"""


def test_stage_parameters_leave_out_the_testbench_settings():
    stage, supply = records.stage_parameters(PARAMETERS)
    assert stage == {"GAIN_3": pytest.approx(7.683), "RESIDUAL_SLOW": pytest.approx(0.00763)}
    assert supply == pytest.approx(1.08)
    with pytest.raises(BenchError):
        records.stage_parameters("module model_parameters;\nendmodule\n")
    with pytest.raises(BenchError):
        records.stage_parameters(PARAMETERS.replace("model_tb.VDD", "model_tb.VSS"))


def test_bench_figure():
    text = "transistor_settled_mv = 1.17327\ntransistor_settled_opposite_mv = -1.16753\n"
    assert records.bench_figure(text, "transistor_settled_mv") == pytest.approx(1.17327)
    assert records.bench_figure(text, "transistor_settled_opposite_mv") == pytest.approx(-1.16753)
    with pytest.raises(BenchError):
        records.bench_figure(text, "transistor_unfitted_settled_mv")
    with pytest.raises(BenchError):
        records.bench_figure(text + text, "transistor_settled_mv")


def hold(end_mv, peak_mv=3.0):
    times = [index * 1e-6 for index in range(40)]
    pd = [1.0] + [0.0] * 39
    vod = [0.1] * 7 + [peak_mv * 1e-3] + [end_mv * 1e-3] * 32
    return times, vod, pd


@pytest.mark.parametrize("model_mv, reference_mv, verdict", [
    (-1.17, -1.165, "met"), (1.41, -1.165, "missed"), (-1.165, 1.17, "missed"), (-0.586, -1.165, "missed"),
    (-1.165, -0.586, "missed")])
def test_hold_is_held_to_the_transistors(model_mv, reference_mv, verdict):
    times, vod, pd = hold(model_mv)
    row = records.hold_row("tt", "slow_hold_opposite", times, vod, pd, reference_mv * 1e-3, "18 dB, -20 mV")
    assert row[3] == verdict
    assert f"settles at {model_mv:.3f} mV against {reference_mv:.3f} mV" in row[2]


def test_hold_that_leaves_the_band_misses():
    times, vod, pd = hold(1.17, peak_mv=12.0)
    assert records.hold_row("tt", "slow_hold", times, vod, pd, 1.17e-3, "18 dB, +20 mV")[3] == "missed"
    times, vod, pd = hold(1.17, peak_mv=9.0)
    assert records.hold_row("tt", "slow_hold", times, vod, pd, 1.17e-3, "18 dB, +20 mV")[3] == "met"


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_recovery_of_an_exponential(sign):
    times = [index * 0.1e-6 for index in range(2000)]
    errors = [0.0 if t < 100e-6 else sign * 0.08 * math.exp(-(t - 100e-6) / 15e-6) for t in times]
    peak, recovery = records.step_figures(times, errors, 100e-6)
    assert peak == pytest.approx(0.08, rel=0.01)
    assert recovery == pytest.approx(15e-6 * math.log(8.0), rel=0.01)
    with pytest.raises(BenchError):
        records.step_figures(times, errors, 300e-6)
