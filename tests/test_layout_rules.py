import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"
CASES = ROOT / "tests" / "cases" / "layout_rules_cases.py"
# the check needs the klayout module, which the machine's Python for the kit's decks has
KPYTHON = os.environ.get("PYTHON_EXE", "python3")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout_rules")
    subprocess.run([KPYTHON, str(CASES), str(out)], check=True)
    return out


def check(path):
    result = subprocess.run([KPYTHON, str(SCRIPT), str(path)], capture_output=True, text=True, cwd=ROOT)
    m1e = [tuple(float(v) for v in m.groups()) for m in
           re.finditer(r"(?m)^M1\.e: (\S+) um space over a (\S+) um run .* at \((\S+), (\S+)\) um", result.stdout)]
    lub = [tuple(float(v) for v in m.groups()) for m in
           re.finditer(r"(?m)^LU\.b: (\S+) um2 .* within \((\S+), (\S+)\) to \((\S+), (\S+)\)", result.stdout)]
    return result.returncode, m1e, lub, result.stdout + result.stderr


def test_line_beside_rail_below_and_above(cases):
    for name, y in (("m1e_gap_020", -0.1), ("m1e_gap_020_above", 1.3)):
        code, m1e, lub, _ = check(cases / f"{name}.gds")
        assert code == 1 and lub == []
        assert m1e == [pytest.approx((0.2, 2.0, 2.0, y), abs=1e-3)]


def test_space_at_and_over_the_rule(cases):
    for name in ("m1e_gap_022", "m1e_gap_030"):
        code, m1e, lub, output = check(cases / f"{name}.gds")
        assert code == 0 and m1e == [] and lub == [], output
        assert "0 violations" in output and output.rstrip().endswith("pass")


def test_run_either_side_of_1um(cases):
    code, m1e, _, _ = check(cases / "m1e_run_09.gds")
    assert code == 0 and m1e == []
    code, m1e, _, _ = check(cases / "m1e_run_11.gds")
    assert code == 1 and m1e == [pytest.approx((0.2, 1.1, 1.55, -0.1), abs=1e-3)]


def test_rail_width_either_side_of_0u3(cases):
    code, m1e, _, _ = check(cases / "m1e_rail_030.gds")
    assert code == 0 and m1e == []
    code, m1e, _, _ = check(cases / "m1e_rail_032.gds")
    assert code == 1 and len(m1e) == 1


def test_two_wide_lines_give_one_violation(cases):
    # the kit's deck, with its shielded check, reports none here
    code, m1e, _, _ = check(cases / "m1e_two_wide.gds")
    assert code == 1 and m1e == [pytest.approx((0.2, 2.0, 2.0, -0.1), abs=1e-3)]


def test_n_plus_beyond_20um_of_the_tie(cases):
    # the kit's deck reports none here: part of the strip is within reach
    code, m1e, lub, _ = check(cases / "lub_far.gds")
    assert code == 1 and m1e == []
    # 0.5 um high from x 20.4 (the tie's edge at 0.4 plus 20) to the strip's end at 31
    assert lub == [pytest.approx((5.3, 20.4, 0.0, 31.0, 0.5), abs=2e-3)]


def test_n_plus_either_side_of_20um(cases):
    code, _, lub, _ = check(cases / "lub_199.gds")
    assert code == 0 and lub == []
    code, _, lub, _ = check(cases / "lub_201.gds")
    assert code == 1 and lub == [pytest.approx((0.05, 20.4, 0.0, 20.5, 0.5), abs=2e-3)]


def test_a_tie_at_either_end_reaches_all(cases):
    code, _, lub, _ = check(cases / "lub_both_ties.gds")
    assert code == 0 and lub == []


def test_n_plus_in_nwell_is_no_fet_diffusion(cases):
    code, _, lub, _ = check(cases / "lub_strip_in_well.gds")
    assert code == 0 and lub == []


def test_p_plus_in_nwell_is_no_tie(cases):
    code, _, lub, _ = check(cases / "lub_tie_in_well.gds")
    assert code == 1 and lub == [pytest.approx((4.5, 1.0, 0.0, 10.0, 0.5), abs=2e-3)]


def test_inputs_that_cannot_be_judged_fail(cases, tmp_path):
    for path in (tmp_path / "missing.gds", cases / "garbled.gds", cases / "two_tops.gds", cases / "no_metal1.gds"):
        code, m1e, lub, output = check(path)
        assert code == 2 and m1e == [] and lub == [], output
        assert "pass" not in output
