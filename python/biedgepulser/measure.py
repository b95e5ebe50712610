"""Pulse measurements"""

import itertools

import numpy as np
from scipy import optimize

NO_PULSE_V = 1e-3


def _record(t, v, name="v"):
    """Return t and v as float arrays after checking that they form a record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("t and v must be one-dimensional")
    if len(t) != len(v):
        raise ValueError(f"t has {len(t)} points and {name} has {len(v)}")
    if len(t) < 2:
        raise ValueError("a record needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"t or {name} holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t does not increase")
    return t, v


def _crossing(t, v, index, level):
    """Time where v crosses level between samples index and index + 1."""
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def fwhm(t, v):
    """Full width at half maximum of the main positive pulse, in s.

    The baseline is the median of the record and the height is the highest
    sample above it. The crossings of baseline + height / 2 nearest the peak
    on either side are interpolated linearly between samples.

    Raises ValueError when the height is under 1 mV, when the pulse is cut
    by either end of the record, or for a garbled record.
    """
    rise, fall = half_height_edges(t, v)
    return fall - rise


def half_height_edges(t, v):
    """Times (rise, fall) at which the main positive pulse crosses its half height, as fwhm finds them."""
    t, v = _record(t, v)
    baseline = np.median(v)
    peak = int(np.argmax(v))
    height = v[peak] - baseline
    if height < NO_PULSE_V:
        raise ValueError(f"no pulse: height {height:.3g} V above the median")
    level = baseline + height / 2

    # walk out from the peak to the first samples under half height
    below_left = np.nonzero(v[:peak] < level)[0]
    below_right = np.nonzero(v[peak + 1:] < level)[0]
    if len(below_left) == 0:
        raise ValueError("the pulse is cut by the start of the record")
    if len(below_right) == 0:
        raise ValueError("the pulse is cut by the end of the record")
    left = below_left[-1]
    right = peak + 1 + below_right[0]
    return _crossing(t, v, left, level), _crossing(t, v, right - 1, level)


def peak_to_peak(t, v, start=None, stop=None):
    """Peak-to-peak value of v between start and stop (s), in V.

    Either bound may be left out. Values at the bounds are interpolated, so
    a window that cuts a slope counts the part inside it only.
    """
    t, v = _record(t, v)
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise ValueError("window bounds must be finite")
    if start >= stop:
        raise ValueError(f"window start {start:g} s is not before its stop {stop:g} s")
    if stop < t[0] or start > t[-1]:
        raise ValueError("the window lies outside the record")

    # samples inside the window plus the interpolated bounds
    inside = v[(t >= start) & (t <= stop)]
    bounds = np.interp([max(start, t[0]), min(stop, t[-1])], t, v)
    values = np.concatenate([inside, bounds])
    return float(values.max() - values.min())


def energy(t, v, i):
    """Energy delivered by a supply over the record, in J.

    v is the supply voltage (an array or one number) and i the current that
    it delivers, positive out of the supply. Note that ngspice reports the
    current of a voltage source as positive into its plus node, so pass
    -i(vsource). Both are taken as linear between samples, and the integral
    of their product is exact for that.
    """
    t, i = _record(t, i, name="i")
    v = np.asarray(v, dtype=float)
    if v.ndim == 0:
        v = np.full_like(t, v)
    t, v = _record(t, v)
    step = np.diff(t)
    v0, v1 = v[:-1], v[1:]
    i0, i1 = i[:-1], i[1:]
    return float(np.sum(step * (2 * v0 * i0 + v0 * i1 + v1 * i0 + 2 * v1 * i1)) / 6)


def _fourier_segments(tau, v, omega):
    """G at omega, summed segment by segment with each segment's own phase."""
    step = np.diff(tau)
    start = tau[:-1]
    v0, v1 = v[:-1], v[1:]
    result = np.empty(len(omega), dtype=complex)
    rows = max(1, 2**20 // len(step))
    for first in range(0, len(omega), rows):
        w = omega[first:first + rows, None]
        theta = w * step
        cos_theta, sin_theta = np.cos(theta), np.sin(theta)

        # weights of the two ends, from the integrals of exp(-j theta u) and u exp(-j theta u)
        small = np.abs(theta) < 1e-2
        safe = np.where(small, 1.0, theta)
        a_real = sin_theta / safe
        a_imag = -(1 - cos_theta) / safe
        b_real = (cos_theta + sin_theta * safe - 1) / safe**2
        b_imag = (cos_theta * safe - sin_theta) / safe**2

        # use the series where the closed forms lose digits
        if np.any(small):
            x = theta[small]
            x2 = x * x
            a_real[small] = 1 - x2 / 6 + x2 * x2 / 120
            a_imag[small] = -x / 2 + x * x2 / 24 - x * x2 * x2 / 720
            b_real[small] = 0.5 - x2 / 8 + x2 * x2 / 144
            b_imag[small] = -x / 3 + x * x2 / 30 - x * x2 * x2 / 840

        weight_real = (a_real - b_real) * v0 + b_real * v1
        weight_imag = (a_imag - b_imag) * v0 + b_imag * v1
        phase = w * start
        cos_phase, sin_phase = np.cos(phase), -np.sin(phase)
        real = np.sum((cos_phase * weight_real - sin_phase * weight_imag) * step, axis=1)
        imag = np.sum((cos_phase * weight_imag + sin_phase * weight_real) * step, axis=1)
        result[first:first + rows] = real + 1j * imag
    return result


def _fourier_by_parts(tau, v, kinks, omega):
    """G at nonzero omega, integrated by parts twice."""
    result = np.empty(len(omega), dtype=complex)
    rows = max(1, 2**20 // len(tau))
    for first in range(0, len(omega), rows):
        w = omega[first:first + rows]
        phase = np.outer(w, tau)
        kink_sum = np.cos(phase) @ kinks - 1j * (np.sin(phase) @ kinks)
        ends = v[-1] * np.exp(-1j * w * tau[-1]) - v[0]
        result[first:first + rows] = 1j * ends / w - kink_sum / w**2
    return result


def fourier(t, v, f):
    """G(f), the integral of v(t) exp(-j 2 pi f t) over the record, in V s.

    v is taken as linear between samples, which is how ngspice interpolates
    its output, and the integral is exact for that on any uneven time grid.
    f may be one frequency or an array (Hz), and G has its shape.
    """
    t, v = _record(t, v)
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)):
        raise ValueError("f holds a value that is not finite")
    omega = 2 * np.pi * f.ravel()
    tau = t - t[0]
    result = np.zeros(len(omega), dtype=complex)

    slope = np.diff(v) / np.diff(tau)
    kinks = np.concatenate([[slope[0]], np.diff(slope), [-slope[-1]]])
    area = np.sum(np.diff(tau) * (np.abs(v[:-1]) + np.abs(v[1:]))) / 2
    if area == 0:
        return result.reshape(f.shape)

    # Integration by parts is fast, but its kink sum cancels to zero as f
    # falls, so low frequencies take the slower per-segment sum instead.
    low = omega**2 * area * 1e-9 <= 1e-13 * np.sum(np.abs(kinks))
    if np.any(low):
        result[low] = _fourier_segments(tau, v, omega[low])
    if np.any(~low):
        result[~low] = _fourier_by_parts(tau, v, kinks, omega[~low])
    result *= np.exp(-1j * omega * t[0])
    return result.reshape(f.shape)


