"""Bessel bandpass filter from its prototype"""

import sys
from math import factorial

import numpy as np
from scipy import optimize

LOAD = 50.0
Q_FREQUENCY = 6.5e9
INDUCTOR_Q = 10.0
INDUCTOR_RANGE = (0.4e-9, 1.5e-9)
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18
CMIM_SIDE = (7.0, 75.0)
C3_MAX = 2.0e-12

# drain node of the driver with its strap, and the loads of the top level
DRAIN_CAP = 0.43e-12
N3_WIRE = 20e-15
OUT_LOAD = 120e-15

# band of the Bessel target, centre and -3 dB width
CENTRE = 7.0e9
WIDTH = 7.0e9

NAMES = ("lp1", "cp1", "cs1", "ls1", "lp2", "cp2", "c3")


def cmim(side_um):
    """Capacitance of a square cap_cmim of the given side (um) at typical."""
    return CMIM_AREA * side_um**2 + CMIM_EDGE * 4 * side_um


def cmim_side(capacitance):
    """Side (um) of the square cap_cmim that gives the capacitance at typical."""
    if capacitance <= 0:
        raise ValueError(f"capacitance {capacitance:g} F is not positive")
    a, b = CMIM_AREA, 4 * CMIM_EDGE
    side = (-b + np.sqrt(b * b + 4 * a * capacitance)) / (2 * a)
    if not CMIM_SIDE[0] <= side <= CMIM_SIDE[1]:
        raise ValueError(f"{capacitance * 1e15:.1f} fF needs a side of {side:.1f} um, outside the cap_cmim range")
    return float(side)


def bessel_denominator(order):
    """Reverse Bessel polynomial of the given order, ascending powers, 1 at DC."""
    if order < 1:
        raise ValueError(f"order {order} is not positive")
    n = order
    coefficients = [factorial(2 * n - k) / (2 ** (n - k) * factorial(k) * factorial(n - k)) for k in range(n + 1)]
    return np.array(coefficients) / coefficients[0]


def cutoff_3db(denominator):
    """Angular frequency where |1 / D(j w)| falls to 1 / sqrt(2)."""
    def excess(w):
        return abs(np.polynomial.polynomial.polyval(1j * w, denominator)) ** 2 - 2

    high = 1.0
    while excess(high) < 0:
        high *= 2
    return optimize.brentq(excess, 1e-9, high, xtol=1e-12)


def lowpass_prototype(order=3):
    """Element values of the current-driven Bessel ladder into 1 ohm, 3 dB at 1 rad/s.

    The ladder starts with a shunt capacitor at the current source and ends
    with the load. Its transimpedance is 1 / D(s), and the values come from
    the continued fraction of the odd and even parts of D, taken from the
    load end. The list is ordered from the source.
    """
    denominator = bessel_denominator(order) * 1.0
    even = denominator.copy()
    even[1::2] = 0
    odd = denominator.copy()
    odd[0::2] = 0

    # expand odd / even (or even / odd) at infinity, from the load end
    numerator, divisor = (odd, even) if order % 2 else (even, odd)
    numerator = np.trim_zeros(numerator, "b")
    divisor = np.trim_zeros(divisor, "b")
    values = []
    for _ in range(order):
        ratio = numerator[-1] / divisor[-1]
        values.append(ratio)
        shifted = np.concatenate([[0.0], divisor])
        remainder = numerator - ratio * shifted[:len(numerator)]
        remainder = np.trim_zeros(remainder, "b")
        numerator, divisor = divisor, remainder
        if len(divisor) == 0:
            break
    if len(values) != order:
        raise ArithmeticError("the continued fraction ended early")

    # scale so that 3 dB falls at 1 rad/s
    return list(np.array(values[::-1]) * cutoff_3db(bessel_denominator(order)))


def bandpass_ladder(prototype, centre, width, level):
    """Textbook bandpass of a three-element prototype (shunt, series, shunt) at impedance level (ohm).

    Returns {lp1, cp1, cs1, ls1, lp2, cp2}. Each shunt capacitor g becomes
    g / (R B) in parallel with R B / (g w0^2), and the series inductor g
    becomes g R / B in series with B / (g R w0^2), with B the -3 dB width.
    """
    if not (centre > 0 and width > 0 and level > 0):
        raise ValueError("centre, width and level must be positive")
    if width >= 2 * centre:
        raise ValueError("the band reaches 0 Hz")
    g1, g2, g3 = prototype
    w0 = 2 * np.pi * centre
    band = 2 * np.pi * width
    return {
        "lp1": level * band / (g1 * w0**2), "cp1": g1 / (level * band),
        "cs1": band / (g2 * level * w0**2), "ls1": g2 * level / band,
        "lp2": level * band / (g3 * w0**2), "cp2": g3 / (level * band),
    }


