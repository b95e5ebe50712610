"""Composing decks for command benches"""

import re
from pathlib import Path

import numpy as np
import pytest

from biedgepulser import bench

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n.param code=3\n")
    return str(path)


def test_compose_puts_the_corner_first_and_parameters_last(header):
    text = bench.compose(CASES / "compose_deck.sp", {"code": 7}, header=header, netlist="/n/cells.spice")
    lines = text.split("\n")
    assert lines[0] == "* sample deck for compose"
    assert lines[1] == f'.include "{header}"'
    assert lines[2] == '.include "/n/cells.spice"'
    board = (CASES / "../../benches/board.spice").resolve()
    assert f'.include "{board}"' in lines
    assert lines.index(".param code=7") > lines.index(".param code=3") > lines.index(".param code=0")
    assert lines.index(".param vdd=1.2") > lines.index(".control")
    assert ".lib models.lib mos_tt" not in lines and ".temp 27" not in lines
    assert lines[-2] == ".end" and text.count(".end\n") == 1


def test_compose_fails_without_a_readable_header(tmp_path):
    with pytest.raises(ValueError, match="header"):
        bench.compose(CASES / "compose_deck.sp", header=str(tmp_path / "missing.spice"), netlist="n")


def test_compose_needs_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(ValueError):
        bench.compose(CASES / "compose_deck.sp")


def test_compose_needs_a_title(tmp_path, header):
    deck = tmp_path / "untitled.sp"
    deck.write_text(".param a=1\n.end\n")
    with pytest.raises(ValueError):
        bench.compose(deck, header=header, netlist="n")


def test_run_reports_a_failed_deck(tmp_path):
    with pytest.raises(RuntimeError):
        bench.run("* broken\nR1 a 0 1k\n.control\nrun\nprint v(nowhere)\n.endc\n.end\n", tmp_path, "broken")


def test_compose_puts_extra_lines_ahead_of_the_control_block(header):
    text = bench.compose(CASES / "compose_deck.sp", header=header, netlist="n", extra=["Vmark mark 0 0"])
    lines = text.split("\n")
    assert lines.index("Vmark mark 0 0") == lines.index(".control") - 1


def test_breakpoints_cover_each_window_at_the_spacing():
    lines = bench.breakpoints([(1e-9, 1.01e-9), (2e-9, 2.005e-9)], spacing=1e-12)
    times = [float(word) for line in lines[1:-2] for word in line.replace("Vmark mark 0 PWL(", "").lstrip("+ ").split()[0::2]]
    assert times[0] == 0
    first = [time for time in times if 0.9e-9 < time < 1.1e-9]
    assert len(first) == 11 and max(b - a for a, b in zip(first, first[1:])) == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert len([time for time in times if time > 1.9e-9]) == 6
    assert all(b > a for a, b in zip(times, times[1:]))