def band_10db(t, v, fmax=30e9, step=5e6):
    """The -10 dB band of |G(f)| around its peak, as (f_low, f_high) in Hz.

    |G|^2 is evaluated from 0 to fmax in steps of step. The band is the
    contiguous range around the peak where |G|^2 stays at or above a tenth
    of the peak, and its edges are refined between grid points. A band that
    reaches 0 Hz returns f_low = 0.

    Raises ValueError when the band reaches fmax, when the record has no
    pulse (under 1 mV from its median), or for a garbled record.
    """
    t, v = _record(t, v)
    if not (fmax > 0 and step > 0):
        raise ValueError("fmax and step must be positive")
    if fmax / step > 1e6:
        raise ValueError(f"{fmax / step:.0f} frequencies are too many")
    if np.max(np.abs(v - np.median(v))) < NO_PULSE_V:
        raise ValueError("no pulse in the record")

    def power(frequency):
        return np.abs(fourier(t, v, frequency)) ** 2

    # coarse grid and its peak
    grid = step * np.arange(int(round(fmax / step)) + 1)
    spectrum = power(grid)
    peak = int(np.argmax(spectrum))
    peak_power = spectrum[peak]
    if peak_power <= 0:
        raise ValueError("the record has an empty spectrum")
    if 0 < peak < len(grid) - 1:
        best = optimize.minimize_scalar(
            lambda frequency: -power(frequency),
            bounds=(grid[peak - 1], grid[peak + 1]),
            method="bounded",
            options={"xatol": step * 1e-4},
        )
        peak_power = max(peak_power, -best.fun)
    level = peak_power / 10

    def edge(inside, outside):
        inside_excess = power(inside) - level
        outside_excess = power(outside) - level
        if inside_excess <= 0:
            return inside
        if outside_excess >= 0:
            return outside
        return optimize.brentq(
            lambda frequency: power(frequency) - level,
            min(inside, outside),
            max(inside, outside),
            xtol=step * 1e-6,
        )

    # walk out to the first grid points under the level
    above = spectrum >= level
    upper = np.nonzero(~above[peak:])[0]
    if len(upper) == 0:
        raise ValueError(f"the -10 dB band reaches fmax = {fmax:g} Hz")
    high_index = peak + upper[0]
    f_high = edge(grid[high_index - 1], grid[high_index])
    lower = np.nonzero(~above[:peak + 1])[0]
    if len(lower) == 0:
        f_low = 0.0
    else:
        low_index = lower[-1]
        f_low = edge(grid[low_index + 1], grid[low_index])
    return float(f_low), float(f_high)


def terminal_stress(devices, nodes):
    """Largest voltage across each terminal pair of each device, as ({label: volts}, worst).

    devices maps a device name to its terminals, {terminal: node}, and nodes
    maps each node to its voltage samples on one common time grid. Every
    pair of terminals on different nodes counts, bulk included, and the
    label reads "device t1-t2" with terminals in the order given.
    """
    if not devices:
        raise ValueError("no devices to check")
    length = None
    peaks = {}
    for device, terminals in devices.items():
        if len(terminals) < 2:
            raise ValueError(f"{device} has fewer than two terminals")
        for first, second in itertools.combinations(terminals, 2):
            a, b = terminals[first], terminals[second]
            if a == b:
                continue
            for node in (a, b):
                if node not in nodes:
                    raise ValueError(f"no samples of node {node} for {device}")
                values = np.asarray(nodes[node], dtype=float)
                if values.ndim != 1 or len(values) == 0 or len(values) != (length or len(values)):
                    raise ValueError(f"nodes {a} and {b} are not records of one length")
                if not np.all(np.isfinite(values)):
                    raise ValueError(f"node {node} holds a value that is not finite")
                length = len(values)
            difference = np.asarray(nodes[a], dtype=float) - np.asarray(nodes[b], dtype=float)
            peaks[f"{device} {first}-{second}"] = float(np.max(np.abs(difference)))
    if not peaks:
        raise ValueError("every device has all its terminals on one node")
    return peaks, max(peaks.values())
