import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_margin  # noqa: E402
from figures import run_script  # noqa: E402

SCRIPT = ROOT / "benches" / "loop_margin.py"
FREQS = [10 ** (k / 50) for k in range(-50, 501)]
TWO_PI = 2 * math.pi


def two_pole(gain, pole1, pole2):
    return lambda s: gain / ((1 + s / pole1) * (1 + s / pole2))


def high_pass_amplifier(beta, gbw, pole2, corner):
    # beta times a one-pole opamp with a second pole, ac coupled at corner
    dc = 1e4
    return lambda s: beta * dc / ((1 + s * dc / gbw) * (1 + s / pole2)) * (s / corner) / (1 + s / corner)


def exact_crossing(loop, low, high):
    # bisection on the falling side, |T| decreasing from low to high
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(1j * middle)) > 1:
            low = middle
        else:
            high = middle
    omega = math.sqrt(low * high)
    return omega / TWO_PI, 180 + math.degrees(cmath.phase(loop(1j * omega)))


def probe_readings(loop, freq, driver=1e3, receiver=None):
    """Double-injection readings of a loop whose driver has impedance driver and whose receiving side has impedance receiver."""
    s = 1j * TWO_PI * freq
    receiver = receiver(s) if receiver else 1e3 / (1 + s * 1e3 * 2e-12)
    amplifier = loop(s) * (receiver + driver) / receiver
    voltage = -receiver / (driver + receiver * (1 + amplifier))
    current = -(1 + amplifier) * receiver / (driver + (1 + amplifier) * receiver)
    return voltage, current


def write_loop(folder, name, loop, freqs=FREQS):
    readings = [probe_readings(loop, freq) for freq in freqs]
    for suffix, column in (("v", 0), ("i", 1)):
        lines = [f" {freq:.10e} {reading[column].real:.10e} {reading[column].imag:.10e} " for freq, reading in zip(freqs, readings)]
        (folder / f"loop_{name}_{suffix}.txt").write_text("\n".join(lines) + "\n")


def write_run(folder, diff, outcm, stagecm, canceller):
    for name, loop in (("diff", diff), ("outcm", outcm), ("stagecm", stagecm), ("canceller", canceller)):
        write_loop(folder, name, loop)


def margin_for(phase_margin_deg, crossover_hz=10e6, pole1_hz=10e3):
    # two-pole loop whose margin and crossover are exactly as given
    omega = TWO_PI * crossover_hz
    lag1 = math.atan(crossover_hz / pole1_hz)
    pole2 = omega / math.tan(math.pi - math.radians(phase_margin_deg) - lag1)
    pole1 = TWO_PI * pole1_hz
    gain = abs((1 + 1j * omega / pole1) * (1 + 1j * omega / pole2))
    return two_pole(gain, pole1, pole2)


def run(folder):
    code, figures, _ = run_script(SCRIPT, folder)
    return code, figures


def test_two_pole_margin_and_crossover():
    loop = margin_for(60.0)
    voltage, current = zip(*(probe_readings(loop, freq) for freq in FREQS))
    margin, crossover = loop_margin.phase_margin(FREQS, loop_margin.loop_gain(voltage, current))
    assert margin == pytest.approx(60.0, abs=0.3)
    assert crossover == pytest.approx(10e6, rel=0.01)


def test_loading_is_taken_into_account():
    # with equal driver and receiver impedance the voltage return alone is twice the loop gain
    loop = margin_for(45.0)
    voltage, current = zip(*(probe_readings(loop, freq, driver=1e3, receiver=lambda s: 1e3) for freq in FREQS))
    gains = loop_margin.loop_gain(voltage, current)
    assert abs(gains[0]) == pytest.approx(abs(loop(1j * TWO_PI * FREQS[0])), rel=1e-6)
    assert loop_margin.phase_margin(FREQS, gains)[0] == pytest.approx(45.0, abs=0.3)


def test_inverted_loop_reads_differently():
    loop = margin_for(60.0)
    margin, _ = loop_margin.phase_margin(FREQS, [-loop(1j * TWO_PI * freq) for freq in FREQS])
    assert abs(margin - 60.0) > 20


