"""Pulse model"""

import math

import numpy as np
from scipy import interpolate

RBW = 1e6
Z0 = 50.0
K_BOLTZMANN = 1.380649e-23


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array))):
            raise ValueError(f"{name} holds a value that is not finite")


# Linear blocks as sums of poles

class Rational:
    """Responses Z_m(s) = sum_k r_mk / (s - p_k) that share their poles p_k.

    The poles come in conjugate pairs, so each impulse response
    z_m(t) = sum_k r_mk exp(p_k t) is real.
    """

    def __init__(self, poles, residues):
        self.p = np.asarray(poles, complex)
        self.r = np.atleast_2d(np.asarray(residues, complex))
        if self.r.shape[1] != len(self.p):
            raise ValueError(f"{self.r.shape[1]} residues for {len(self.p)} poles")
        if np.any(self.p.real >= 0):
            raise ValueError("a pole is not in the left half-plane")

    def __call__(self, f):
        s = 2j * np.pi * np.asarray(f, float)
        return self.r @ (1 / (s[None, :] - self.p[:, None]))

    def impulse(self, t):
        return np.real(self.r @ np.exp(np.outer(self.p, np.asarray(t, float))))


def _basis(s, poles):
    """Real-coefficient basis of partial fractions: one column per real pole, two per pair."""
    columns = []
    for a in poles:
        if a.imag == 0:
            columns.append(1 / (s - a))
        elif a.imag > 0:
            columns.append(1 / (s - a) + 1 / (s - a.conjugate()))
            columns.append(1j / (s - a) - 1j / (s - a.conjugate()))
    return np.array(columns).T


def _pairs(poles):
    """Poles in the order that _basis expects: real ones, then each upper pole before its conjugate."""
    real = sorted((complex(p.real, 0) for p in poles if abs(p.imag) <= 1e-9 * abs(p)), key=lambda p: p.real)
    upper = sorted((p for p in poles if p.imag > 1e-9 * abs(p)), key=lambda p: p.imag)
    ordered = list(real)
    for p in upper:
        ordered += [p, p.conjugate()]
    return np.array(ordered)


def _solve_real(matrix, rhs):
    stacked = np.vstack([matrix.real, matrix.imag])
    return np.linalg.lstsq(stacked, np.concatenate([rhs.real, rhs.imag]), rcond=None)[0]


def _residues(s, Z, poles, weight):
    phi = _basis(s, poles)
    residues = []
    for z, w in zip(Z, weight):
        x = _solve_real(phi * w[:, None], z * w)
        row, column = [], 0
        for a in poles:
            if a.imag == 0:
                row.append(x[column])
                column += 1
            elif a.imag > 0:
                pair = x[column] + 1j * x[column + 1]
                row += [pair, pair.conjugate()]
                column += 2
        residues.append(row)
    return np.array(residues)