def test_breakpoints_take_a_spacing_for_each_window():
    lines = bench.breakpoints([(1e-9, 1.1e-9, 20e-12), (1.2e-9, 1.21e-9)], spacing=1e-12)
    times = [float(word) for line in lines[1:-2] for word in line.replace("Vmark mark 0 PWL(", "").lstrip("+ ").split()[0::2]]
    coarse = [time for time in times if 0.9e-9 < time < 1.15e-9]
    fine = [time for time in times if time > 1.15e-9]
    assert len(coarse) == 6 and coarse[1] - coarse[0] == pytest.approx(20e-12, rel=1e-6, abs=0)
    assert len(fine) == 11 and fine[1] - fine[0] == pytest.approx(1e-12, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        bench.breakpoints([(1e-9, 1.1e-9, 0)])


def test_breakpoints_reject_windows_out_of_order():
    with pytest.raises(ValueError):
        bench.breakpoints([(2e-9, 3e-9), (1e-9, 1.5e-9)])
    with pytest.raises(ValueError):
        bench.breakpoints([(2e-9, 1e-9)])


def gate_pulse(rise, width, stop=bench.ONE_PULSE_STOP):
    t = np.arange(0, stop + 0.25e-12, 0.5e-12)
    return t, np.interp(t, [0, rise - 10e-12, rise + 10e-12, rise + width - 10e-12, rise + width + 10e-12, stop],
                        [0, 0, 1.2, 1.2, 0, 0])


def test_fine_window_of_the_single_pulse():
    window = (10e-9, 10.4e-9)
    lines = bench.one_pulse_marks(window)
    times = [float(word) for line in lines[1:-2] for word in line.replace("Vmark mark 0 PWL(", "").lstrip("+ ").split()[0::2]]
    charge = [time for time in times if 0 < time < 9.72e-9 - 1e-15]
    edge = [time for time in times if 9.72e-9 - 1e-15 < time < 10e-9]
    fine = [time for time in times if time >= 10e-9]
    assert charge[0] == pytest.approx(9.5e-9, abs=1e-18) and charge[1] - charge[0] == pytest.approx(16e-12, rel=1e-6)
    assert len(charge) == 14
    assert edge[0] == pytest.approx(9.72e-9, abs=1e-18) and edge[1] - edge[0] == pytest.approx(4e-12, rel=1e-6)
    assert len(edge) == 70 and edge[-1] < 10e-9 - 3e-12
    assert fine[0] == pytest.approx(10e-9, abs=1e-18) and fine[-1] == pytest.approx(10.4e-9, abs=1e-18)
    assert len(fine) == 251
    assert len(bench.one_pulse_marks((9.8e-9, 9.9e-9))) < len(lines)
    bench.check_window(*gate_pulse(10.1e-9, 80e-12), window)


def test_fine_window_fails_outside_the_run_or_off_the_pulse():
    for window in [(8e-9, 9e-9), (9e-9, 9.5e-9), (11e-9, 12e-9), (10.4e-9, 10e-9), (float("nan"), 10e-9)]:
        with pytest.raises(ValueError):
            bench.one_pulse_marks(window)
    with pytest.raises(ValueError):
        bench.check_window(*gate_pulse(10.02e-9, 80e-12), (10e-9, 10.4e-9))
    with pytest.raises(ValueError):
        bench.check_window(*gate_pulse(10.1e-9, 300e-12), (10e-9, 10.4e-9))
    t, v = gate_pulse(10.1e-9, 80e-12)
    with pytest.raises(ValueError):
        bench.check_window(t, np.where(t > 10.11e-9, np.nan, v), (10e-9, 10.4e-9))


def test_a_dead_code_needs_no_fine_window():
    t, v = gate_pulse(10.1e-9, 80e-12)
    bench.check_window(t, v * 0.05, (10e-9, 10.4e-9))


def test_gate_and_vssrf_are_read_together(tmp_path):
    t = np.arange(0, 1e-9, 1e-12)
    np.savetxt(tmp_path / "gate", np.column_stack([t, t * 0 + 0.1, t, t * 0 + 0.02]))
    read_t, gate, rail = bench.one_pulse_gate(tmp_path / "gate", "v(xdut.gate)")
    assert np.array_equal(read_t, t) and gate[0] == 0.1 and rail[0] == 0.02
    np.savetxt(tmp_path / "shifted", np.column_stack([t, t * 0, t + 1e-13, t * 0]))
    with pytest.raises(ValueError):
        bench.one_pulse_gate(tmp_path / "shifted", "v(xdut.gate)")
    np.savetxt(tmp_path / "alone", np.column_stack([t, t * 0]))
    with pytest.raises(ValueError):
        bench.one_pulse_gate(tmp_path / "alone", "v(xdut.gate)")


def test_compose_refuses_extra_lines_without_a_control_block(tmp_path, header):
    deck = tmp_path / "plain.sp"
    deck.write_text("* no control block\nR1 a 0 1k\n.end\n")
    assert "R1 a 0 1k" in bench.compose(deck, header=header, netlist="n")
    with pytest.raises(ValueError):
        bench.compose(deck, header=header, netlist="n", extra=["Vmark mark 0 0"])


def views(tmp_path, core):
    """A deck with one top instance and a netlist whose pulse_core is the given text, the extracted view first"""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core + ".subckt driver D G VDDRF VSSRF\nXM2 D VDDRF mid mid sg13_lv_nmos w=1u\n.ends\n")
    top = tmp_path / "top.spice"
    top.write_text(".subckt biedgepulser IN D\nXcore IN D pulse_core\n.ends\n"
                   ".subckt pulse_core IN D\nXdriver D IN VDDRF VSSRF driver\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* probe deck\n.include top.spice\nXdut in d biedgepulser\n.control\n"
                    "save xdut.xcore.xdriver.mid @n.xdut.xcore.xdriver.xm2.nsg13_lv_nmos[ids] xdut.d\n"
                    "wrdata probe v(xdut.xcore.xfixed.xn) v(xdut.xother.mid)\n.endc\n.end\n")
    return deck, netlist


