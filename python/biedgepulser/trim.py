"""Trim code selection"""

import math

import numpy as np

from . import measure

CODES = 16
TARGET = 75e-12
NO_PULSE_V = 0.1
TESTER_PERIOD = 10e-9
# ngspice ends a run within a rounding error of its stop time
EDGE_TOLERANCE = 1e-15


def _checked(widths, signed=False):
    widths = [float(width) for width in widths]
    if len(widths) != CODES:
        raise ValueError(f"expected {CODES} widths, got {len(widths)}")
    if any(not math.isfinite(width) for width in widths):
        raise ValueError("a width is not a finite number")
    if not signed and any(width < 0 for width in widths):
        raise ValueError("a width is negative")
    return widths


def nearest_code(widths, target=TARGET, signed=False):
    """Code whose width is nearest the target; the lower code wins a tie.

    Set signed for WMON readings, which a code whose pulse dies leaves a
    little below zero when G idles below VSSRF.
    """
    widths = _checked(widths, signed)
    return min(range(CODES), key=lambda code: (abs(widths[code] - target), code))


def steps(widths, signed=False):
    widths = _checked(widths, signed)
    return [after - before for before, after in zip(widths, widths[1:])]


def is_monotonic(widths, signed=False):
    """True when no code gives a narrower pulse than the code below it."""
    return all(step >= 0 for step in steps(widths, signed))


def max_step(widths):
    """Largest adjacent-code step, by magnitude, so that a fall counts too."""
    return max(abs(step) for step in steps(widths))


def bisect_code(width_of, target=TARGET):
    """Find the code nearest the target with at most five calls of width_of(code).

    The search is valid only for a monotonic trim, which the trim bench proves at
    every corner. width_of gives WMON readings, so a code whose pulse dies may
    read a little below zero. Returns (code, width, {code: width} of every call made).
    """
    seen = {}

    def width(code):
        if code not in seen:
            value = float(width_of(code))
            if not math.isfinite(value):
                raise ValueError(f"code {code}: width {value} is not a finite number")
            seen[code] = value
        return seen[code]

    # find the lowest code that reaches the target
    low, high = 0, CODES - 1
    while low < high:
        middle = (low + high) // 2
        if width(middle) >= target:
            high = middle
        else:
            low = middle + 1

    # compare with its neighbour below
    candidates = [low] if low == 0 or width(low) < target else [low - 1, low]
    code = min(candidates, key=lambda one: (abs(width(one) - target), one))
    return code, width(code), dict(seen)


def gate_width(t, v):
    """(FWHM, height) of the pulse at the driver gate; a pulse under 0.1 V high counts as width 0.

    A code whose pulse dies in the gate or buffer is a real result of the trim,
    so it reads as no width rather than as a failed measurement.
    """
    v = np.asarray(v, float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise ValueError("garbled gate waveform")
    height = float(np.max(v) - np.median(v))
    if height < NO_PULSE_V:
        return 0.0, height
    return measure.fwhm(t, v), height


def monitor_width(t, gate, vssrf, vddrf, start, period=TESTER_PERIOD):
    """Width that a tester infers from the WMON pin: the period mean of G against VSSRF, times the period over VDDRF.

    WMON is the driver gate through an RC low-pass into an open pin, so it
    settles to the mean of v(G) - v(VSSRF) over a clock period, idle level
    included. The mean is taken over the period that begins at start, which
    must lie inside the record and hold the one pulse of the run. A
    full-height pulse on a zero idle level reads its FWHM, and a runt reads
    short.
    """
    t, level = _against_vssrf(t, gate, vssrf)
    if not vddrf > 0:
        raise ValueError(f"VDDRF of {vddrf} V")
    if not (math.isfinite(start) and period > 0):
        raise ValueError(f"monitor window from {start} s for {period} s")
    stop = start + period
    if start < t[0] - EDGE_TOLERANCE or stop > t[-1] + EDGE_TOLERANCE:
        raise ValueError(f"the record from {t[0]:.4g} to {t[-1]:.4g} s does not hold the period "
                         f"from {start:.4g} to {stop:.4g} s")

    # integrate over exactly one period
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, level)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2) / vddrf


def monitor_width_idle(t, gate, vssrf, vddrf, period=TESTER_PERIOD):
    """WMON width from a record shorter than the clock period that holds the one pulse.

    The rest of the period is taken at G's idle level against VSSRF, the
    median of the record, so the times must be evenly spaced for the median
    to be one over time.
    """
    t, level = _against_vssrf(t, gate, vssrf)
    if not vddrf > 0:
        raise ValueError(f"VDDRF of {vddrf} V")
    steps = np.diff(t)
    if np.ptp(steps) > 1e-6 * np.mean(steps):
        raise ValueError("the record is not evenly spaced")
    duration = t[-1] - t[0]
    if not 0 < duration <= period:
        raise ValueError(f"a record of {duration:.4g} s for a period of {period:.4g} s")
    idle = float(np.median(level))
    area = float(np.sum((level[1:] + level[:-1] - 2 * idle) * steps) / 2)
    return (idle * period + area) / vddrf


def _against_vssrf(t, gate, vssrf):
    t, gate, vssrf = (np.asarray(values, float) for values in (t, gate, vssrf))
    if t.ndim != 1 or t.shape != gate.shape or t.shape != vssrf.shape or t.size < 2:
        raise ValueError("garbled gate waveform: the arrays differ in shape or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(gate)) and np.all(np.isfinite(vssrf))):
        raise ValueError("garbled gate waveform: a value is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("garbled gate waveform: the times do not increase")
    return t, gate - vssrf


def monitor_mv(width, vddrf, period=TESTER_PERIOD):
    """WMON reading against VSSRF for a monitor width, in mV."""
    return width * vddrf / period * 1e3
