import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import decks  # noqa: E402
from decks import BenchError  # noqa: E402


@pytest.fixture
def signoff_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")


def test_compose_sets_the_times_and_inlines_includes(tmp_path, signoff_run):
    (tmp_path / "benches").mkdir()
    (tmp_path / "part.spice").write_text("* part\nx1 a b $ROOT/build/view\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("title\n.include ../part.spice\n.param t_en=2.1u t_fast=5.6u\n.end\n")
    decks.compose(deck, tmp_path / "out.sp", params={"t_en": "2.075e-06", "t_fast": "5.575e-06"})
    lines = (tmp_path / "out.sp").read_text().splitlines()
    assert lines[:3] == ["title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3:5] == ["* part", f"x1 a b {decks.ROOT}/build/view"]
    assert ".param t_en=2.075e-06 t_fast=5.575e-06" in lines


def test_compose_fails_without_the_param_line_or_an_include(tmp_path, signoff_run):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param other=1\n.end\n")
    with pytest.raises(BenchError):
        decks.compose(deck, tmp_path / "out.sp", params={"t_en": "1e-6"})
    deck.write_text("title\n.include absent.spice\n.end\n")
    with pytest.raises(BenchError):
        decks.compose(deck, tmp_path / "out.sp")


def test_compose_needs_a_signoff_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(BenchError):
        decks.compose(deck, tmp_path / "out.sp")


def test_printed_figures():
    text = "power_mw = 2.2996120000e+00\nnoise here\nreference_fraction = 9.9e-01 \nx = nan\n"
    assert decks.printed(text) == {"power_mw": 2.299612, "reference_fraction": 0.99}


def test_compose_sets_values_on_several_param_lines(tmp_path, signoff_run):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param t_en=2.1u t_fast=5.6u\n.param offset=20m code=3 opposite=0\n.end\n")
    decks.compose(deck, tmp_path / "out.sp", params={"t_fast": "5.575e-06", "offset": "-0.02", "code": "2"})
    lines = (tmp_path / "out.sp").read_text().splitlines()
    assert ".param t_en=2.1u t_fast=5.575e-06" in lines
    assert ".param offset=-0.02 code=2 opposite=0" in lines
    with pytest.raises(BenchError):
        decks.compose(deck, tmp_path / "out.sp", params={"offset": "-0.02", "gain": "2"})
