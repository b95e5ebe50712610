"""Trim code selection"""

import numpy as np
import pytest

from biedgepulser import trim

PS = 1e-12


def linear(start_ps, step_ps):
    return [(start_ps + step_ps * code) * PS for code in range(16)]


def test_nearest_code_picks_the_closest_width():
    widths = linear(40, 5.5)
    assert trim.nearest_code(widths) == 6
    assert widths[6] == pytest.approx(73 * PS)


def test_nearest_code_tie_takes_the_lower_code():
    widths = linear(45, 6)
    assert trim.nearest_code(widths, target=72 * PS) == 4
    assert trim.nearest_code(widths, target=75 * PS) == 5


def test_nearest_code_at_either_end():
    assert trim.nearest_code(linear(80, 2)) == 0
    assert trim.nearest_code(linear(20, 2)) == 15


def test_monotonic_and_step():
    widths = linear(40, 5)
    assert trim.is_monotonic(widths)
    assert trim.max_step(widths) == pytest.approx(5 * PS)


def test_a_fall_breaks_monotonic_and_counts_as_a_step():
    widths = linear(40, 5)
    widths[9] = widths[8] - 12 * PS
    assert not trim.is_monotonic(widths)
    assert trim.max_step(widths) == pytest.approx(22 * PS)


def test_max_step_found_first_or_last():
    widths = linear(40, 5)
    first = list(widths)
    first[1] = first[0] + 11 * PS
    first[2:] = [width + 6 * PS for width in widths[2:]]
    last = list(widths)
    last[15] = last[14] + 11 * PS
    assert trim.max_step(first) == pytest.approx(11 * PS)
    assert trim.max_step(last) == pytest.approx(11 * PS)


def test_missing_pulse_reads_as_zero_width_step():
    widths = linear(40, 5)
    widths[0] = 0.0
    assert trim.is_monotonic(widths)
    assert trim.max_step(widths) == pytest.approx(45 * PS)


@pytest.mark.parametrize("bad", [linear(40, 5)[:15], linear(40, 5) + [1e-10], [float("nan")] + linear(40, 5)[1:], [-1e-12] + linear(40, 5)[1:]])
def test_garbled_widths_fail(bad):
    with pytest.raises(ValueError):
        trim.nearest_code(bad)
    with pytest.raises(ValueError):
        trim.max_step(bad)


@pytest.mark.parametrize("start_ps,step_ps", [(40, 5.5), (20, 3), (60, 6), (80, 2), (5, 1), (30, 9)])
def test_bisection_agrees_with_the_full_sweep_in_five_calls(start_ps, step_ps):
    widths = linear(start_ps, step_ps)
    code, width, seen = trim.bisect_code(lambda one: widths[one])
    assert code == trim.nearest_code(widths)
    assert width == widths[code]
    assert len(seen) <= 5


def test_bisection_on_uneven_steps_every_target():
    widths = [(35 + 3 * code + 0.4 * code * code) * PS for code in range(16)]
    for target_ps in range(30, 140, 1):
        code, _, seen = trim.bisect_code(lambda one: widths[one], target=target_ps * PS)
        assert code == trim.nearest_code(widths, target=target_ps * PS)
        assert len(seen) <= 5


def test_dead_codes_read_a_little_below_zero():
    readings = [-0.2 * PS] * 6 + linear(40, 5)[6:]
    assert trim.nearest_code(readings, signed=True) == 7
    assert trim.is_monotonic(readings, signed=True)
    code, width, _ = trim.bisect_code(lambda one: readings[one])
    assert (code, width) == (7, readings[7])
    with pytest.raises(ValueError):
        trim.nearest_code(readings)
    with pytest.raises(ValueError):
        trim.nearest_code(readings[:15] + [float("inf")], signed=True)


def test_bisection_rejects_a_garbled_width():
    with pytest.raises(ValueError):
        trim.bisect_code(lambda one: float("nan"))
    with pytest.raises(ValueError):
        trim.bisect_code(lambda one: float("inf"))


def trapezoid(width_ps, height):
    t = np.arange(0, 1000e-12, 0.5e-12)
    rise = 20e-12
    start = 300e-12
    v = np.interp(t, [0, start, start + rise, start + width_ps * PS, start + width_ps * PS + rise, 1e-9],
                  [0, 0, height, height, 0, 0])
    return t, v