def test_lagging_loop_is_negative():
    # one pole and a delay, 200 degrees behind at 10 mhz
    omega, pole = TWO_PI * 10e6, TWO_PI * 10e3
    delay = math.radians(200 - math.degrees(math.atan(omega / pole))) / omega
    gain = abs(1 + 1j * omega / pole)

    def loop(s):
        return gain / (1 + s / pole) * cmath.exp(-s * delay)

    margin, _ = loop_margin.phase_margin(FREQS, [loop(1j * TWO_PI * freq) for freq in FREQS])
    assert margin == pytest.approx(-20.0, abs=0.3)


def test_highest_falling_crossing_is_taken():
    beta, gbw, pole2 = 1 / 9, TWO_PI * 200e6, TWO_PI * 40e6
    loop = high_pass_amplifier(beta, gbw, pole2, corner=TWO_PI * 7e3)
    gains = [loop(1j * TWO_PI * freq) for freq in FREQS]
    assert abs(gains[0]) < 1
    expected_crossover, expected_margin = exact_crossing(loop, beta * gbw / 10, beta * gbw * 10)
    margin, crossover = loop_margin.phase_margin(FREQS, gains)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert 0.5 < crossover / (beta * gbw / TWO_PI) < 2
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert margin < 70


def test_notch_below_unity_is_passed_over():
    # a notch at 100 khz dips the loop through 0 db and back before the crossover
    beta, gbw, pole2, notch = 1 / 9, TWO_PI * 200e6, TWO_PI * 40e6, TWO_PI * 100e3
    amplifier = high_pass_amplifier(beta, gbw, pole2, corner=TWO_PI * 7e3)

    def loop(s):
        return amplifier(s) * (s * s + s * notch / 10 + notch**2) / (s * s + s * notch / 0.01 + notch**2)

    gains = [loop(1j * TWO_PI * freq) for freq in FREQS]
    assert abs(loop(1j * notch)) < 1
    expected_crossover, expected_margin = exact_crossing(loop, beta * gbw / 10, beta * gbw * 10)
    margin, crossover = loop_margin.phase_margin(FREQS, gains)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path, margin_for(62.0), margin_for(75.0, 30e6), margin_for(85.0, 25e6), margin_for(88.0, 9e3, 50))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["phase_margin_deg"] == pytest.approx(62.0, abs=0.3)
    assert figures["cm_phase_margin_deg"] == pytest.approx(75.0, abs=0.3)
    assert figures["canceller_phase_margin_deg"] == pytest.approx(88.0, abs=0.3)


@pytest.mark.parametrize("outcm, stagecm", [(50.0, 70.0), (70.0, 50.0)])
def test_worse_common_mode_loop(tmp_path, outcm, stagecm):
    write_run(tmp_path, margin_for(62.0), margin_for(outcm, 30e6), margin_for(stagecm, 25e6), margin_for(88.0, 9e3, 50))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["cm_phase_margin_deg"] == pytest.approx(50.0, abs=0.3)


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, margin_for(62.0), margin_for(75.0), margin_for(85.0), margin_for(88.0))
    (tmp_path / "loop_stagecm_i.txt").unlink()
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("text", [
    "",
    " 1.0e+00 2.0e-01\n 2.0e+00 2.0e-01\n",
    " 1.0e+00 2.0e-01 0.0e+00\n 2.0e+00 nan 0.0e+00\n",
    " 1.0e+00 2.0e-01 0.0e+00\n 2.0e+00 2.0e-01, 0.0e+00\n",
    " 2.0e+00 2.0e-01 0.0e+00\n 1.0e+00 2.0e-01 0.0e+00\n",
])
def test_garbled_file_fails(tmp_path, text):
    write_run(tmp_path, margin_for(62.0), margin_for(75.0), margin_for(85.0), margin_for(88.0))
    (tmp_path / "loop_diff_v.txt").write_text(text)
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_unequal_frequencies_fail(tmp_path):
    write_run(tmp_path, margin_for(62.0), margin_for(75.0), margin_for(85.0), margin_for(88.0))
    shifted = tmp_path / "shifted"
    shifted.mkdir()
    write_loop(shifted, "diff", margin_for(62.0), freqs=[freq * 1.01 for freq in FREQS])
    (tmp_path / "loop_diff_i.txt").write_text((shifted / "loop_diff_i.txt").read_text())
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("level", [0.5, 1000.0])
def test_no_crossing_fails(tmp_path, level):
    write_run(tmp_path, margin_for(62.0), margin_for(75.0), lambda s: level, margin_for(88.0))
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def devices(text, name):
    # the probed copies keep the estimated wire loads that the drawn blocks lost
    body = re.search(rf"(?ms)^\.subckt {name}\b.*?^\.ends", text)[0]
    lines = [re.sub(r"\s+", " ", line.split(";")[0]).strip() for line in body.splitlines()]
    return [line for line in lines[1:-1] if line and not line.startswith("*") and " cparasitic " not in line]


