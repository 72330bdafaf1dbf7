import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import decks  # noqa: E402
from decks import BenchError  # noqa: E402


@pytest.fixture
def signoff_run(monkeypatch, tmp_path):
    netlist = tmp_path / "run" / "cells.spice"
    netlist.parent.mkdir()
    netlist.write_text(".include drawn.spice\n.subckt kit_cell a b\n.ends\n")
    (netlist.parent / "drawn.spice").write_text(".subckt drawn_block a b\nr1 a b 1k\n.ends drawn_block\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return netlist


def test_compose_sets_the_times_and_inlines_includes(tmp_path, signoff_run):
    (tmp_path / "benches").mkdir()
    (tmp_path / "part.spice").write_text("* part\nx1 a b $ROOT/build/view\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("title\n.include ../part.spice\n.param t_en=2.1u t_fast=5.6u\n.end\n")
    decks.compose(deck, tmp_path / "out.sp", params={"t_en": "2.075e-06", "t_fast": "5.575e-06"})
    lines = (tmp_path / "out.sp").read_text().splitlines()
    assert lines[:3] == ["title", ".include /run/header.spice", f".include {signoff_run}"]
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


# a drawn block in the run's netlist replaces the deck's own copy of it, and its file's includes with it
def test_compose_leaves_out_the_copy_of_a_drawn_block(tmp_path, signoff_run):
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "leaf.spice").write_text(".subckt leaf a b\nr1 a b 2k\n.ends leaf\n")
    (tmp_path / "blocks" / "drawn_block.spice").write_text(
        ".include leaf.spice\n.subckt drawn_block a b\nxleaf a b leaf\n.ends drawn_block\n")
    (tmp_path / "blocks" / "other.spice").write_text(".include leaf.spice\n.subckt other a b\nxleaf a b leaf\n.ends\n")
    (tmp_path / "benches").mkdir()
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("title\n.include ../blocks/drawn_block.spice\n.include ../blocks/other.spice\n.end\n")
    decks.compose(deck, tmp_path / "out.sp")
    text = (tmp_path / "out.sp").read_text()
    assert "subckt drawn_block" not in text
    assert "* ../blocks/drawn_block.spice is in the run's netlist" in text
    assert ".subckt other a b" in text and ".subckt leaf a b" in text


def test_compose_fails_on_a_missing_netlist(tmp_path, signoff_run, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(BenchError):
        decks.compose(deck, tmp_path / "out.sp")
