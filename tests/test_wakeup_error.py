import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import wakeup_error  # noqa: E402
from figures import ROOT as PROJECT  # noqa: E402

SCRIPT = ROOT / "benches" / "wakeup_error.py"
PD_FALL = 1.0e-6
EDGE = 1e-9
STOP = 7.02e-6
STEP = 2e-9


def sweep(path, settled_mv=1.2, slope=0.06, spurious=None):
    lines = [" v-sweep v(outp2)-v(outn2)"]
    for step in range(23):
        output = settled_mv + slope * (step - 20)
        if spurious is not None and step == spurious[0]:
            output = spurious[1]
        lines.append(f" {step * 1e-3:.10e} {output * 1e-3:.10e}")
    path.write_text("\n".join(lines) + "\n")


def waveform(path, settled_mv=1.2, start_mv=150.0, tau=0.4e-6, enable=2.1e-6, slow=5.6e-6, step=STEP):
    """Output that holds start_mv from pd's fall until cancel_en, then falls to settled_mv."""
    lines = [" time v(outp)-v(outn) v(pd) v(cancel_en) v(cancel_fast)"]
    for index in range(int(round(STOP / step)) + 1):
        t = index * step
        pd = 1.2 if t < PD_FALL else max(0.0, 1.2 * (1 - (t - PD_FALL) / EDGE))
        if t < enable:
            output = start_mv
        else:
            output = settled_mv + (start_mv - settled_mv) * math.exp(-(t - enable) / tau)
        en = 1.2 if t > enable else 0.0
        fast = 1.2 if t < slow else 0.0
        lines.append(f" {t:.10e} {output * 1e-3:.10e} {pd:.4e} {en:.4e} {fast:.4e}")
    path.write_text("\n".join(lines) + "\n")


def run(folder, name="wakeup"):
    result = subprocess.run([sys.executable, str(SCRIPT), name, "--dir", str(folder)],
                            capture_output=True, text=True, cwd=PROJECT)
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            figures[words[0]] = float(words[1])
    return result.returncode, figures


def test_known_wakeup(tmp_path):
    sweep(tmp_path / "wakeup_reference.txt", settled_mv=1.2)
    waveform(tmp_path / "wakeup.txt", settled_mv=1.2 + 3.0, tau=1.0e-6)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settled_mv"] == pytest.approx(1.2, abs=1e-6)
    released = PD_FALL + EDGE / 2
    expected = 3.0 + (150.0 - 4.2) * math.exp(-(released + 6e-6 - 2.1e-6) / 1e-6)
    assert figures["wakeup_error_mv"] == pytest.approx(expected, abs=0.01)
    # last time the error was 10 mV: 3 + 145.8 exp(-t/tau) = 10
    crossing = 2.1e-6 + 1e-6 * math.log(145.8 / 7.0)
    assert figures["wakeup_us"] == pytest.approx((crossing - released) * 1e6, abs=0.005)
    assert figures["cancel_en_us"] == pytest.approx((2.1e-6 - released) * 1e6, abs=0.005)
    assert figures["cancel_fast_us"] == pytest.approx((5.6e-6 - released) * 1e6, abs=0.005)


def test_sign_of_error_is_dropped_and_reference_kept(tmp_path):
    sweep(tmp_path / "wakeup_reference.txt", settled_mv=-1.0)
    waveform(tmp_path / "wakeup.txt", settled_mv=-1.0 - 2.0, start_mv=-150.0, tau=0.3e-6)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settled_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["wakeup_error_mv"] == pytest.approx(2.0, abs=0.01)


def test_slow_wakeup_gives_no_time(tmp_path):
    sweep(tmp_path / "wakeup_reference.txt")
    waveform(tmp_path / "wakeup.txt", tau=3e-6)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["wakeup_error_mv"] > 10
    assert "wakeup_us" not in figures


def test_middle_three_drop_a_small_outlier():
    offsets = [step * 1e-3 for step in range(23)]
    outputs = [1.2e-3] * 23
    outputs[22] = 2.5e-3
    value, points = wakeup_error.settled(offsets, outputs)
    assert value == pytest.approx(1.2e-3)
    assert len(points) == 5


@pytest.mark.parametrize("point", [18, 22])
@pytest.mark.parametrize("level", [132.0, -91.9])
def test_spurious_point_fails(tmp_path, point, level):
    sweep(tmp_path / "wakeup_reference.txt", spurious=(point, level))
    waveform(tmp_path / "wakeup.txt")
    code, figures = run(tmp_path)
    assert code != 0
    assert "wakeup_error_mv" not in figures


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "wakeup_reference.txt"
    sweep(path)
    path.write_text("\n".join(path.read_text().splitlines()[:21]) + "\n")
    waveform(tmp_path / "wakeup.txt")
    assert run(tmp_path)[0] != 0


def test_run_that_ends_early_fails(tmp_path):
    sweep(tmp_path / "wakeup_reference.txt")
    waveform(tmp_path / "wakeup.txt")
    path = tmp_path / "wakeup.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3000]) + "\n")
    assert run(tmp_path)[0] != 0


def test_missing_and_garbled_files_fail(tmp_path):
    assert run(tmp_path)[0] != 0
    sweep(tmp_path / "wakeup_reference.txt")
    assert run(tmp_path)[0] != 0
    waveform(tmp_path / "wakeup.txt")
    path = tmp_path / "wakeup.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path)[0] != 0
    waveform(tmp_path / "wakeup.txt")
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:4])
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path)[0] != 0


def negative_sweep(path, per_mv=0.0293):
    lines = [" v-sweep v(outp2)-v(outn2)"]
    for step in range(23):
        lines.append(f" {-step * 1e-3:.10e} {-per_mv * step * 1e-3:.10e}")
    path.write_text("\n".join(lines) + "\n")


def test_settled_at_a_negative_offset(tmp_path):
    path = tmp_path / "wakeup_reference.txt"
    negative_sweep(path)
    assert wakeup_error.reference(path, -20.0) == pytest.approx(-0.586e-3, rel=1e-3)
    with pytest.raises(wakeup_error.WakeupError):
        wakeup_error.reference(path, 20.0)
    sweep(path)
    with pytest.raises(wakeup_error.WakeupError):
        wakeup_error.reference(path, -20.0)


def test_offset_option_of_the_script(tmp_path):
    negative_sweep(tmp_path / "wakeup_reference.txt")
    waveform(tmp_path / "wakeup.txt", settled_mv=-0.586 - 2.0, start_mv=-77.0, tau=0.3e-6)
    code, figures = run(tmp_path)
    assert code != 0
    result = subprocess.run([sys.executable, str(SCRIPT), "wakeup", "--dir", str(tmp_path), "--offset-mv", "-20"],
                            capture_output=True, text=True, cwd=PROJECT)
    assert result.returncode == 0
    assert "settled_mv = -0.586" in result.stdout
    assert "wakeup_error_mv = 2" in result.stdout