SCHEMATIC = ".subckt pulse_core IN D\nXdriver D IN VDDRF VSSRF driver\nXfixed IN a delay_cell\n.ends\n"
EXTRACTED = ".subckt pulse_core IN D\nX0 D IN Xdriver_MID VSS sg13_lv_nmos w=1u\nC0 Xfixed_XN VSS 1f\n.ends\n"


def test_probes_keep_their_path_on_the_schematic(tmp_path, header):
    deck, netlist = views(tmp_path, SCHEMATIC)
    text = bench.compose(deck, header=header, netlist=str(netlist))
    assert "save xdut.xcore.xdriver.mid @n.xdut.xcore.xdriver.xm2.nsg13_lv_nmos[ids] xdut.d" in text
    assert "wrdata probe v(xdut.xcore.xfixed.xn) v(xdut.xother.mid)" in text


def test_probes_join_their_path_in_an_extracted_cell(tmp_path, header):
    deck, netlist = views(tmp_path, EXTRACTED)
    text = bench.compose(deck, header=header, netlist=str(netlist))
    assert "save xdut.xcore.xdriver_mid @n.xdut.xcore.xdriver.xm2.nsg13_lv_nmos[ids] xdut.d" in text
    assert "wrdata probe v(xdut.xcore.xfixed_xn) v(xdut.xother.mid)" in text


def test_subcircuits_keep_the_first_definition(tmp_path):
    deck, netlist = views(tmp_path, EXTRACTED)
    cells = bench.subcircuits(f'.include "{netlist}"\n.include "{deck}"\n')
    assert cells[""] == {"xdut": "biedgepulser"}
    assert cells["biedgepulser"] == {"xcore": "pulse_core"}
    assert cells["pulse_core"] == {"x0": "sg13_lv_nmos"}
    assert cells["driver"] == {"xm2": "sg13_lv_nmos"}
    cells = bench.subcircuits(f'.include "{deck}"\n.include "{netlist}"\n')
    assert cells["pulse_core"] == {"xdriver": "driver"}


def test_run_many_keeps_the_order_and_fails_loudly(tmp_path):
    def divider(top):
        return (f"* divider\nVin in 0 1\nRtop in out {top}\nRbottom out 0 1k\n"
                ".control\nset num_threads=1\nop\nprint v(out)\n.endc\n.end\n")

    # unequal dividers in both orders, each in its own folder
    runs = [(divider("3k"), tmp_path / "a", "deck"), (divider("1k"), tmp_path / "b", "deck")]
    for order in (runs, runs[::-1]):
        logs = bench.run_many(order, workers=2)
        outs = [float(re.search(r"v\(out\)\s*=\s*(\S+)", log)[1]) for log in logs]
        print(f"divider outputs in run order: {outs}")
        expected = [0.25, 0.5] if order is runs else [0.5, 0.25]
        assert outs == pytest.approx(expected, rel=1e-6)

    # a broken deck among good ones, and nothing to run
    with pytest.raises(RuntimeError):
        bench.run_many([runs[0], ("* broken\nR1 a 0 1k\n.control\nrun\nprint v(nowhere)\n.endc\n.end\n",
                                  tmp_path / "c", "broken")], workers=2)
    with pytest.raises(ValueError):
        bench.run_many([], workers=2)
