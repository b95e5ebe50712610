"""Composing decks for command benches"""

from pathlib import Path

import pytest

from biedgepulser import bench

CASES = Path(__file__).parent / "cases"


def test_compose_puts_the_corner_first_and_parameters_last(tmp_path):
    text = bench.compose(CASES / "compose_deck.sp", {"code": 7}, header="/h/header.spice", netlist="/n/cells.spice")
    lines = text.split("\n")
    assert lines[0] == "* sample deck for compose"
    assert lines[1] == '.include "/h/header.spice"'
    assert lines[2] == '.include "/n/cells.spice"'
    board = (CASES / "../../benches/board.spice").resolve()
    assert f'.include "{board}"' in lines
    assert lines.index(".param code=7") > lines.index(".param code=0")
    assert lines[-2] == ".end" and text.count(".end\n") == 1


def test_compose_needs_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(ValueError):
        bench.compose(CASES / "compose_deck.sp")


def test_compose_needs_a_title(tmp_path):
    deck = tmp_path / "untitled.sp"
    deck.write_text(".param a=1\n.end\n")
    with pytest.raises(ValueError):
        bench.compose(deck, header="h", netlist="n")


def test_run_reports_a_failed_deck(tmp_path):
    with pytest.raises(RuntimeError):
        bench.run("* broken\nR1 a 0 1k\n.control\nrun\nprint v(nowhere)\n.endc\n.end\n", tmp_path, "broken")