def output_match(level, centre, load=LOAD):
    """Series capacitor C3 that makes the load look like level (ohm) in parallel at the centre.

    Returns (c3, c_parallel), where c_parallel is the shunt capacitance that
    C3 and the load add at the centre, to be taken out of Cp2.
    """
    if level < load:
        raise ValueError(f"a series capacitor only raises {load:g} ohm, not to {level:g} ohm")
    w0 = 2 * np.pi * centre
    q = np.sqrt(level / load - 1)
    if q == 0:
        return np.inf, 0.0
    c3 = 1 / (w0 * q * load)
    return c3, c3 * q**2 / (1 + q**2)


def _inductor(s, inductance):
    return s * inductance + 2 * np.pi * Q_FREQUENCY * inductance / INDUCTOR_Q


def transimpedance(f, values, drain_cap=DRAIN_CAP, n3_wire=N3_WIRE, out_load=OUT_LOAD, lossy=True):
    """V(OUT) / I(drain) of the modified ladder, and the drain impedance, at f (Hz).

    values holds lp1, cp1, cs1, ls1, lp2, cp2 and c3; cp1 is the capacitor
    drawn, so drain_cap is added to it. Inductors have the Q = 10 loss of
    inductor_q10 unless lossy is False.
    """
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    inductor = _inductor if lossy else (lambda s, inductance: s * inductance)
    z_out = 1 / (1 / LOAD + s * out_load)
    z_c3 = 1 / (s * values["c3"]) + z_out
    z3 = 1 / (1 / inductor(s, values["lp2"]) + s * (values["cp2"] + n3_wire) + 1 / z_c3)
    z_series = 1 / (s * values["cs1"]) + inductor(s, values["ls1"])
    z1 = 1 / (1 / inductor(s, values["lp1"]) + s * (values["cp1"] + drain_cap) + 1 / (z_series + z3))
    return z1 * z3 / (z_series + z3) * z_out / z_c3, z1


def target_transimpedance(f, centre=CENTRE, width=WIDTH, level=LOAD):
    """Lossless textbook bandpass of the current-driven prototype into level (ohm)."""
    ladder = bandpass_ladder(lowpass_prototype(3), centre, width, level)
    ladder["c3"] = 1.0
    return transimpedance(f, ladder, drain_cap=0, n3_wire=0, out_load=0, lossy=False)[0]


def fit_modified_ladder(centre=CENTRE, width=WIDTH, drain_cap=DRAIN_CAP, delay_weight=0.03):
    """Modified ladder inside the kit's ranges that follows the Bessel target, as (values, worst_db).

    The textbook ladder at 50 ohm needs a shunt inductor at the output far
    above 1.5 nH, so the seven elements are fitted to the target instead:
    in band on magnitude and group delay, outside it only where the filter
    passes more than the target. The fit holds the whole drain node
    capacitance, and the drain is taken out of Cp1 at the end. worst_db is
    the largest in-band magnitude error after the common gain is removed.
    """
    f = np.geomspace(0.8e9, 22e9, 300)
    ideal = target_transimpedance(f, centre, width)
    inside = (f > 0.55 * centre) & (f < 1.6 * centre)
    omega = 2 * np.pi * f
    smallest = cmim(CMIM_SIDE[0])
    low = np.array([INDUCTOR_RANGE[0], drain_cap + smallest, smallest, INDUCTOR_RANGE[0], INDUCTOR_RANGE[0],
                    smallest, smallest])
    high = np.array([INDUCTOR_RANGE[1], drain_cap + cmim(CMIM_SIDE[1]), cmim(CMIM_SIDE[1]), INDUCTOR_RANGE[1],
                     INDUCTOR_RANGE[1], cmim(CMIM_SIDE[1]), C3_MAX])
    scale = np.array([1e-9, 1e-12, 1e-12, 1e-9, 1e-9, 1e-12, 1e-12])

    def unpack(p):
        return dict(zip(NAMES, np.exp(p[:7]) * scale))

    def errors(p):
        h = transimpedance(f, unpack(p), drain_cap=0)[0]
        magnitude = 20 * np.log10(np.abs(h) / np.abs(ideal)) - p[7]
        magnitude = np.where(inside, magnitude, np.clip(magnitude, 0, None))
        delay = -np.gradient(np.unwrap(np.angle(h / ideal)), omega) * 1e12
        delay = np.where(inside, (delay - np.mean(delay[inside])) * delay_weight, 0)
        return np.concatenate([magnitude, delay])

    # start from the textbook ladder at 50 ohm, clipped into range
    start = bandpass_ladder(lowpass_prototype(3), centre, width, LOAD)
    start["c3"] = C3_MAX
    first = np.clip([start[name] for name in NAMES], low, high)
    bounds = (np.append(np.log(low / scale), -20), np.append(np.log(high / scale), 20))
    result = optimize.least_squares(errors, np.append(np.log(first / scale), 0.0), bounds=bounds)
    values = unpack(result.x)
    worst = float(np.max(np.abs(errors(result.x)[:len(f)][inside])))

    # take the drain out of the node capacitance
    values["cp1"] -= drain_cap
    return values, worst