DECK = (ROOT / "benches" / "loop.sp").read_text()


def run_chosen(folder, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), *options], capture_output=True, text=True, cwd=ROOT)
    return result.returncode, {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}


@pytest.mark.parametrize("first, second", [(58.0, 71.0), (71.0, 58.0)])
def test_chosen_loops_alone(tmp_path, first, second):
    # the extracted core's bench writes only its own loops
    write_loop(tmp_path, "vg", margin_for(first))
    write_loop(tmp_path, "other", margin_for(second, 30e6))
    code, figures = run_chosen(tmp_path, "--loop", "vg=vg_phase_margin_deg", "--loop", "other=other_margin_deg")
    assert code == 0
    assert figures == pytest.approx({"vg_phase_margin_deg": first, "other_margin_deg": second}, abs=0.3)


def test_chosen_loop_missing_fails(tmp_path):
    write_loop(tmp_path, "vg", margin_for(60.0))
    (tmp_path / "loop_vg_i.txt").unlink()
    code, figures = run_chosen(tmp_path, "--loop", "vg=vg_phase_margin_deg")
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("option", ["vg", "=vg_phase_margin_deg", "vg="])
def test_chosen_loop_garbled_option_fails(tmp_path, option):
    write_loop(tmp_path, "vg", margin_for(60.0))
    code, figures = run_chosen(tmp_path, "--loop", option)
    assert code != 0
    assert figures == {}


def test_deck_copy_follows_the_opamp():
    # the bench opens the first-stage loop in its own copy of the opamp
    block = devices((ROOT / "blocks" / "eggdoc_opamp.spice").read_text(), "eggdoc_opamp")
    copy = devices(DECK, "loop_opamp")
    probes = [line for line in copy if line.split()[0] in ("vprobe", "iprobe")]
    assert probes == ["vprobe midpoint loadgate dc 0 ac {estage}", "iprobe 0 loadgate dc 0 ac {jstage}"]
    assert [line.replace("midpoint", "loadgate") for line in copy if line not in probes] == block


def test_deck_copies_follow_the_levels():
    analog = devices((ROOT / "blocks" / "eggdoc_analog.spice").read_text(), "eggdoc_analog")
    assert devices(DECK, "loop_analog") == [line.replace("eggdoc_core", "loop_core") for line in analog]

    core = devices((ROOT / "blocks" / "eggdoc_core.spice").read_text(), "eggdoc_core")
    copy = devices(DECK, "loop_core")
    probes = [line for line in copy if line.split()[0] in ("vprobep", "vproben", "iprobep", "iproben", "vcanp", "vcann", "icanp", "icann")]
    assert len(probes) == 8
    renamed = {"ampp": "outp", "ampn": "outn", "sensep": "outp", "sensen": "outn", "loop_opamp": "eggdoc_opamp"}
    rest = [" ".join(renamed.get(word, word) for word in line.split()) for line in copy if line not in probes]
    assert rest == core


def test_probed_analog_copy_follows_the_level():
    # one copy, with sources between the gain bank and the extracted core's inputs, for loop_vg and psrr_offset
    analog = devices((ROOT / "blocks" / "eggdoc_analog.spice").read_text(), "eggdoc_analog")
    copy = devices((ROOT / "benches" / "vg_probed_analog.spice").read_text(), "vg_probed_analog")
    added = [line for line in copy if line.split()[0] in ("vprobep", "vproben", "iprobep", "iproben")]
    assert added == ["vprobep bankp vgp dc {voff} ac {ediff/2}", "vproben bankn vgn dc 0 ac {-ediff/2}",
                     "iprobep 0 vgp dc 0 ac {jdiff/2}", "iproben 0 vgn dc 0 ac {-jdiff/2}"]
    renamed = {"bankp": "vgp", "bankn": "vgn"}
    rest = [" ".join(renamed.get(word, word) for word in line.split()) for line in copy if line not in added]
    assert rest == analog
    for deck in ("loop_vg.sp", "psrr_offset.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert ".include vg_probed_analog.spice" in text and " vg_probed_analog\n" in text
