"""OOK spectrum against the UWB mask"""

import numpy as np

from .measure import _record, fourier

# Upper edge (Hz) and limit (dBm/MHz) of each band, from low to high
MASK_BANDS = (
    (0.96e9, -41.3),
    (1.61e9, -75.3),
    (1.99e9, -53.3),
    (3.1e9, -51.3),
    (10.6e9, -41.3),
    (np.inf, -51.3),
)


def mask_dbm_per_mhz(f):
    """UWB emission mask at f (Hz) in dBm/MHz, with the stricter limit at a band edge.

    The limits are the FCC indoor figures as cited in "Ultra-Wideband Pulse
    Generator with Simultaneous Optimization of Sidelobe Suppression and
    Essential Bandwidth" (Mahmood et al., Section I).
    """
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be finite and not negative")
    limit = np.full(f.shape, np.inf)
    lower_edge = 0.0
    for upper_edge, level in MASK_BANDS:
        # each band includes both its edges, so the stricter limit wins there
        inside = (f >= lower_edge) & (f <= upper_edge)
        limit = np.where(inside, np.minimum(limit, level), limit)
        lower_edge = upper_edge
    return float(limit) if limit.ndim == 0 else limit


def _dbm(power):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / 1e-3)


def ook_psd_dbm(f, g, rate, rbw=1e6, z0=50.0, p_one=0.5, parts=False):
    """OOK power in one resolution bandwidth at f (Hz), in dBm.

    g is the pulse spectrum G(f) in V s. Symbols are independent, and each
    is a pulse with probability p_one. This is equation (6) of "A 9-pJ/Pulse
    1.42-Vpp OOK CMOS UWB Pulse Generator for the 3.1-10.6-GHz FCC Band"
    (Bourdel et al., Section II.B), the one-sided spectrum as a spectrum
    analyser shows it: a line of mu^2 rate^2 |G|^2 2 / z0 at each multiple
    of rate, and a continuous part of sigma^2 rate rbw |G|^2 2 / z0, with
    mu = p_one and sigma^2 = p_one (1 - p_one).

    The line counts only where f lies within half a resolution bandwidth of
    a multiple of rate, as the analyser would see it. With parts=True the
    result is (total, line, continuous), each in dBm, and a part that is
    zero reads -inf.
    """
    f = np.asarray(f, dtype=float)
    g = np.asarray(g)
    if f.shape != g.shape:
        raise ValueError(f"f has shape {f.shape} and g has shape {g.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(g))):
        raise ValueError("f or g holds a value that is not finite")
    if not (rate > 0 and rbw > 0 and z0 > 0):
        raise ValueError("rate, rbw and z0 must be positive")
    if not 0 <= p_one <= 1:
        raise ValueError(f"p_one = {p_one} is not a probability")

    mean = p_one
    variance = p_one * (1 - p_one)
    energy = 2 * np.abs(g) ** 2 / z0
    offset = np.abs(f - rate * np.round(f / rate))
    on_line = offset <= rbw / 2
    line = np.where(on_line, mean**2 * rate**2 * energy, 0.0)
    continuous = variance * rate * rbw * energy
    total = _dbm(line + continuous)
    if parts:
        return total, _dbm(line), _dbm(continuous)
    return total


def mask_margin(t, v, rate=16e6, fmin=0.5e9, fmax=30e9):
    """Smallest margin of the OOK spectrum under the mask, as (margin_db, f_worst).

    G is evaluated from the record (t in s, v in V across 50 ohm) at every
    line k rate from fmin to fmax, and the margin is mask minus PSD there,
    with the defaults of ook_psd_dbm.
    """
    t, v = _record(t, v)
    if not (rate > 0 and 0 <= fmin <= fmax):
        raise ValueError("need rate > 0 and 0 <= fmin <= fmax")
    first = int(np.ceil(fmin / rate - 1e-9))
    last = int(np.floor(fmax / rate + 1e-9))
    if last < first:
        raise ValueError(f"no line of {rate:g} Hz lies between {fmin:g} and {fmax:g} Hz")
    lines = rate * np.arange(first, last + 1)
    psd = ook_psd_dbm(lines, fourier(t, v, lines), rate)
    margin = mask_dbm_per_mhz(lines) - psd
    worst = int(np.argmin(margin))
    return float(margin[worst]), float(lines[worst])