def test_gate_width_of_a_known_trapezoid():
    width, height = trim.gate_width(*trapezoid(75, 1.2))
    assert width == pytest.approx(75 * PS, rel=1e-3, abs=0)
    assert height == pytest.approx(1.2)


def test_gate_width_reads_a_dead_code_as_zero():
    width, height = trim.gate_width(*trapezoid(75, 0.05))
    assert width == 0.0
    assert height == pytest.approx(0.05)


def test_gate_width_keeps_a_runt_above_the_floor():
    width, _ = trim.gate_width(*trapezoid(30, 0.3))
    assert width == pytest.approx(30 * PS, rel=1e-3, abs=0)


def test_gate_width_rejects_garbled_input():
    t, v = trapezoid(75, 1.2)
    v[5] = np.nan
    with pytest.raises(ValueError):
        trim.gate_width(t, v)
    with pytest.raises(ValueError):
        trim.gate_width(t[:-3], trapezoid(75, 1.2)[1])


def one_period(width_ps, height, idle, step=0.5e-12, stop=11.8e-9):
    """A pulse on an idle level against a VSSRF that rings about 20 mV, with a glitch before the period."""
    t = np.arange(0, stop + step / 2, step)
    rail = 0.02 + 0.01 * np.sin(2 * np.pi * t / 0.7e-9)
    start = 10e-9
    pulse = np.interp(t, [0, start, start + 20e-12, start + width_ps * PS, start + width_ps * PS + 20e-12, stop],
                      [0, 0, height, height, 0, 0])
    glitch = np.where((t > 1e-9) & (t < 1.5e-9), 0.5, 0.0)
    return t, rail + idle + pulse + glitch, rail


def test_monitor_width_is_the_period_mean_against_vssrf():
    t, gate, rail = one_period(75, 1.2, 1e-3)
    expected = (1.2 * 75 * PS + 1e-3 * 10e-9) / 1.2
    assert trim.monitor_width(t, gate, rail, 1.2, start=1.8e-9) == pytest.approx(expected, rel=1e-4, abs=0)


def test_monitor_width_reads_a_runt_short():
    t, gate, rail = one_period(75, 0.6, 0.0)
    assert trim.monitor_width(t, gate, rail, 1.2, start=1.8e-9) == pytest.approx(37.5 * PS, rel=1e-3, abs=0)


def test_monitor_width_of_a_short_record_takes_the_idle_level():
    t, gate, rail = one_period(75, 1.2, 1e-3, stop=11.8e-9)
    keep = t >= 8e-9
    expected = (1.2 * 75 * PS + 1e-3 * 10e-9) / 1.2
    assert trim.monitor_width_idle(t[keep], gate[keep], rail[keep], 1.2) == pytest.approx(expected, rel=1e-3, abs=0)


def test_monitor_width_rejects_garbled_input():
    t, gate, rail = one_period(75, 1.2, 0.0)
    nan = rail.copy()
    nan[100] = np.nan
    for args in [(t, gate, rail, 0), (t[::-1], gate, rail, 1.2), (t[:-1], gate, rail, 1.2),
                 (t, gate, rail[:-1], 1.2), (t, gate, nan, 1.2)]:
        with pytest.raises(ValueError):
            trim.monitor_width(*args, start=1.8e-9)
    with pytest.raises(ValueError):
        trim.monitor_width(t, gate, rail, 1.2, start=2e-9)
    with pytest.raises(ValueError):
        trim.monitor_width(t, gate, rail, 1.2, start=-0.1e-9)
    with pytest.raises(ValueError):
        trim.monitor_width(t, gate, rail, 1.2, start=float("nan"))


def test_monitor_width_of_a_short_record_rejects_garbled_input():
    t, gate, rail = one_period(75, 1.2, 0.0)
    uneven = t.copy()
    uneven[-100:] += 0.1e-12
    with pytest.raises(ValueError):
        trim.monitor_width_idle(t, gate, rail, 1.2)
    with pytest.raises(ValueError):
        trim.monitor_width_idle(uneven[-2000:], gate[-2000:], rail[-2000:], 1.2)
    with pytest.raises(ValueError):
        trim.monitor_width_idle(t[-2000:], gate[-2000:], rail[-1999:], 1.2)


def test_monitor_reading_for_75_ps_at_100_mhz():
    assert trim.monitor_mv(75 * PS, 1.2) == pytest.approx(9.0, rel=1e-9)
    assert trim.monitor_mv(75 * PS, 1.2, period=20e-9) == pytest.approx(4.5, rel=1e-9)
