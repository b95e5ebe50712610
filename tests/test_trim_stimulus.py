"""Clock timing of the single-pulse trim stimulus"""

import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# The delay cells finish their falling outputs up to 1.7 ns after the rising
# clock edge at ss_hot, so CLK stays high 2 ns. Behind the routed logic the widest
# code at ss_hot ends about 2.3 ns after the falling edge, so the run goes on 2.9 ns.
SETTLE = 2e-9
TAIL = 2.9e-9


def seconds(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a time: {text!r}")
    return float(match[1]) * units.get(match[2], 1.0)


def clock_edges(deck_text):
    """(rise, fall) mid-points of the last CLK pulse in a PWL source, the one that sends the pulse."""
    match = re.search(r"^Vclk\s+\S+\s+\S+\s+PWL\(([^)]*)\)", deck_text, re.I | re.M)
    if not match:
        raise ValueError("no Vclk PWL source")
    values = match[1].split()
    times = [seconds(value) for value in values[0::2]]
    levels = [0.0 if value == "0" else 1.0 for value in values[1::2]]
    edges = [(times[index] + times[index + 1]) / 2 for index in range(len(levels) - 1)
             if levels[index] != levels[index + 1]]
    if not edges or len(edges) % 2 or levels[0] != 0.0:
        raise ValueError(f"expected whole high pulses from a low start, got edges at {edges}")
    return edges[-2], edges[-1]


def stop_time(deck_text):
    match = re.search(r"^\s*tran\s+\S+\s+(\S+)", deck_text, re.M)
    if not match:
        raise ValueError("no tran line")
    return seconds(match[1])


def test_edges_of_a_known_pulse():
    rise, fall = clock_edges("Vclk clk_s 0 PWL(0 0 1n 0 1.2n {vdd} 3n {vdd} 3.2n 0)")
    assert rise == pytest.approx(1.1e-9, abs=1e-15)
    assert fall == pytest.approx(3.1e-9, abs=1e-15)


def test_edges_of_the_last_pulse_after_a_preamble():
    rise, fall = clock_edges("Vclk clk_s 0 PWL(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0)")
    assert rise == pytest.approx(3.05e-9, abs=1e-15)
    assert fall == pytest.approx(5.05e-9, abs=1e-15)


def test_a_missing_or_garbled_clock_fails():
    with pytest.raises(ValueError):
        clock_edges("Vdata data_s 0 {vdd}")
    with pytest.raises(ValueError):
        clock_edges("Vclk clk_s 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)")
    with pytest.raises(ValueError):
        clock_edges("Vclk clk_s 0 PWL(0 0 1n 0 1.1n {vdd})")
    with pytest.raises(ValueError):
        stop_time(".control\n.endc")


def test_cells_settle_before_the_falling_edge():
    rise, fall = clock_edges((BENCHES / "one_pulse.spice").read_text())
    print(f"CLK high from {rise * 1e9:.2f} to {fall * 1e9:.2f} ns")
    assert fall - rise >= SETTLE


@pytest.mark.parametrize("deck", ["trim.sp", "width.sp"])
def test_pulse_ends_inside_the_run(deck):
    _, fall = clock_edges((BENCHES / "one_pulse.spice").read_text())
    stop = stop_time((BENCHES / deck).read_text())
    print(f"{deck}: run ends {(stop - fall) * 1e9:.2f} ns after the falling edge")
    assert stop - fall >= TAIL


@pytest.mark.parametrize("deck", ["trim.sp", "width.sp"])
def test_dense_window_follows_the_stimulus(deck):
    from biedgepulser import bench

    _, fall = clock_edges((BENCHES / "one_pulse.spice").read_text())
    stop = stop_time((BENCHES / deck).read_text())
    assert fall == pytest.approx(bench.ONE_PULSE_FALL, abs=0.1e-9)
    assert stop == pytest.approx(bench.ONE_PULSE_STOP, abs=1e-15)