def vector_fit(f, Z, pairs=12, iterations=10):
    """Rational fit of sampled responses Z (one row each) at f (Hz), with common stable poles.

    Vector fitting: the poles are relocated to the zeros of the weighting
    function sigma(s) a few times, then the residues are fitted with the
    poles fixed. Each response is weighted by 1 / |Z|, held above a
    thousandth of its peak, so that the stopbands keep their shape.
    """
    f = np.asarray(f, float)
    Z = np.atleast_2d(np.asarray(Z, complex))
    if f.ndim != 1 or Z.shape[1] != len(f) or len(f) < 4 * pairs:
        raise ValueError(f"need {4 * pairs} or more frequencies, one per column of Z")
    _finite("the AC record", f, Z)
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    s = 2j * np.pi * f
    weight = [1 / np.maximum(np.abs(z), 1e-3 * np.max(np.abs(z))) for z in Z]

    # start from lightly damped pairs spread over the band
    beta = 2 * np.pi * np.geomspace(2 * f[0], f[-1], pairs)
    poles = _pairs(np.concatenate([-beta / 100 + 1j * beta, -beta / 100 - 1j * beta]))

    for _ in range(iterations):
        phi = _basis(s, poles)
        n = phi.shape[1]
        rows, rhs = [], []
        for m, (z, w) in enumerate(zip(Z, weight)):
            block = np.zeros((len(s), len(Z) * n + n), complex)
            block[:, m * n:(m + 1) * n] = phi
            block[:, len(Z) * n:] = -z[:, None] * phi
            rows.append(block * w[:, None])
            rhs.append(z * w)
        c_sigma = _solve_real(np.vstack(rows), np.concatenate(rhs))[len(Z) * n:]

        # zeros of sigma are the new poles, reflected into the left half-plane
        A, b, column = np.zeros((n, n)), np.zeros(n), 0
        for a in poles:
            if a.imag == 0:
                A[column, column], b[column] = a.real, 1
                column += 1
            elif a.imag > 0:
                A[column:column + 2, column:column + 2] = [[a.real, a.imag], [-a.imag, a.real]]
                b[column] = 2
                column += 2
        zeros = np.linalg.eigvals(A - np.outer(b, c_sigma))
        poles = _pairs(np.where(zeros.real > 0, -zeros.conjugate(), zeros))

    return Rational(poles, _residues(s, Z, poles, weight))


def convolve_step(p, h):
    """Weights (e^{ph}, alpha, beta) of x[n+1] = e^{ph} x[n] + alpha i[n] + beta i[n+1].

    x(t) is the integral of exp(p (t - s)) i(s) ds, and the update is exact
    for a current i that is linear over the step h.
    """
    decay = np.exp(p * h)
    E1 = np.expm1(p * h) / p
    beta = (E1 - h) / (p * h)
    return decay, E1 - beta, beta


# Gate pulse and driver

