"""Tests of the finger folding of the extracted core"""

import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("fold_fingers", HERE.parent / "layout" / "fold_fingers.py")
fold_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fold_fingers)


def words(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def test_count_becomes_fingers_with_totals():
    line = "X0 d g s b sg13_lv_nmos ad=0.17p pd=1.34u as=0.2p ps=1.5u w=0.5u l=0.13u M=4"
    folded = words(fold_fingers.fold(line))
    assert folded["ng"] == "4" and "M" not in folded
    assert float(folded["w"]) == pytest.approx(2e-6, rel=1e-9, abs=0)
    assert float(folded["ad"]) == pytest.approx(0.68e-12, rel=1e-9, abs=0)
    assert float(folded["as"]) == pytest.approx(0.8e-12, rel=1e-9, abs=0)
    assert float(folded["ps"]) == pytest.approx(6e-6, rel=1e-9, abs=0)
    assert folded["l"] == "0.13u"


def test_single_device_is_kept():
    line = "X1 d g s b sg13_lv_pmos ad=0.34p w=1u l=0.13u"
    assert fold_fingers.fold(line) == line


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        fold_fingers.fold("X0 d g s b sg13_lv_nmos w=0.5x l=0.13u M=2")


def test_netlist_is_renamed_folded_and_tied(tmp_path):
    target = tmp_path / "pulse_core.spice"
    fold_fingers.main(HERE / "cases" / "magic_extract.spice", target)
    lines = target.read_text().split("\n")
    assert lines[1] == ".subckt pulse_core IN OUT VDD VSS"
    assert "ng=4" in lines[2] and " w=2e-06" in lines[2]
    assert "$" not in target.read_text()
    assert "Rfloat0 body_1 VSS 1e15" in lines
    assert lines.index("Rfloat0 body_1 VSS 1e15") < lines.index(".ends")
    assert not any(line.startswith("Rfloat") and " OUT " in line for line in lines)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        fold_fingers.main(tmp_path / "none.spice", tmp_path / "out.spice")
