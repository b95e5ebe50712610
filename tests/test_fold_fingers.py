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


def test_hierarchical_nets_take_underscores():
    names = {}
    line = "X7 D VDDRF Xout.driver_M3_0.D0 Xfixed.XN sg13_lv_nmos ad=1.064e-10 w=0.00056 l=0.13u ng=280"
    renamed = fold_fingers.underscore(line, names).split()
    assert renamed[3:5] == ["Xout_driver_M3_0_D0", "Xfixed_XN"]
    assert renamed[6:] == ["ad=1.064e-10", "w=0.00056", "l=0.13u", "ng=280"]
    assert fold_fingers.underscore("C3 Xfixed.R1.R2_9 VSS 24.4698f", names) == "C3 Xfixed_R1_R2_9 VSS 24.4698f"
    assert fold_fingers.underscore("* created from pulse_core_flat.ext", names) == "* created from pulse_core_flat.ext"


def test_nets_joined_by_underscores_fail():
    names = {}
    fold_fingers.underscore("C0 Xfixed_XN VSS 1f", names)
    with pytest.raises(ValueError):
        fold_fingers.underscore("C1 Xfixed.XN VSS 1f", names)
    names = {}
    fold_fingers.underscore("C1 Xfixed.XN VSS 1f", names)
    with pytest.raises(ValueError):
        fold_fingers.underscore("C0 Xfixed_XN VSS 1f", names)


def test_netlist_nets_are_renamed(tmp_path):
    source = tmp_path / "magic.spice"
    source.write_text("* flat\n.subckt pulse_core_flat D G VSS\n"
                      "X0 D G Xdriver.MID VSS sg13_lv_nmos w=0.5u l=0.13u M=2\n"
                      "C0 Xdriver.MID VSS 1f\n.ends\n")
    target = tmp_path / "pulse_core.spice"
    fold_fingers.main(source, target)
    lines = target.read_text().split("\n")
    assert lines[2].split()[3] == "Xdriver_MID"
    assert lines[3] == "C0 Xdriver_MID VSS 1f"
