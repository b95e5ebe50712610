"""OOK symbol decisions"""

import numpy as np
import pytest

from biedgepulser import ook

SYMBOL = 62.5e-9
FIRST = 33.25e-9


def record(amplitudes, step=2e-12):
    """A 6.5 GHz burst of the given peak-to-peak height shortly after each falling edge."""
    t = np.arange(0, FIRST + SYMBOL * len(amplitudes) + 20e-9, step)
    v = np.zeros_like(t)
    falls = [FIRST + SYMBOL * index for index in range(len(amplitudes))]
    for fall, vpp in zip(falls, amplitudes):
        inside = (t > fall + 0.3e-9) & (t < fall + 0.3e-9 + 1e-9)
        v[inside] = vpp / 2 * np.sin(2 * np.pi * 6.5e9 * (t[inside] - fall - 0.3e-9))
    return t, v, falls


def test_clean_pattern_has_no_errors():
    pattern = [1, 0, 1, 1, 0, 0, 1, 0]
    t, v, falls = record([1.2 * bit for bit in pattern])
    result = ook.judge(t, v, pattern, falls)
    assert result.errors == 0
    assert result.min_one_vpp == pytest.approx(1.2, rel=0.01)
    assert result.max_zero_vpp == 0.0


def test_weak_one_and_leaky_zero_count_once_each():
    pattern = [1, 0, 1, 0]
    t, v, falls = record([0.35, 0.05, 1.0, 0.0])
    result = ook.judge(t, v, pattern, falls)
    assert result.errors == 2
    assert result.min_one_vpp == pytest.approx(0.35, rel=0.01)
    assert result.max_zero_vpp == pytest.approx(0.05, rel=0.02)


def test_limits_are_not_swapped():
    pattern = [1, 0]
    t, v, falls = record([0.41, 0.039])
    assert ook.judge(t, v, pattern, falls).errors == 0
    t, v, falls = record([0.39, 0.041])
    assert ook.judge(t, v, pattern, falls).errors == 2


@pytest.mark.parametrize("amplitudes,low,high", [([0.5, 0.9, 0.01, 0.03], 0.5, 0.03), ([0.9, 0.5, 0.03, 0.01], 0.5, 0.03)])
def test_worst_symbols_in_either_order(amplitudes, low, high):
    t, v, falls = record(amplitudes)
    result = ook.judge(t, v, [1, 1, 0, 0], falls)
    assert result.min_one_vpp == pytest.approx(low, rel=0.01)
    assert result.max_zero_vpp == pytest.approx(high, rel=0.02)


def test_pulse_outside_its_window_is_not_credited():
    t, v, falls = record([1.0, 0.0])
    shifted = [fall + 20e-9 for fall in falls]
    assert ook.judge(t, v, [1, 0], shifted).errors == 1


def test_garbled_input_fails():
    t, v, falls = record([1.0, 0.0])
    with pytest.raises(ValueError):
        ook.judge(t, v[:-1], [1, 0], falls)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        ook.judge(t, bad, [1, 0], falls)
    with pytest.raises(ValueError):
        ook.judge(t[::-1], v, [1, 0], falls)
    with pytest.raises(ValueError):
        ook.judge(t, v, [1, 0, 1], falls)
    with pytest.raises(ValueError):
        ook.judge(t, v, [1, 2], falls)
    with pytest.raises(ValueError):
        ook.judge(t, v, [1, 0], [falls[0], t[-1]])