def attenuation_db(values, frequencies, drain_cap=DRAIN_CAP):
    """Transimpedance at each frequency relative to its peak, in dB (negative below the peak)."""
    grid = np.geomspace(0.5e9, 25e9, 4000)
    peak = np.max(np.abs(transimpedance(grid, values, drain_cap)[0]))
    return 20 * np.log10(np.abs(transimpedance(np.asarray(frequencies, float), values, drain_cap)[0]) / peak)


def plot_ac(wave_file, out_file, label):
    """Transimpedance of the AC bench against the fitted model and the Bessel target."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(wave_file)
    if data.ndim != 2 or data.shape[1] < 2:
        raise ValueError(f"{wave_file} is not a wrdata file of frequency and magnitude")
    f, magnitude = data[:, 0], data[:, 1]
    values, _ = fit_modified_ladder()
    model = np.abs(transimpedance(f, values)[0])
    target = np.abs(target_transimpedance(f)) * np.max(magnitude) / np.max(np.abs(target_transimpedance(f)))

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx(f / 1e9, 20 * np.log10(magnitude), label="AC bench")
    axis.semilogx(f / 1e9, 20 * np.log10(model), "--", lw=1, label="fitted model")
    axis.semilogx(f / 1e9, 20 * np.log10(target), ":", color="k", lw=1, label="Bessel target, same peak")
    for corner in (0.96, 1.61, 14, 20):
        axis.axvline(corner, color="grey", lw=0.5)
    axis.set_ylim(-30, 40)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("V(OUT) / I(drain) (dB ohm)")
    axis.set_title(f"Filter transimpedance, {label}")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out_file, dpi=100)
    plt.close(figure)
    print(f"wrote {out_file}")


def derive():
    print("current-driven Bessel prototype, 3 dB at 1 rad/s, from the source:")
    prototype = lowpass_prototype(3)
    print("  " + "  ".join(f"g{index + 1} = {value:.4f}" for index, value in enumerate(prototype)))

    print(f"textbook bandpass at 50 ohm, centre {CENTRE / 1e9:g} GHz, -3 dB width {WIDTH / 1e9:g} GHz:")
    textbook = bandpass_ladder(prototype, CENTRE, WIDTH, LOAD)
    for name, value in textbook.items():
        unit, factor = ("nH", 1e9) if name[0] == "l" else ("fF", 1e15)
        print(f"  {name} = {value * factor:.3f} {unit}")
    print(f"  lp2 is outside {INDUCTOR_RANGE[0] * 1e9:g} to {INDUCTOR_RANGE[1] * 1e9:g} nH, and a series C3 "
          "can only raise the output level, which makes it larger")

    print(f"modified ladder fitted to the target, drain node {DRAIN_CAP * 1e15:.0f} fF taken out of Cp1:")
    values, worst = fit_modified_ladder()
    for name, value in values.items():
        if name[0] == "l":
            print(f"  {name} = {value * 1e9:.3f} nH")
        else:
            print(f"  {name} = {value * 1e15:.1f} fF (cap_cmim side {cmim_side(value):.2f} um)")
    print(f"  largest in-band error against the target {worst:.2f} dB")
    frequencies = [0.96e9, 1.61e9, 14e9, 20e9]
    for frequency, level in zip(frequencies, attenuation_db(values, frequencies)):
        print(f"  {frequency / 1e9:g} GHz: {level:.1f} dB from the peak")


def main(arguments):
    if not arguments:
        derive()
    elif arguments[0] == "plot" and len(arguments) == 4:
        plot_ac(*arguments[1:])
    else:
        raise SystemExit("usage: filter_design [plot AC_FILE PNG LABEL]")


if __name__ == "__main__":
    main(sys.argv[1:])