def gate_figures(t, v):
    """Height A, FWHM tau, 10-90 % rise and fall times t_r, t_f, area S and half-rise time t_0 of a gate pulse.

    The baseline is the median of the record. Raises ValueError for a
    garbled record, a pulse under 0.1 V or one cut by the record.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or np.any(np.diff(t) <= 0):
        raise ValueError("garbled gate record")
    _finite("the gate record", t, v)
    v = v - np.median(v)
    peak = int(np.argmax(v))
    A_peak = float(v[peak])
    if A_peak < 0.1:
        raise ValueError(f"no gate pulse: {A_peak:.3g} V above the baseline")

    def crossing(level, rising):
        if rising:
            below = np.nonzero(v[:peak] < level)[0]
            if len(below) == 0:
                raise ValueError("the gate pulse is cut by the start of the record")
            k = below[-1]
        else:
            below = np.nonzero(v[peak:] < level)[0]
            if len(below) == 0:
                raise ValueError("the gate pulse is cut by the end of the record")
            k = peak + below[0] - 1
        return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])

    t_0 = crossing(0.5 * A_peak, True)
    tau = crossing(0.5 * A_peak, False) - t_0
    t_r = crossing(0.9 * A_peak, True) - crossing(0.1 * A_peak, True)
    t_f = crossing(0.1 * A_peak, False) - crossing(0.9 * A_peak, False)
    body = np.clip(v, 0, None)
    S = float(np.sum((body[1:] + body[:-1]) * np.diff(t)) / 2)
    return {"A_peak": A_peak, "tau": tau, "t_r": t_r, "t_f": t_f, "S": S, "t_0": t_0}


def gate_pulse(t, A, tau, t_r, t_f, t_0):
    """Trapezoid of height A whose half-height points are t_0 and t_0 + tau, with 10-90 % edges t_r and t_f.

    A linear edge spends 0.8 of its length between 10 and 90 %. Where the
    edges are too long for the width, the trapezoid becomes a triangle with
    the same half-height width.
    """
    if not (A > 0 and tau > 0 and t_r > 0 and t_f > 0):
        raise ValueError("A, tau, t_r and t_f must be positive")
    T_r, T_f = t_r / 0.8, t_f / 0.8
    top = tau - (T_r + T_f) / 2
    if top < 0:
        T_r, T_f, top = T_r * tau / (T_r + T_f) * 2, T_f * tau / (T_r + T_f) * 2, 0.0
    start = t_0 - T_r / 2
    fall = start + T_r + top
    t = np.asarray(t, float)
    return A * np.clip(np.minimum((t - start) / T_r, 1 - (t - fall) / T_f), 0, 1)


class Driver:
    """Drain current Id(Vgs, Vds) of the driver from a DC table on a regular grid."""

    def __init__(self, Vgs, Vds, Id):
        Vgs, Vds, Id = (np.asarray(x, float) for x in (Vgs, Vds, Id))
        if Id.shape != (len(Vgs), len(Vds)) or len(Vgs) < 4 or len(Vds) < 4:
            raise ValueError("the driver table needs 4 or more points each way, Id[Vgs, Vds]")
        _finite("the driver table", Vgs, Vds, Id)
        if np.any(np.diff(Vgs) <= 0) or np.any(np.diff(Vds) <= 0):
            raise ValueError("the driver table's grid does not increase")
        self.Vgs, self.Vds = Vgs, Vds
        self.spline = interpolate.RectBivariateSpline(Vgs, Vds, Id)

    def _clip(self, Vgs, Vds):
        return np.clip(Vgs, self.Vgs[0], self.Vgs[-1]), np.clip(Vds, self.Vds[0], self.Vds[-1])

    def __call__(self, Vgs, Vds):
        return self.spline.ev(*self._clip(Vgs, Vds))

    def gds(self, Vgs, Vds):
        return self.spline.ev(*self._clip(Vgs, Vds), dy=1)


# Output pulse

def drive(t, v_g, driver, Z, V_0):
    """Driver current p(t), drain voltage v_d(t) and output g(t) for the gate voltage v_g(t).

    Z holds the drain impedance (row 0) and the transimpedance to OUT
    (row 1), both for a current into the drain. The driver takes
    i_d = Id(v_g, v_d) out of the drain, so

        v_d(t) = V_0 - (z_d * p)(t),    g(t) = -(h * p)(t),

    and each step solves i_d = Id(v_g, v_d) for the drain voltage that the
    current itself sets, with everything before the step known (causal
    time stepping). t must be evenly spaced.
    """
    t, v_g = np.asarray(t, float), np.asarray(v_g, float)
    if t.ndim != 1 or t.shape != v_g.shape or len(t) < 2:
        raise ValueError("t and v_g must be records of one length")
    _finite("the gate voltage", v_g)
    h = t[1] - t[0]
    if not h > 0 or np.max(np.abs(np.diff(t) - h)) > 1e-6 * h:
        raise ValueError("t must be evenly spaced")
    if Z.r.shape[0] != 2:
        raise ValueError("Z needs the drain impedance and the transimpedance")

    decay, alpha, beta = convolve_step(Z.p, h)
    r_d, r_t = Z.r
    b = float(np.real(np.sum(r_d * beta)))
    x = np.zeros(len(Z.p), complex)
    p, v_d, g = np.zeros(len(t)), np.full(len(t), float(V_0)), np.zeros(len(t))
    i = 0.0
    for n in range(1, len(t)):
        x_known = decay * x + alpha * i
        c = V_0 - float(np.real(np.sum(r_d * x_known)))

        # Newton on i = Id(v_g, c - b i)
        for _ in range(20):
            v = c - b * i
            step = (i - float(driver(v_g[n], v))) / (1 + b * float(driver.gds(v_g[n], v)))
            i -= step
            if abs(step) < 1e-9:
                break
        else:
            raise ArithmeticError(f"driver current did not converge at t = {t[n]:.4g} s")

        x = x_known + beta * i
        p[n], v_d[n] = i, c - b * i
        g[n] = -float(np.real(np.sum(r_t * x)))
    return p, v_d, g


def output_pulse(gate, driver, Z, V_0, h=0.25e-12, T=3e-9, t_0=0.2e-9, height="area"):
    """The output pulse g(t) = -(h * p)(t) for the gate pulse of a code, as a dict of records and Vpp.

    gate holds the figures of model.gate_figures. The trapezoid keeps the
    pulse's FWHM, edges and area, so its height is A = S / tau: the gate
    creeps up through its top and peaks only briefly, and the area-height
    follows the drive that the body of the pulse sets. height="peak" takes
    the peak A_peak instead, for comparison.
    """
    if height not in ("area", "peak"):
        raise ValueError(f"height {height!r} is neither area nor peak")
    A = gate["S"] / gate["tau"] if height == "area" else gate["A_peak"]
    t = np.arange(int(round(T / h)) + 1) * h
    v_g = gate_pulse(t, A, gate["tau"], gate["t_r"], gate["t_f"], t_0)
    p, v_d, g = drive(t, v_g, driver, Z, V_0)
    return {"t": t, "v_g": v_g, "p": p, "v_d": v_d, "g": g, "A": A, "Vpp": peak_to_peak(g)}


def peak_to_peak(g):
    g = np.asarray(g, float)
    _finite("the output", g)
    return float(np.max(g) - np.min(g))


# OOK spectrum

def ook_psd_dbm(f, G, Ds, RBW=RBW, Z0=Z0, p_one=0.5, sigma_t=0.0, parts=False):
    """OOK power in one resolution bandwidth RBW at f (Hz), in dBm, for pulse spectrum G(f) in V s.

    Symbols are independent, a pulse with probability p_one, so
    mu_a = p_one and sigma_a^2 = p_one (1 - p_one), and each pulse moves
    by an independent Gaussian jitter of sigma_t, whose characteristic
    function is Phi = exp(-2 (pi f sigma_t)^2). This is equation (6) of
    "A 9-pJ/Pulse 1.42-Vpp OOK CMOS UWB Pulse Generator for the
    3.1-10.6-GHz FCC Band" (Bourdel et al., Section II.B), the one-sided
    spectrum that a spectrum analyser shows, with the jitter moving power
    from the lines into the continuous part:

        line        = 2 |G|^2 / Z0  Ds^2 mu_a^2 |Phi|^2
        continuous  = 2 |G|^2 / Z0  Ds RBW (sigma_a^2 + mu_a^2 (1 - |Phi|^2))

    A line counts only where f lies within RBW / 2 of a multiple of Ds.
    With parts=True the result is (total, line, continuous), and a part
    that is zero reads -inf.
    """
    f = np.asarray(f, dtype=float)
    G = np.asarray(G)
    if f.shape != G.shape:
        raise ValueError(f"f has shape {f.shape} and G has shape {G.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(G))):
        raise ValueError("f or G holds a value that is not finite")
    if not (Ds > 0 and RBW > 0 and Z0 > 0):
        raise ValueError("Ds, RBW and Z0 must be positive")
    if not 0 <= p_one <= 1:
        raise ValueError(f"p_one = {p_one} is not a probability")
    if not sigma_t >= 0:
        raise ValueError(f"sigma_t = {sigma_t} is negative")

    mu_a = p_one
    sigma_a2 = p_one * (1 - p_one)
    Phi2 = np.exp(-4 * (np.pi * f * sigma_t) ** 2)
    energy = 2 * np.abs(G) ** 2 / Z0
    on_line = np.abs(f - Ds * np.round(f / Ds)) <= RBW / 2
    line = np.where(on_line, Ds**2 * mu_a**2 * Phi2 * energy, 0.0)
    continuous = Ds * RBW * (sigma_a2 + mu_a**2 * (1 - Phi2)) * energy
    total = dbm(line + continuous)
    if parts:
        return total, dbm(line), dbm(continuous)
    return total


def dbm(watts):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(watts, float) / 1e-3)


# Trim and mismatch

def trim_quantisation(widths, target=75e-12):
    """The code nearest the target, its width error and half the largest step beside it, in s."""
    widths = np.asarray(widths, float)
    if widths.ndim != 1 or len(widths) < 2:
        raise ValueError("need the width of two or more codes")
    _finite("the widths", widths)
    code = int(np.argmin(np.abs(widths - target)))
    beside = np.abs(np.diff(widths))[max(code - 1, 0):code + 1]
    return code, float(widths[code] - target), float(np.max(beside) / 2)


def trimmed_widths(widths, sigma_tau, draws, seed, target=75e-12, readings=None):
    """Widths kept by the trim when mismatch adds an offset of spread sigma_tau to every code's width.

    Each draw shifts the whole curve, and the trim keeps the code whose
    reading, shifted alike, is nearest the target, as the tester does with
    WMON. readings default to the widths. A fixed seed makes the draws
    repeat.
    """
    widths = np.asarray(widths, float)
    readings = widths if readings is None else np.asarray(readings, float)
    if widths.ndim != 1 or len(widths) < 2:
        raise ValueError("need the width of two or more codes")
    _finite("the widths", widths, readings)
    if readings.shape != widths.shape:
        raise ValueError("one reading for each width")
    if not (np.isfinite(sigma_tau) and sigma_tau >= 0 and draws > 0):
        raise ValueError("sigma_tau must be finite and not negative, and draws must be positive")
    offsets = np.random.default_rng(seed).normal(0.0, sigma_tau, draws)
    kept = np.argmin(np.abs(readings[None, :] + offsets[:, None] - target), axis=1)
    return widths[kept] + offsets


def width_spread(offsets):
    """Spread sigma_tau of the width at one code over mismatch samples, from each sample's offset (s).

    The offset of a sample is its width less the nominal width at the same
    code. This is the sample standard deviation, and three or more samples
    are needed.
    """
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or len(offsets) < 3:
        raise ValueError("need the offsets of three or more samples")
    _finite("the offsets", offsets)
    return float(np.std(offsets, ddof=1))


# Timing jitter from .noise

def edge_jitter(f, S_i, I_L, t_c, f_low=RBW):
    """RMS timing jitter of an edge timed by a node that a current I_L charges for t_c to its trip point.

    The noise charge is the current noise integrated over the charging
    window, sigma_Q^2 = int S_i(f) (sin(pi f t_c) / (pi f))^2 df from f_low
    up, with S_i the one-sided current noise in A^2/Hz, and the edge moves
    by sigma_Q / I_L. Noise below f_low moves every pulse alike within one
    resolution bandwidth and is left out. This is an estimate: the
    devices are held at the trip point for the whole window.
    """
    f, S_i = np.asarray(f, float), np.asarray(S_i, float)
    if f.ndim != 1 or f.shape != S_i.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("garbled noise spectrum")
    _finite("the noise spectrum", f, S_i)
    if np.any(S_i < 0):
        raise ValueError("a noise density is negative")
    if not (I_L > 0 and t_c > 0):
        raise ValueError("I_L and t_c must be positive")
    if not f[0] <= f_low < f[-1]:
        raise ValueError(f"the noise spectrum does not reach from {f_low:g} Hz up")

    # resample the smooth density finely enough for the window's ripple
    fine = np.geomspace(f_low, f[-1], 20000)
    S_fine = np.exp(np.interp(np.log(fine), np.log(f), np.log(np.maximum(S_i, 1e-300))))
    integrand = S_fine * (np.sin(np.pi * fine * t_c) / (np.pi * fine)) ** 2
    sigma_Q2 = float(np.sum((integrand[1:] + integrand[:-1]) * np.diff(fine)) / 2)
    return math.sqrt(sigma_Q2) / I_L
