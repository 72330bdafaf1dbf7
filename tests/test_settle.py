import math
from pathlib import Path

import pytest

from figures import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "settle.py"

RAMP_END = 0.4e-6
PD_RISE = 6e-6
PD_FALL = 9e-6
EDGE = 1e-9
STOP = 15e-6
STEP = 5e-9
LN20 = math.log(20)


def pd_level(t):
    if t < PD_RISE:
        return 0.0
    if t < PD_RISE + EDGE:
        return 1.2 * (t - PD_RISE) / EDGE
    if t < PD_FALL:
        return 1.2
    if t < PD_FALL + EDGE:
        return 1.2 * (1 - (t - PD_FALL) / EDGE)
    return 0.0


def first_order(tau_ramp, tau_pd, final=20e-6, start=0.0):
    released = PD_FALL + EDGE / 2

    def current(t):
        if t < RAMP_END:
            return 0.0
        if t < PD_RISE + EDGE:
            return final + (start - final) * math.exp(-(t - RAMP_END) / tau_ramp)
        if t < released:
            return 0.0
        return final + (start - final) * math.exp(-(t - released) / tau_pd)

    return current


def write(path, currents, pulse=True):
    names = ["time", "v(avdd)", "v(pd)"] + list(currents)
    lines = [" ".join(names)]
    for index in range(int(round(STOP / STEP)) + 1):
        t = index * STEP
        supply = 1.2 * min(t / RAMP_END, 1.0)
        pd = pd_level(t) if pulse else 0.0
        values = [t, supply, pd] + [current(t) for current in currents.values()]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    return run_script(SCRIPT, path)


# a 5% band is entered ln 20 time constants after the start, from below or above;
# timed from the rising edge of pd, the last case would read 3 us longer
@pytest.mark.parametrize("name, current, tau, tolerance", [
    ("iop", first_order(0.1e-6, 0.2e-6), 0.2, 0.003),
    ("iop", first_order(0.1e-6, 0.4e-6), 0.4, 0.006),
    ("ican", first_order(0.1e-6, 0.25e-6, final=1e-6, start=2e-6), 0.25, 0.004),
    ("iop", first_order(0.05e-6, 0.3e-6), 0.3, 0.005),
])
def test_known_answer(tmp_path, name, current, tau, tolerance):
    code, figures, _ = run(write(tmp_path / "startup.txt", {name: current}))
    assert code == 0
    assert abs(figures["startup_us"] - tau * LN20) < tolerance


def test_worst_event_either_way(tmp_path):
    code, figures, text = run(write(tmp_path / "a.txt", {"iop": first_order(0.5e-6, 0.2e-6)}))
    assert code == 0
    assert abs(figures["startup_us"] - 0.5 * LN20) < 0.008
    assert "supply ramp" in text
    code, figures, text = run(write(tmp_path / "b.txt", {"iop": first_order(0.2e-6, 0.5e-6)}))
    assert code == 0
    assert abs(figures["startup_us"] - 0.5 * LN20) < 0.008
    assert "pd release" in text


def test_worst_current_in_both_orders(tmp_path):
    fast = first_order(0.1e-6, 0.1e-6, final=20e-6)
    slow = first_order(0.3e-6, 0.3e-6, final=1e-6)
    for order in ({"iop": fast, "iref": slow}, {"iref": slow, "iop": fast}):
        code, figures, text = run(write(tmp_path / "startup.txt", order))
        assert code == 0
        assert abs(figures["startup_us"] - 0.3 * LN20) < 0.005
        assert "slowest: iref" in text


def test_never_settling_fails(tmp_path):
    steady = first_order(0.1e-6, 0.1e-6)

    def ripple(t):
        return steady(t) * (1 + 0.1 * math.sin(2 * math.pi * 1e6 * t))

    def creeping(t):
        return steady(t) * (1 + 0.5 * t / STOP)

    assert run(write(tmp_path / "ripple.txt", {"iop": ripple}))[0] != 0
    assert run(write(tmp_path / "creep.txt", {"iop": creeping}))[0] != 0
    assert run(write(tmp_path / "mixed.txt", {"ibn": steady, "iop": ripple}))[0] != 0


def test_bias_that_never_starts_fails(tmp_path):
    assert run(write(tmp_path / "startup.txt", {"iop": lambda t: 1e-12}))[0] != 0


def test_missing_pd_pulse_fails(tmp_path):
    assert run(write(tmp_path / "startup.txt", {"iop": first_order(0.1e-6, 0.1e-6)}, pulse=False))[0] != 0


def test_missing_and_garbled_input_fail(tmp_path):
    assert run(tmp_path / "absent.txt")[0] != 0
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert run(empty)[0] != 0
    good = write(tmp_path / "startup.txt", {"iop": first_order(0.1e-6, 0.1e-6)})
    text = good.read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(text[:1000] + [text[1000].replace("e", "x", 1)] + text[1001:]))
    assert run(garbled)[0] != 0
    short = tmp_path / "short.txt"
    short.write_text("\n".join(text[:1000] + [" ".join(text[1000].split()[:-1])] + text[1001:]))
    assert run(short)[0] != 0
    headless = tmp_path / "headless.txt"
    headless.write_text("\n".join(text[1:]))
    assert run(headless)[0] != 0
    no_pd = tmp_path / "no_pd.txt"
    no_pd.write_text("\n".join(" ".join(line.split()[:2] + line.split()[3:]) for line in text))
    assert run(no_pd)[0] != 0
    no_current = tmp_path / "no_current.txt"
    no_current.write_text("\n".join(" ".join(line.split()[:3]) for line in text))
    assert run(no_current)[0] != 0


# a gate line enters a 1 mV band ln(swing / 1 mV) time constants after the start
def test_gate_known_answer(tmp_path):
    gate = first_order(0.1e-6, 0.2e-6, final=0.45)
    code, figures, text = run(write(tmp_path / "startup.txt", {"gate_ibp_op": gate}))
    assert code == 0
    assert abs(figures["startup_us"] - 0.2 * math.log(450)) < 0.004
    assert "slowest: gate_ibp_op after the pd release" in text


def test_gate_and_current_in_both_orders(tmp_path):
    current = first_order(0.3e-6, 0.3e-6, final=1e-6)
    gate = first_order(0.1e-6, 0.1e-6, final=0.45)
    for order in ({"ican": current, "gate_ibp_op": gate}, {"gate_ibp_op": gate, "ican": current}):
        code, figures, text = run(write(tmp_path / "startup.txt", order))
        assert code == 0
        assert abs(figures["startup_us"] - 0.3 * LN20) < 0.005
        assert "slowest: ican" in text
    slow_gate = first_order(0.1e-6, 0.3e-6, final=0.45)
    fast_current = first_order(0.1e-6, 0.1e-6, final=20e-6)
    for order in ({"iop": fast_current, "gate_ibn_op": slow_gate}, {"gate_ibn_op": slow_gate, "iop": fast_current}):
        code, figures, text = run(write(tmp_path / "startup.txt", order))
        assert code == 0
        assert abs(figures["startup_us"] - 0.3 * math.log(450)) < 0.006
        assert "slowest: gate_ibn_op" in text


def test_gate_that_never_turns_on_fails(tmp_path):
    assert run(write(tmp_path / "startup.txt", {"gate_ibp_op": lambda t: 0.01}))[0] != 0
