"""Tests of the pulse measurements"""

import math

import numpy as np
import pytest

from biedgepulser import measure

PS = 1e-12
GHZ = 1e9


def uneven_grid(start, stop, points, seed=1):
    """Sorted time grid with random steps, like ngspice's."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points - 1)
    return start + (stop - start) * np.concatenate([[0], np.cumsum(steps)]) / np.sum(steps)


def gaussian(t, centre, sigma, height=1.0):
    return height * np.exp(-((t - centre) ** 2) / (2 * sigma**2))


def trapezoid(t, corners):
    """Piecewise-linear pulse through the given (time, value) corners, flat outside."""
    times, values = zip(*corners)
    return np.interp(t, times, values)


# fwhm

def test_fwhm_of_trapezoid_with_unequal_edges():
    # rises from 0.1 V to 1.1 V over 10 to 30 ps, falls over 90 to 130 ps
    t = np.linspace(0, 400 * PS, 4001)
    v = trapezoid(t, [(10 * PS, 0.1), (30 * PS, 1.1), (90 * PS, 1.1), (130 * PS, 0.1)])
    assert measure.fwhm(t, v) == pytest.approx(90 * PS, rel=1e-6, abs=0)


def test_half_height_edges_of_a_known_trapezoid():
    t = np.linspace(0, 400 * PS, 4001)
    v = trapezoid(t, [(10 * PS, 0.1), (30 * PS, 1.1), (90 * PS, 1.1), (130 * PS, 0.1)])
    rise, fall = measure.half_height_edges(t, v)
    assert rise == pytest.approx(20 * PS, rel=1e-6, abs=0)
    assert fall == pytest.approx(110 * PS, rel=1e-6, abs=0)


def test_half_height_edges_fail_on_a_cut_or_garbled_pulse():
    t = np.linspace(0, 400 * PS, 4001)
    v = trapezoid(t, [(10 * PS, 0.1), (30 * PS, 1.1), (90 * PS, 1.1), (130 * PS, 0.1)])
    with pytest.raises(ValueError):
        measure.half_height_edges(t[t < 100 * PS], v[t < 100 * PS])
    with pytest.raises(ValueError):
        measure.half_height_edges(t, np.where(t > 50 * PS, np.nan, v))
    with pytest.raises(ValueError):
        measure.half_height_edges(t, v[:-1])


def test_fwhm_on_coarse_samples_interpolates():
    t = np.arange(9) * 10 * PS
    v = np.array([0, 0, 0, 0.4, 1.0, 0.8, 0.2, 0, 0])
    # half height is crossed at 30 + 10/6 ps and at 55 ps
    assert measure.fwhm(t, v) == pytest.approx((55 - 30 - 10 / 6) * PS, rel=1e-9, abs=0)


def test_fwhm_of_gaussian_on_uneven_grid():
    sigma = 32 * PS
    t = uneven_grid(0, 600 * PS, 3000)
    v = gaussian(t, 250 * PS, sigma, 1.2)
    assert measure.fwhm(t, v) == pytest.approx(2 * np.sqrt(2 * np.log(2)) * sigma, rel=1e-3, abs=0)


def test_fwhm_uses_median_baseline():
    sigma = 30 * PS
    t = np.linspace(0, 1000 * PS, 5001)
    v = 0.5 + gaussian(t, 400 * PS, sigma)
    assert measure.fwhm(t, v) == pytest.approx(2 * np.sqrt(2 * np.log(2)) * sigma, rel=1e-3, abs=0)


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_fwhm_takes_the_larger_of_two_pulses(order):
    t = np.linspace(0, 2000 * PS, 20001)
    wide, narrow = 40 * PS, 15 * PS
    first, second = (wide, narrow) if order == "larger first" else (narrow, wide)
    heights = (1.0, 0.6) if order == "larger first" else (0.6, 1.0)
    v = gaussian(t, 500 * PS, first, heights[0]) + gaussian(t, 1500 * PS, second, heights[1])
    assert measure.fwhm(t, v) == pytest.approx(2 * np.sqrt(2 * np.log(2)) * wide, rel=1e-3, abs=0)


def test_fwhm_ignores_a_negative_pulse():
    t = np.linspace(0, 2000 * PS, 20001)
    v = gaussian(t, 500 * PS, 20 * PS, -2.0) + gaussian(t, 1500 * PS, 50 * PS, 0.5)
    assert measure.fwhm(t, v) == pytest.approx(2 * np.sqrt(2 * np.log(2)) * 50 * PS, rel=1e-3, abs=0)


def test_fwhm_of_only_a_negative_pulse_fails():
    t = np.linspace(0, 1000 * PS, 1001)
    with pytest.raises(ValueError, match="no pulse"):
        measure.fwhm(t, gaussian(t, 500 * PS, 30 * PS, -1.0))


def test_fwhm_of_flat_record_fails():
    t = np.linspace(0, 1000 * PS, 1001)
    with pytest.raises(ValueError, match="no pulse"):
        measure.fwhm(t, np.full_like(t, 0.3) + gaussian(t, 500 * PS, 30 * PS, 0.5e-3))


def test_fwhm_of_pulse_cut_at_start_fails():
    t = np.linspace(0, 1000 * PS, 1001)
    with pytest.raises(ValueError, match="start"):
        measure.fwhm(t, gaussian(t, 10 * PS, 40 * PS))


def test_fwhm_of_pulse_cut_at_end_fails():
    t = np.linspace(0, 1000 * PS, 1001)
    with pytest.raises(ValueError, match="end"):
        measure.fwhm(t, gaussian(t, 990 * PS, 40 * PS))


# garbled records, for every measurement

GARBLED = {
    "unequal lengths": (np.arange(10.0), np.zeros(9)),
    "nan in v": (np.arange(10.0), np.where(np.arange(10) == 4, np.nan, 1.0)),
    "nan in t": (np.where(np.arange(10) == 4, np.nan, np.arange(10.0)), np.ones(10)),
    "time going back": (np.array([0, 1, 2, 1.5, 4, 5.0]), np.ones(6)),
    "time standing": (np.array([0, 1, 2, 2, 4, 5.0]), np.ones(6)),
    "one point": (np.array([0.0]), np.array([1.0])),
    "two-dimensional": (np.zeros((3, 3)), np.zeros((3, 3))),
}


@pytest.mark.parametrize("case", GARBLED)
@pytest.mark.parametrize(
    "call",
    [
        measure.fwhm,
        measure.peak_to_peak,
        lambda t, v: measure.energy(t, v, v),
        lambda t, v: measure.fourier(t, v, [1e9]),
        measure.band_10db,
    ],
    ids=["fwhm", "peak_to_peak", "energy", "fourier", "band_10db"],
)
def test_garbled_record_fails(call, case):
    t, v = GARBLED[case]
    with pytest.raises(ValueError):
        call(t, v)


# peak_to_peak

def test_peak_to_peak_of_offset_sine():
    t = np.linspace(0, 1e-9, 10001)
    v = 0.3 + 0.7 * np.sin(2 * np.pi * 5 * GHZ * t)
    assert measure.peak_to_peak(t, v) == pytest.approx(1.4, rel=1e-6, abs=0)


def test_peak_to_peak_in_a_window():
    t = np.linspace(0, 2e-9, 20001)
    v = gaussian(t, 0.5e-9, 30 * PS, 2.0) - gaussian(t, 1.5e-9, 30 * PS, 0.4)
    assert measure.peak_to_peak(t, v) == pytest.approx(2.4, rel=1e-6, abs=0)
    assert measure.peak_to_peak(t, v, start=1e-9) == pytest.approx(0.4, rel=1e-6, abs=0)
    assert measure.peak_to_peak(t, v, stop=1e-9) == pytest.approx(2.0, rel=1e-6, abs=0)


def test_peak_to_peak_interpolates_window_bounds():
    t = np.array([0.0, 1.0])
    v = np.array([0.0, 1.0])
    assert measure.peak_to_peak(t, v, start=0.25, stop=0.75) == pytest.approx(0.5, rel=1e-9, abs=0)


def test_peak_to_peak_with_reversed_window_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="not before"):
        measure.peak_to_peak(t, t, start=0.8, stop=0.2)


def test_peak_to_peak_with_window_outside_record_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="outside"):
        measure.peak_to_peak(t, t, start=2, stop=3)


# energy

def test_energy_at_constant_power():
    t = uneven_grid(0, 1e-6, 501)
    i = np.full_like(t, 10e-3)
    assert measure.energy(t, np.full_like(t, 1.2), i) == pytest.approx(12e-9, rel=1e-9, abs=0)
    assert measure.energy(t, 1.2, i) == pytest.approx(12e-9, rel=1e-9, abs=0)


def test_energy_of_two_ramps_is_exact():
    # v = t and i = t over 1 s give 1/3 J, where a trapezoid of the product gives 1/2
    t = np.array([0.0, 1.0])
    assert measure.energy(t, t, t) == pytest.approx(1 / 3, rel=1e-9, abs=0)


def test_energy_of_current_into_the_supply_is_negative():
    t = np.linspace(0, 1e-9, 11)
    assert measure.energy(t, 1.0, np.full_like(t, -1e-3)) == pytest.approx(-1e-12, rel=1e-9, abs=0)


def test_energy_of_a_charge_pulse():
    # 3.5 pC drawn from 1.2 V in a 100 ps triangle
    t = np.array([0, 50, 100, 10000]) * PS
    i = np.array([0, 70e-3, 0, 0])
    assert measure.energy(t, 1.2, i) == pytest.approx(1.2 * 3.5e-12, rel=1e-9, abs=0)


def test_energy_with_unequal_lengths_fails():
    with pytest.raises(ValueError):
        measure.energy(np.arange(5.0), np.ones(5), np.ones(4))


# fourier

def trapezoid_spectrum(f, height, width, ramp, centre):
    """Trapezoid as a rectangle of the given FWHM convolved with the ramp."""
    return height * width * np.sinc(f * width) * np.sinc(f * ramp) * np.exp(-2j * np.pi * f * centre)


def test_fourier_of_trapezoid_is_exact():
    height, width, ramp, centre = 0.9, 75 * PS, 20 * PS, 300 * PS
    corners = [
        (0, 0),
        (centre - width / 2 - ramp / 2, 0),
        (centre - width / 2 + ramp / 2, height),
        (centre + width / 2 - ramp / 2, height),
        (centre + width / 2 + ramp / 2, 0),
        (1000 * PS, 0),
    ]
    t = np.array([corner[0] for corner in corners])
    v = np.array([corner[1] for corner in corners])
    f = np.linspace(0, 40 * GHZ, 401)
    expected = trapezoid_spectrum(f, height, width, ramp, centre)
    np.testing.assert_allclose(measure.fourier(t, v, f), expected, rtol=0, atol=1e-9 * height * width)


def test_fourier_of_trapezoid_with_extra_samples():
    height, width, ramp, centre = 1.0, 60 * PS, 30 * PS, 500 * PS
    t = uneven_grid(0, 1000 * PS, 777, seed=7)
    corners = [
        (centre - width / 2 - ramp / 2, 0),
        (centre - width / 2 + ramp / 2, height),
        (centre + width / 2 - ramp / 2, height),
        (centre + width / 2 + ramp / 2, 0),
    ]
    t = np.union1d(t, [corner[0] for corner in corners])
    v = trapezoid(t, corners)
    f = np.array([0, 1e6, 1e8, 3.3e9, 6.5e9, 10.6e9, 25e9])
    expected = trapezoid_spectrum(f, height, width, ramp, centre)
    np.testing.assert_allclose(measure.fourier(t, v, f), expected, rtol=0, atol=1e-9 * height * width)


def ramp_spectrum(f, height, length, start):
    """Spectrum of a ramp from 0 at start to height at start + length, cut there."""
    w = 2 * np.pi * f
    shape = (np.exp(-1j * w * length) * (1 + 1j * w * length) - 1) / (w**2 * length)
    return height * shape * np.exp(-1j * w * start)


def test_fourier_of_a_ramp_that_ends_high_late_in_time():
    height, length, start = 0.8, 1e-9, 50e-9
    t = start + uneven_grid(0, length, 300, seed=13)
    v = height * (t - start) / length
    f = np.linspace(0.1 * GHZ, 20 * GHZ, 50)
    expected = ramp_spectrum(f, height, length, start)
    np.testing.assert_allclose(measure.fourier(t, v, f), expected, rtol=1e-9)


def test_fourier_of_a_coarse_ramp_at_low_frequency():
    # one segment at a phase step of 0.009 rad, where the short series is used
    length = 1e-9
    f = 0.009 / (2 * np.pi * length)
    theta = 2 * np.pi * f * length
    # integral of u exp(-j theta u) over 0 to 1, summed to full precision
    series = sum((-1j * theta) ** n / (math.factorial(n) * (n + 2)) for n in range(25))
    result = measure.fourier(np.array([0.0, length]), np.array([0.0, 1.0]), f)
    assert result == pytest.approx(length * series, rel=1e-13, abs=0)


def test_fourier_of_gaussian():
    sigma, centre = 25 * PS, 400 * PS
    t = uneven_grid(0, 800 * PS, 4000, seed=3)
    v = gaussian(t, centre, sigma)
    f = np.linspace(0, 20 * GHZ, 201)
    expected = sigma * np.sqrt(2 * np.pi) * np.exp(-2 * (np.pi * sigma * f) ** 2) * np.exp(-2j * np.pi * f * centre)
    np.testing.assert_allclose(measure.fourier(t, v, f), expected, rtol=0, atol=1e-4 * sigma * np.sqrt(2 * np.pi))


def test_fourier_of_a_late_pulse_turns_its_phase_back():
    t = uneven_grid(0, 1000 * PS, 2000, seed=4)
    early = measure.fourier(t, gaussian(t, 300 * PS, 20 * PS), 5 * GHZ)
    late = measure.fourier(t, gaussian(t, 350 * PS, 20 * PS), 5 * GHZ)
    # 50 ps later at 5 GHz is a quarter turn, so late = early times -j
    assert late / early == pytest.approx(-1j, abs=1e-4)


def test_fourier_at_zero_is_the_area():
    t = uneven_grid(0, 1e-9, 300, seed=5)
    v = 0.2 + np.sin(2 * np.pi * 3 * GHZ * t) ** 2
    area = np.sum(np.diff(t) * (v[:-1] + v[1:]) / 2)
    assert measure.fourier(t, v, 0.0) == pytest.approx(area, rel=1e-12, abs=0)


def test_fourier_of_negative_frequency_is_conjugate():
    t = uneven_grid(0, 1e-9, 500, seed=6)
    v = gaussian(t, 0.4e-9, 30 * PS) - gaussian(t, 0.5e-9, 20 * PS, 0.7)
    f = np.array([0.3e9, 4e9, 9e9])
    np.testing.assert_allclose(measure.fourier(t, v, -f), np.conj(measure.fourier(t, v, f)), rtol=1e-10)


def test_fourier_keeps_the_shape_of_f():
    t = np.linspace(0, 1e-9, 101)
    v = gaussian(t, 0.5e-9, 50 * PS)
    assert np.shape(measure.fourier(t, v, 1e9)) == ()
    assert np.shape(measure.fourier(t, v, np.ones((2, 3)) * 1e9)) == (2, 3)


def test_fourier_takes_the_slow_sum_only_at_the_lowest_frequencies(monkeypatch):
    sigma = 30 * PS
    t = uneven_grid(0, 10e-9, 20000, seed=8)
    v = gaussian(t, 5e-9, sigma)
    f = np.linspace(0, 30 * GHZ, 2000)

    # count the frequencies that take the per-segment sum
    slow = []
    segments = measure._fourier_segments

    def counted(tau, values, omega):
        slow.extend(omega)
        return segments(tau, values, omega)

    monkeypatch.setattr(measure, "_fourier_segments", counted)
    spectrum = measure.fourier(t, v, f)
    expected = sigma * np.sqrt(2 * np.pi) * np.exp(-2 * (np.pi * sigma * f) ** 2)
    np.testing.assert_allclose(np.abs(spectrum), expected, rtol=0, atol=1e-4 * expected[0])
    assert 0 < len(slow) <= f.size // 100


def test_fourier_with_nan_frequency_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="finite"):
        measure.fourier(t, t, [1e9, np.nan])


# band_10db

def burst(t, centre, sigma, frequency, height=1.0):
    """Gaussian-shaped tone burst."""
    return gaussian(t, centre, sigma, height) * np.cos(2 * np.pi * frequency * (t - centre))


def burst_band(frequency, sigma):
    """Half width of the -10 dB band of |G|^2 for a Gaussian burst."""
    return np.sqrt(np.log(10)) / (2 * np.pi * sigma)


def test_band_of_a_burst_at_6_5_ghz():
    sigma = 100 * PS
    t = uneven_grid(0, 2e-9, 2500, seed=9)
    v = burst(t, 1e-9, sigma, 6.5 * GHZ)
    f_low, f_high = measure.band_10db(t, v)
    half = burst_band(6.5 * GHZ, sigma)
    assert f_low == pytest.approx(6.5 * GHZ - half, abs=5e6)
    assert f_high == pytest.approx(6.5 * GHZ + half, abs=5e6)


@pytest.mark.parametrize("order", ["larger lobe low", "larger lobe high"])
def test_band_follows_the_larger_of_two_lobes(order):
    sigma = 200 * PS
    t = uneven_grid(0, 3e-9, 3000, seed=10)
    heights = (1.0, 0.5) if order == "larger lobe low" else (0.5, 1.0)
    v = burst(t, 1.5e-9, sigma, 3 * GHZ, heights[0]) + burst(t, 1.5e-9, sigma, 9 * GHZ, heights[1])
    centre = 3 * GHZ if order == "larger lobe low" else 9 * GHZ
    half = burst_band(centre, sigma)
    f_low, f_high = measure.band_10db(t, v, fmax=15e9, step=10e6)
    assert f_low == pytest.approx(centre - half, abs=5e6)
    assert f_high == pytest.approx(centre + half, abs=5e6)


def test_band_of_a_baseband_pulse_starts_at_zero():
    sigma = 40 * PS
    t = uneven_grid(0, 1e-9, 1500, seed=11)
    f_low, f_high = measure.band_10db(t, gaussian(t, 0.5e-9, sigma), fmax=20e9, step=10e6)
    assert f_low == 0.0
    assert f_high == pytest.approx(np.sqrt(np.log(10)) / (2 * np.pi * sigma), abs=2e6)


def test_band_reaching_fmax_fails():
    t = uneven_grid(0, 2e-9, 2000, seed=12)
    v = burst(t, 1e-9, 100 * PS, 6.5 * GHZ)
    with pytest.raises(ValueError, match="fmax"):
        measure.band_10db(t, v, fmax=8e9, step=10e6)


def test_band_of_flat_record_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="no pulse"):
        measure.band_10db(t, np.full_like(t, 0.6))


# terminal stress

def stress_devices():
    return {
        "cascode": {"d": "drain", "g": "vddrf", "s": "mid", "b": "mid"},
        "switch": {"d": "mid", "g": "gate", "s": "vssrf", "b": "vssrf"},
    }


def stress_nodes():
    t = np.linspace(0, 1e-9, 101)
    return {
        "drain": 1.2 + 1.1 * np.sin(2 * np.pi * 3e9 * t),
        "mid": np.full_like(t, 0.9),
        "gate": np.where(t < 0.5e-9, 1.2, 0.0),
        "vddrf": np.full_like(t, 1.2),
        "vssrf": np.zeros_like(t),
    }


def test_stress_finds_the_worst_pair():
    print("terminal stress of a ringing drain")
    peaks, worst = measure.terminal_stress(stress_devices(), stress_nodes())
    assert peaks["cascode d-s"] == pytest.approx(2.3 - 0.9, abs=2e-3)
    assert peaks["cascode d-b"] == peaks["cascode d-s"]
    assert peaks["cascode d-g"] == pytest.approx(1.1, abs=2e-3)
    assert peaks["switch g-s"] == pytest.approx(1.2, abs=1e-9)
    assert worst == pytest.approx(1.4, abs=2e-3)
    assert "cascode s-b" not in peaks


def test_stress_counts_the_bulk():
    print("bulk on VSSRF adds the drain-bulk pair")
    devices = stress_devices()
    devices["cascode"]["b"] = "vssrf"
    peaks, worst = measure.terminal_stress(devices, stress_nodes())
    assert peaks["cascode d-b"] == pytest.approx(2.3, abs=2e-3)
    assert worst == pytest.approx(2.3, abs=2e-3)


def test_stress_takes_either_sign():
    print("a negative swing counts as much as a positive one")
    nodes = stress_nodes()
    for sign, expected in ((1, 1.7), (-1, 2.6)):
        nodes["gate"] = sign * np.where(np.arange(101) == 40, 1.7, 0.0)
        peaks, worst = measure.terminal_stress(stress_devices(), nodes)
        assert peaks["switch g-s"] == pytest.approx(1.7, abs=1e-9)
        assert worst == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("order", [(0.5, 1.6), (1.6, 0.5)])
def test_stress_picks_the_larger_device(order):
    print("worst of two devices in both orders")
    t = np.zeros(3)
    nodes = {"a": t + order[0], "b": t + order[1], "zero": t}
    devices = {"first": {"d": "a", "s": "zero"}, "second": {"d": "b", "s": "zero"}}
    _, worst = measure.terminal_stress(devices, nodes)
    assert worst == pytest.approx(1.6, abs=1e-12)


@pytest.mark.parametrize("case", ["missing", "short", "nan", "empty", "one"])
def test_stress_of_bad_input_fails(case):
    print(f"stress with a {case} input must fail")
    devices, nodes = stress_devices(), stress_nodes()
    if case == "missing":
        del nodes["mid"]
    elif case == "short":
        nodes["drain"] = nodes["drain"][:50]
    elif case == "nan":
        nodes["gate"][3] = np.nan
    elif case == "empty":
        devices = {}
    else:
        devices = {"lone": {"d": "drain"}}
    with pytest.raises(ValueError):
        measure.terminal_stress(devices, nodes)
