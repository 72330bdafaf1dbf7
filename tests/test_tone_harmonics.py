import math
from pathlib import Path

from figures import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "tone_harmonics.py"


def write(path, gain=10 ** (18 / 20), hd3_db=-60.0, stop=7.5e-6, fast_until=5.0e-6, step=1e-9):
    drive = 0.0375
    third = gain * drive * 10 ** (hd3_db / 20)
    lines = []
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        phase = 2 * math.pi * 2e6 * t
        source = drive * math.sin(phase)
        output = gain * source + third * math.sin(3 * phase + 0.4) + 0.003
        fast = 1.2 if t < fast_until else 0.0
        lines.append(f"{t:.9e} {output:.9e} {t:.9e} {source:.9e} {t:.9e} {fast:.3e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    code, figures, _ = run_script(SCRIPT, path)
    return code, figures


def test_known_tone(tmp_path):
    code, figures = run(write(tmp_path / "tone.txt"))
    assert code == 0
    assert abs(figures["gain_db"] - 18.0) < 0.01
    assert abs(figures["hd3_dbc"] + 60.0) < 0.1
    assert abs(figures["output_vpp"] - 2 * 0.0375 * 10 ** (18 / 20)) < 1e-4


def test_half_gain_and_louder_harmonic(tmp_path):
    code, figures = run(write(tmp_path / "tone.txt", gain=10 ** (12 / 20), hd3_db=-40.0))
    assert code == 0
    assert abs(figures["gain_db"] - 12.0) < 0.01
    assert abs(figures["hd3_dbc"] + 40.0) < 0.1


def test_inverted_output_fails(tmp_path):
    assert run(write(tmp_path / "tone.txt", gain=-(10 ** (18 / 20))))[0] != 0


def test_short_data_fails(tmp_path):
    assert run(write(tmp_path / "tone.txt", stop=7.0e-6))[0] != 0


def test_fast_mode_in_window_fails(tmp_path):
    assert run(write(tmp_path / "tone.txt", fast_until=6.0e-6))[0] != 0


def test_missing_and_garbled_input_fail(tmp_path):
    assert run(tmp_path / "absent.txt")[0] != 0
    garbled = write(tmp_path / "tone.txt")
    text = garbled.read_text().splitlines()
    text[6000] = text[6000].replace("e", "x", 1)
    garbled.write_text("\n".join(text))
    assert run(garbled)[0] != 0
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert run(empty)[0] != 0
