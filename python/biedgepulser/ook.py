"""OOK symbol decisions"""

import dataclasses

import numpy as np

ONE_MIN_VPP = 0.4
ZERO_MAX_VPP = 0.04
BEFORE = 1e-9
AFTER = 9e-9


@dataclasses.dataclass
class Symbols:
    vpp: list
    errors: int
    min_one_vpp: float
    max_zero_vpp: float


def judge(t, v, pattern, falls, before=BEFORE, after=AFTER):
    """Count symbols sent wrongly: a 1 under 0.4 Vpp or a 0 over 0.04 Vpp.

    Each symbol's window runs from `before` ahead of its clock's falling edge to
    `after` past it, and must lie wholly inside the record.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise ValueError("garbled waveform")
    if len(pattern) != len(falls) or not pattern or any(bit not in (0, 1) for bit in pattern):
        raise ValueError("pattern and clock edges don't fit")

    # measure each window
    vpp = []
    for fall in falls:
        start, stop = fall - before, fall + after
        if start < t[0] or stop > t[-1]:
            raise ValueError(f"symbol window {start:.3e} to {stop:.3e} s lies outside the record")
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"symbol window at {fall:.3e} s holds no samples")
        vpp.append(float(np.ptp(v[inside])))

    # decide
    ones = [value for bit, value in zip(pattern, vpp) if bit]
    zeros = [value for bit, value in zip(pattern, vpp) if not bit]
    errors = sum(value < ONE_MIN_VPP for value in ones) + sum(value > ZERO_MAX_VPP for value in zeros)
    return Symbols(vpp, errors, min(ones, default=float("nan")), max(zeros, default=float("nan")))
