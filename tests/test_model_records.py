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


def test_residual_slow_is_read_from_the_parameters():
    text = "module model_parameters;\n    defparam model_tb.stage.RESIDUAL_SLOW_V = -0.00123;\nendmodule\n"
    assert records.residual_slow(text) == pytest.approx(-0.00123)
    with pytest.raises(BenchError):
        records.residual_slow("module model_parameters;\nendmodule\n")


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_recovery_of_an_exponential(sign):
    times = [index * 0.1e-6 for index in range(2000)]
    errors = [0.0 if t < 100e-6 else sign * 0.08 * math.exp(-(t - 100e-6) / 15e-6) for t in times]
    peak, recovery = records.step_figures(times, errors, 100e-6)
    assert peak == pytest.approx(0.08, rel=0.01)
    assert recovery == pytest.approx(15e-6 * math.log(8.0), rel=0.01)
    with pytest.raises(BenchError):
        records.step_figures(times, errors, 300e-6)
