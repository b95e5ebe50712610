"""Tests of the pulse model and its block figures"""

import numpy as np
import pytest

from biedgepulser import blocks, model, trim

PS = 1e-12
GHZ = 1e9


def resonator(R=50.0, L=1e-9, C=0.6e-12):
    """Parallel RLC driven by a current: poles, residues, alpha and omega_d of Z(s)."""
    alpha = 1 / (2 * R * C)
    omega_d = np.sqrt(1 / (L * C) - alpha**2)
    p = complex(-alpha, omega_d)
    r = (p / C) / (p - p.conjugate())
    return np.array([p, p.conjugate()]), np.array([r, r.conjugate()]), alpha, omega_d


def linear_driver(k=0.05):
    """Id = k Vgs, whatever the drain voltage."""
    Vgs = np.linspace(0, 1.5, 16)
    Vds = np.linspace(0, 3, 16)
    return model.Driver(Vgs, Vds, k * Vgs[:, None] * np.ones((1, len(Vds))))


def gate_step(t, start, stop, height=1.0):
    return np.where((t >= start) & (t < stop), height, 0.0)


# rational responses

def test_resonator_impulse_matches_closed_form():
    poles, residues, alpha, omega_d = resonator()
    t = np.linspace(0, 2e-9, 400)
    C = 0.6e-12
    exact = np.exp(-alpha * t) * (np.cos(omega_d * t) - alpha / omega_d * np.sin(omega_d * t)) / C
    np.testing.assert_allclose(model.Rational(poles, residues).impulse(t)[0], exact, atol=1e-6 / C)


def test_vector_fit_recovers_a_resonator_and_an_rc():
    poles, residues, _, _ = resonator()
    rc_pole = -1 / (20 * 1e-12)
    f = np.geomspace(1e7, 1e11, 200)
    s = 2j * np.pi * f
    Z = np.array([np.sum(residues[:, None] / (s - poles[:, None]), axis=0), (1 / 1e-12) / (s - rc_pole)])
    fit = model.vector_fit(f, Z, pairs=4)
    np.testing.assert_allclose(fit(f), Z, rtol=1e-6, atol=1e-9)


def test_vector_fit_of_garbled_record_fails():
    f = np.geomspace(1e7, 1e11, 100)
    Z = 1 / (1 + 2j * np.pi * f * 1e-11)
    Z[5] = np.nan
    with pytest.raises(ValueError):
        model.vector_fit(f, Z[None, :], pairs=4)
    with pytest.raises(ValueError):
        model.vector_fit(f[::-1], np.ones((1, 100)), pairs=4)


def test_pole_in_right_half_plane_fails():
    with pytest.raises(ValueError):
        model.Rational([1e9 + 1e10j, 1e9 - 1e10j], [[1, 1]])


# the output as the filter's response to the driver current

def test_rectangular_current_through_a_resonator():
    # Id = 50 mA for 1 V on the gate, so the drive is a 40 mA rectangle of 75 ps
    poles, residues, alpha, omega_d = resonator()
    C, I0, start, tau = 0.6e-12, 0.04, 100 * PS, 75 * PS
    Z = model.Rational(poles, [np.zeros(2), residues])
    t = np.arange(4001) * 0.25 * PS
    p, v_d, g = model.drive(t, gate_step(t, start, start + tau, 0.8), linear_driver(), Z, V_0=1.2)

    def step(time):
        time = np.clip(time, 0, None)
        return I0 / (C * omega_d) * np.exp(-alpha * time) * np.sin(omega_d * time)

    exact = -(step(t - start) - step(t - start - tau))
    assert np.max(p) == pytest.approx(I0, rel=1e-9)
    np.testing.assert_allclose(v_d, 1.2)
    # the sampled rectangle's edges fall within a step of the exact ones
    np.testing.assert_allclose(g, exact, atol=0.01 * np.max(np.abs(exact)))
    assert model.peak_to_peak(g) == pytest.approx(np.ptp(exact), rel=0.01)

    # the driver takes current out of the drain, so the output swings down first
    first = int(np.argmax(np.abs(g) > 0.2 * np.max(np.abs(g))))
    assert g[first] < 0


def test_twice_the_current_gives_twice_the_output():
    poles, residues, _, _ = resonator()
    Z = model.Rational(poles, [np.zeros(2), residues])
    t = np.arange(2001) * 0.5 * PS
    v_g = gate_step(t, 100 * PS, 175 * PS, 0.8)
    single = model.drive(t, v_g, linear_driver(0.05), Z, 1.2)[2]
    double = model.drive(t, v_g, linear_driver(0.10), Z, 1.2)[2]
    np.testing.assert_allclose(double, 2 * single, rtol=1e-9, atol=1e-12)


def test_drain_follows_its_own_current():
    # Id = G Vds on a drain of R parallel C: v_d settles to V_0 / (1 + G R) with time constant R C / (1 + G R)
    G, R, C, V_0 = 0.02, 50.0, 1e-12, 1.2
    Vgs, Vds = np.linspace(0, 1.5, 16), np.linspace(0, 3, 31)
    driver = model.Driver(Vgs, Vds, G * (Vgs[:, None] > 0.5) * Vds[None, :] * np.ones((len(Vgs), 1)))
    Z = model.Rational([-1 / (R * C)], [[1 / C], [0.0]])
    t = np.arange(2001) * 0.5 * PS
    p, v_d, g = model.drive(t, np.where(t > 0, 1.2, 0.0), driver, Z, V_0)
    settled = V_0 / (1 + G * R)
    time_constant = R * C / (1 + G * R)
    # the gate steps within the first step, so the sampled current starts half a step late
    late = np.clip(t - 0.25 * PS, 0, None)
    exact = settled + (V_0 - settled) * np.exp(-late / time_constant)
    np.testing.assert_allclose(v_d[1:], exact[1:], rtol=1e-3)
    np.testing.assert_allclose(p[1:], G * v_d[1:], rtol=1e-6, atol=1e-12)


def test_drive_of_garbled_gate_fails():
    poles, residues, _, _ = resonator()
    Z = model.Rational(poles, [np.zeros(2), residues])
    t = np.arange(100) * PS
    v_g = np.zeros(100)
    v_g[50] = np.nan
    with pytest.raises(ValueError):
        model.drive(t, v_g, linear_driver(), Z, 1.2)
    with pytest.raises(ValueError):
        model.drive(t ** 1.01, np.zeros(100), linear_driver(), Z, 1.2)


# gate pulse

def test_gate_pulse_keeps_its_figures():
    t = np.arange(4001) * 0.1 * PS
    v = model.gate_pulse(t, 1.2, 75 * PS, 30 * PS, 20 * PS, 100 * PS)
    figures = model.gate_figures(t, v)
    assert figures["A_peak"] == pytest.approx(1.2, rel=1e-6)
    assert figures["tau"] == pytest.approx(75 * PS, abs=0.01 * PS)
    assert figures["t_r"] == pytest.approx(30 * PS, abs=0.01 * PS)
    assert figures["t_f"] == pytest.approx(20 * PS, abs=0.01 * PS)
    assert figures["t_0"] == pytest.approx(100 * PS, abs=0.01 * PS)
    assert figures["S"] == pytest.approx(1.2 * 75 * PS, rel=1e-4)


def test_gate_figures_tell_rise_from_fall():
    t = np.arange(4001) * 0.1 * PS
    slow_rise = model.gate_figures(t, model.gate_pulse(t, 1.0, 80 * PS, 40 * PS, 10 * PS, 100 * PS))
    slow_fall = model.gate_figures(t, model.gate_pulse(t, 1.0, 80 * PS, 10 * PS, 40 * PS, 100 * PS))
    assert slow_rise["t_r"] > slow_rise["t_f"]
    assert slow_fall["t_f"] > slow_fall["t_r"]


def test_gate_pulse_too_short_for_its_edges_keeps_its_width():
    t = np.arange(4001) * 0.1 * PS
    figures = model.gate_figures(t, model.gate_pulse(t, 1.0, 20 * PS, 30 * PS, 30 * PS, 100 * PS))
    assert figures["tau"] == pytest.approx(20 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("case", ["cut at the end", "no pulse", "nan"])
def test_garbled_gate_record_fails(case):
    t = np.arange(1000) * 0.2 * PS
    v = model.gate_pulse(t, 1.0, 75 * PS, 20 * PS, 20 * PS, 100 * PS)
    if case == "cut at the end":
        t, v = t[:600], v[:600]
    elif case == "no pulse":
        v = 0.05 * v
    else:
        v[300] = np.nan
    with pytest.raises(ValueError):
        model.gate_figures(t, v)


def test_output_pulse_height_from_area_or_peak():
    poles, residues, _, _ = resonator()
    Z = model.Rational(poles, [np.zeros(2), residues])
    gate = {"A_peak": 1.2, "S": 0.9 * 75 * PS, "tau": 75 * PS, "t_r": 20 * PS, "t_f": 20 * PS}
    area = model.output_pulse(gate, linear_driver(), Z, 1.2, h=0.5 * PS, T=1e-9)
    peak = model.output_pulse(gate, linear_driver(), Z, 1.2, h=0.5 * PS, T=1e-9, height="peak")
    assert area["A"] == pytest.approx(0.9)
    assert peak["Vpp"] / area["Vpp"] == pytest.approx(1.2 / 0.9, rel=1e-6)


# OOK spectrum

def psd_watts(G, Ds=16e6, RBW=1e6, p_one=0.5):
    return 2 * abs(G) ** 2 / 50 * (p_one**2 * Ds**2 + p_one * (1 - p_one) * Ds * RBW)


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def test_line_and_continuous_parts_at_16_mbps():
    # |G| = 1.35e-10 V s: line 4.6656e-8 W, continuous 2.916e-9 W
    total, line, continuous = model.ook_psd_dbm(np.array([6.496e9]), np.array([1.35e-10]), 16e6, parts=True)
    assert line[0] == pytest.approx(dbm(4.6656e-8), abs=1e-9)
    assert continuous[0] == pytest.approx(dbm(2.916e-9), abs=1e-9)
    assert total[0] == pytest.approx(dbm(4.6656e-8 + 2.916e-9), abs=1e-9)
    assert line[0] - continuous[0] == pytest.approx(10 * np.log10(16), abs=1e-9)


def test_psd_uses_the_magnitude_of_complex_g():
    G = 1e-10 * np.exp(1j * np.array([0.0, 1.0, -2.5]))
    psd = model.ook_psd_dbm(np.array([1.6e9, 3.2e9, 4.8e9]), G, 16e6)
    np.testing.assert_allclose(psd, dbm(psd_watts(1e-10)), atol=1e-9)


def test_psd_follows_the_probability_of_a_one():
    total, line, continuous = model.ook_psd_dbm(np.array([4e9]), np.array([1e-10]), 16e6, p_one=0.25, parts=True)
    assert line[0] == pytest.approx(dbm(2 * 1e-20 / 50 * 16e6**2 / 16), abs=1e-9)
    assert continuous[0] == pytest.approx(dbm(2 * 1e-20 / 50 * 16e6 * 1e6 * 3 / 16), abs=1e-9)
    assert total[0] == pytest.approx(dbm(psd_watts(1e-10, p_one=0.25)), abs=1e-9)


def test_psd_scales_with_rate_and_impedance():
    base = model.ook_psd_dbm(np.array([4e9]), np.array([1e-10]), 16e6, parts=True)
    fast = model.ook_psd_dbm(np.array([4e9]), np.array([1e-10]), 32e6, parts=True)
    low_z = model.ook_psd_dbm(np.array([4e9]), np.array([1e-10]), 16e6, Z0=25.0)
    assert fast[1][0] - base[1][0] == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert fast[2][0] - base[2][0] == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert low_z[0] - base[0][0] == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_all_ones_has_no_continuous_part():
    total, line, continuous = model.ook_psd_dbm(np.array([4e9]), np.array([1e-10]), 16e6, p_one=1.0, parts=True)
    assert continuous[0] == -np.inf
    assert total[0] == pytest.approx(line[0], abs=1e-12)


def test_no_line_between_lines():
    total, line, continuous = model.ook_psd_dbm(np.array([4.008e9]), np.array([1e-10]), 16e6, parts=True)
    assert line[0] == -np.inf
    assert total[0] == pytest.approx(continuous[0], abs=1e-12)


def test_jitter_moves_line_power_into_the_continuous_part():
    # at 8 GHz with 20 ps of jitter |Phi|^2 = exp(-(2 pi 8e9 20e-12)^2) = 0.0799
    f, G, Ds = np.array([8e9]), np.array([1e-10]), 16e6
    Phi2 = np.exp(-((2 * np.pi * 8e9 * 20e-12) ** 2))
    total, line, continuous = model.ook_psd_dbm(f, G, Ds, sigma_t=20e-12, parts=True)
    energy = 2 * 1e-20 / 50
    assert line[0] == pytest.approx(dbm(energy * Ds**2 * 0.25 * Phi2), abs=1e-9)
    assert continuous[0] == pytest.approx(dbm(energy * Ds * 1e6 * (0.25 + 0.25 * (1 - Phi2))), abs=1e-9)


@pytest.mark.parametrize(
    "arguments",
    [
        dict(f=np.array([1e9, 2e9]), G=np.array([1e-10])),
        dict(f=np.array([1e9]), G=np.array([np.nan])),
        dict(f=np.array([1e9]), G=np.array([1e-10]), Ds=0),
        dict(f=np.array([1e9]), G=np.array([1e-10]), RBW=-1e6),
        dict(f=np.array([1e9]), G=np.array([1e-10]), p_one=1.5),
        dict(f=np.array([1e9]), G=np.array([1e-10]), sigma_t=-1e-12),
    ],
    ids=["shapes", "nan", "rate", "rbw", "probability", "jitter"],
)
def test_bad_psd_input_fails(arguments):
    arguments.setdefault("Ds", 16e6)
    with pytest.raises(ValueError):
        model.ook_psd_dbm(**arguments)


# trim and mismatch

@pytest.mark.parametrize("order", ["larger step below", "larger step above"])
def test_trim_quantisation_takes_the_larger_step_beside_the_code(order):
    steps = (6, 2) if order == "larger step below" else (2, 6)
    widths = np.array([60.0, 68.0, 68.0 + steps[0], 68.0 + steps[0] + 10, 90.0]) * PS
    widths[2] = 74 * PS
    widths[1] = widths[2] - steps[0] * PS
    widths[3] = widths[2] + steps[1] * PS
    code, error, half_step = model.trim_quantisation(widths)
    assert code == 2
    assert error == pytest.approx(-1 * PS)
    assert half_step == pytest.approx(3 * PS)


def test_trimmed_widths_without_mismatch_keep_the_nearest_code():
    widths = np.arange(16) * 5 * PS + 40 * PS
    kept = model.trimmed_widths(widths, 0.0, 10, seed=1)
    np.testing.assert_allclose(kept, 75 * PS)


def test_trimmed_widths_repeat_with_their_seed_and_stay_within_half_a_step():
    widths = np.arange(16) * 10 * PS
    first = model.trimmed_widths(widths, 9.7 * PS, 2000, seed=3)
    again = model.trimmed_widths(widths, 9.7 * PS, 2000, seed=3)
    np.testing.assert_array_equal(first, again)
    assert np.max(np.abs(first - 75 * PS)) <= 5 * PS + 1e-18
    assert np.std(first) == pytest.approx(10 * PS / np.sqrt(12), rel=0.1)


def test_trim_cannot_correct_a_flat_curve_so_the_spread_passes_through():
    widths = np.full(16, 75 * PS)
    kept = model.trimmed_widths(widths, 12 * PS, 4000, seed=2)
    assert np.std(kept) == pytest.approx(12 * PS, rel=0.05)


@pytest.mark.parametrize(
    "widths, sigma_tau",
    [(np.array([]), 9.7 * PS), (np.array([75 * PS]), 9.7 * PS), (np.arange(16) * PS, np.nan),
     (np.arange(16) * PS, -1 * PS), (np.where(np.arange(16) == 3, np.nan, np.arange(16) * PS), 9.7 * PS)],
    ids=["empty", "one code", "nan spread", "negative spread", "nan width"],
)
def test_garbled_trim_input_fails(widths, sigma_tau):
    with pytest.raises(ValueError):
        model.trimmed_widths(widths, sigma_tau, 10, seed=1)


def test_spread_of_the_offsets_is_their_standard_deviation():
    assert model.width_spread(np.array([-5, 0, 5]) * PS) == pytest.approx(5 * PS, rel=1e-9)
    offsets = np.array([-9, 15, 39, 3, 27]) * PS
    assert model.width_spread(offsets) == pytest.approx(np.sqrt(360) * PS, rel=1e-9)
    assert model.width_spread(offsets + 40 * PS) == pytest.approx(np.sqrt(360) * PS, rel=1e-9)


@pytest.mark.parametrize(
    "offsets",
    [[], [1 * PS, 2 * PS], [1 * PS, np.nan, 3 * PS], [1 * PS, np.inf, 3 * PS], [[1 * PS, 2 * PS, 3 * PS]]],
    ids=["empty", "two", "nan", "infinite", "nested"],
)
def test_too_few_or_garbled_offsets_fail(offsets):
    with pytest.raises(ValueError):
        model.width_spread(offsets)


# jitter from noise

def test_white_noise_charge_gives_the_textbook_jitter():
    # sigma_t = sqrt(S t_c / 2) / I_L for white current noise
    f = np.geomspace(1e5, 1e13, 200)
    S, I_L, t_c = 4e-24, 50e-6, 200 * PS
    assert model.edge_jitter(f, np.full(200, S), I_L, t_c) == pytest.approx(np.sqrt(S * t_c / 2) / I_L, rel=5e-3)
    double = model.edge_jitter(f, np.full(200, S), 2 * I_L, t_c)
    assert double == pytest.approx(np.sqrt(S * t_c / 2) / (2 * I_L), rel=5e-3)


@pytest.mark.parametrize("case", ["negative", "nan", "short band", "current"])
def test_garbled_noise_fails(case):
    f = np.geomspace(1e5, 1e11, 50)
    S = np.full(50, 1e-24)
    I_L = 50e-6
    if case == "negative":
        S[10] = -1e-24
    elif case == "nan":
        S[10] = np.nan
    elif case == "short band":
        f = np.geomspace(1e2, 1e5, 50)
    else:
        I_L = 0.0
    with pytest.raises(ValueError):
        model.edge_jitter(f, S, I_L, 200 * PS)


# block figures from the bench's files

def write_driver(path, Id=lambda Vgs, Vds: 0.04 * Vgs * np.tanh(Vds)):
    rows = []
    for Vgs in np.arange(0, 1.61, 0.4):
        for Vds in np.arange(0, 3.01, 0.5):
            rows.append(f"{Vds:.6e} {-Id(Vgs, Vds):.6e} {Vds:.6e} {Vgs:.6e}")
    path.write_text("\n".join(rows) + "\n")


def test_driver_table_is_read_back(tmp_path):
    write_driver(tmp_path / "driver_id")
    driver = blocks.driver_table(tmp_path / "driver_id")
    assert driver(1.2, 1.5) == pytest.approx(0.04 * 1.2 * np.tanh(1.5), rel=2e-3)
    assert driver(0.8, 2.5) > 0


@pytest.mark.parametrize("case", ["missing", "nan", "ragged", "columns"])
def test_garbled_driver_table_fails(tmp_path, case):
    path = tmp_path / "driver_id"
    if case != "missing":
        write_driver(path)
        lines = path.read_text().split("\n")
        if case == "nan":
            lines[5] = lines[5].replace(lines[5].split()[1], "nan")
        elif case == "ragged":
            del lines[3]
        else:
            lines = [" ".join(line.split()[:3]) for line in lines]
        path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        blocks.driver_table(path)


def test_transimpedance_needs_both_vectors_on_one_grid(tmp_path):
    f = np.geomspace(1e7, 1e11, 10)
    data = np.column_stack([f, f * 0 + 1, f * 0, f, f * 0 + 2, f * 0])
    np.savetxt(tmp_path / "ac", data)
    frequency, Z = blocks.transimpedance(tmp_path / "ac")
    np.testing.assert_allclose(Z[0], 2)
    np.testing.assert_allclose(Z[1], 1)
    data[4, 3] *= 1.01
    np.savetxt(tmp_path / "bad", data)
    with pytest.raises(ValueError):
        blocks.transimpedance(tmp_path / "bad")
    with pytest.raises(ValueError):
        blocks.transimpedance(tmp_path / "missing")


def test_trip_point_and_its_failures(tmp_path):
    v_in = np.linspace(0, 1.2, 121)
    v_out = 1.2 / (1 + np.exp((v_in - 0.55) / 0.02))
    np.savetxt(tmp_path / "trip", np.column_stack([v_in, v_out, v_in, v_in * 0]))
    assert blocks.trip_point(tmp_path / "trip", 1.2) == pytest.approx(0.55, abs=1e-3)
    np.savetxt(tmp_path / "flat", np.column_stack([v_in, v_in * 0 + 1.2, v_in, v_in * 0]))
    with pytest.raises(ValueError):
        blocks.trip_point(tmp_path / "flat", 1.2)


def edge(t, fall, rise, vdd=1.2):
    """A node that falls through vdd / 2 at fall and rises through it at rise, with 50 ps edges."""
    return vdd * np.clip(0.5 + np.maximum(fall - t, t - rise) / 50e-12, 0, 1)


def write_core_codes(folder, t, v_g, a_rise=3.45e-9, b_rise=3.53e-9):
    columns = []
    for values in (v_g, t * 0, np.clip((t - 2.5e-9) * 2e9, 0, 1.2), np.clip((t - 2.55e-9) * 2e9, 0, 1.2),
                   edge(t, 2.4e-9, a_rise), edge(t, 2.45e-9, b_rise)):
        columns += [t, values]
    for code in range(16):
        np.savetxt(folder / f"gate_{code}", np.column_stack(columns))


def test_core_codes_weigh_time_evenly_on_uneven_steps(tmp_path):
    t = np.concatenate([np.arange(0, 3400, 20), np.arange(3400, 3700, 0.5), np.arange(3700, 4001, 20)]) * PS
    pulse = np.interp(t, np.array([0, 3.5, 3.52, 3.575, 3.595, 4]) * 1e-9, [0, 0, 1.2, 1.2, 0, 0])
    v_g = pulse + np.where(t > 3e-9, 2e-3, 0)
    write_core_codes(tmp_path, t, v_g)
    codes = blocks.gate_codes(tmp_path, 1.2)
    fine = np.arange(0, 4e-9, 0.1e-12)
    expected = trim.monitor_width_idle(fine, np.interp(fine, t, v_g), fine * 0, 1.2)
    assert expected == pytest.approx((1.2 * 75 * PS + 2e-3 * 1e-9) / 1.2, rel=2e-3)
    assert codes[7]["reading"] == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ValueError):
        trim.monitor_width_idle(t, v_g, t * 0, 1.2)
    assert codes[7]["width"] == pytest.approx(75 * PS, abs=0.1 * PS)


def test_one_code_of_a_sample_with_a_runt_and_with_no_pulse(tmp_path):
    t = np.arange(0, 4001, 0.5) * PS
    write_core_codes(tmp_path, t, np.interp(t, np.array([0, 3.5, 3.52, 3.555, 3.575, 4]) * 1e-9, [0, 0, 0.5, 0.5, 0, 0]))
    runt = blocks.gate_code(tmp_path, 5, 1.2)
    assert runt["width"] == pytest.approx(55 * PS, abs=0.1 * PS)
    assert runt["height"] == pytest.approx(0.5, abs=1e-3)
    assert runt["separation"] == pytest.approx(80 * PS, abs=0.1 * PS)
    write_core_codes(tmp_path, t, np.where(t > 3.5e-9, 0.05, 0.0))
    assert blocks.gate_code(tmp_path, 5, 1.2)["width"] == 0
    with pytest.raises(ValueError):
        blocks.gate_code(tmp_path / "missing", 5, 1.2)


@pytest.mark.parametrize("order", ["A first", "B first"])
def test_edge_separation_takes_the_last_rises_in_order(order):
    t = np.arange(0, 4001, 0.5) * PS
    first, second = 3.45e-9, 3.52e-9
    a_rise, b_rise = (first, second) if order == "A first" else (second, first)
    separation = blocks.edge_separation(t, edge(t, 2.4e-9, a_rise), edge(t, 2.45e-9, b_rise, vdd=1.08))
    assert separation == pytest.approx((b_rise - a_rise), abs=0.05 * PS)


@pytest.mark.parametrize("case", ["flat A", "B never rises", "nan", "short"])
def test_garbled_edges_fail(case):
    t = np.arange(0, 4001, 0.5) * PS
    a, b = edge(t, 2.4e-9, 3.45e-9), edge(t, 2.45e-9, 3.53e-9)
    if case == "flat A":
        a = np.full_like(t, 1.2)
    elif case == "B never rises":
        b = np.where(t < 2.45e-9, 1.2, 0.0)
    elif case == "nan":
        b[100] = np.nan
    else:
        t, a, b = t[:2], a[:2], b[:2]
    with pytest.raises(ValueError):
        blocks.edge_separation(t, a, b)


def write_library(folder):
    (folder / "cornerMOSlv.lib").write_text(".LIB mos_ss\n.ENDL mos_ss\n.LIB mos_ss_mismatch\n.ENDL mos_ss_mismatch\n")
    (folder / "cornerDIO.lib").write_text(".LIB dio_ss\n.ENDL dio_ss\n")


def test_mismatch_header_takes_the_mismatch_sections_and_the_seed(tmp_path):
    write_library(tmp_path)
    header = (f"* ss_hot\n.lib {tmp_path}/cornerMOSlv.lib mos_ss\n.lib {tmp_path}/cornerDIO.lib dio_ss\n"
              ".option seed=1 method=gear\n.temp 125\n")
    sample = blocks.mismatch_header(header, 7).split("\n")
    assert f".lib {tmp_path}/cornerMOSlv.lib mos_ss_mismatch" in sample
    assert f".lib {tmp_path}/cornerDIO.lib dio_ss" in sample
    assert ".option seed=7 method=gear" in sample
    assert ".option seed=7" in blocks.mismatch_header(header.replace("seed=1 ", ""), 7).split("\n")


@pytest.mark.parametrize("case", ["no twin", "missing library", "seed 0", "fractional seed"])
def test_mismatch_header_that_cannot_draw_fails(tmp_path, case):
    write_library(tmp_path)
    lines = {"no twin": f".lib {tmp_path}/cornerDIO.lib dio_ss", "missing library": f".lib {tmp_path}/none.lib mos_ss"}
    header = lines.get(case, f".lib {tmp_path}/cornerMOSlv.lib mos_ss") + "\n.option seed=1\n"
    seed = {"seed 0": 0, "fractional seed": 2.5}.get(case, 3)
    with pytest.raises(ValueError):
        blocks.mismatch_header(header, seed)


def test_charge_time_of_a_ramp():
    t = np.arange(1000) * PS
    v = np.clip((t - 300 * PS) * 2e9, 0, 1.2) + 0.05
    assert blocks.charge_time(t, v, 0.55) == pytest.approx(250 * PS, rel=1e-6)
    with pytest.raises(ValueError):
        blocks.charge_time(t, v, 1.5)


def write_raw(path, points=5, cut=False):
    names = ["frequency", "onoise_spectrum", "onoise_n.xa.m1", "onoise_n.xa.m1_id", "onoise_r1", "onoise_r1_thermal"]
    lines = ["Title: test", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for k in range(points if not cut else points - 1):
        f = 10.0 ** (6 + k)
        lines.append(f" {k}\t{f:e}")
        lines += [f"\t{value:e}" for value in (3e-24, 2e-24, 2e-24, 1e-24, 1e-24)]
    path.write_text("\n".join(lines) + "\n")


def test_noise_spectra_sort_devices_from_generators(tmp_path):
    write_raw(tmp_path / "noise.raw")
    f, total, devices = blocks.noise_spectra(tmp_path / "noise.raw")
    np.testing.assert_allclose(f, 10.0 ** np.arange(6, 11))
    np.testing.assert_allclose(total, 3e-24)
    assert sorted(devices) == ["n.xa.m1", "r1"]


def test_cut_noise_file_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", cut=True)
    with pytest.raises(ValueError):
        blocks.noise_spectra(tmp_path / "noise.raw")
    with pytest.raises(ValueError):
        blocks.noise_spectra(tmp_path / "missing.raw")


def test_operating_currents_must_both_be_printed():
    log = "i(vhold_fixed) = 5.7e-05\ni(vhold_tuned) = 4.6e-05\n"
    assert blocks.currents(log) == {"fixed": 5.7e-05, "tuned": 4.6e-05}
    with pytest.raises(ValueError):
        blocks.currents("i(vhold_fixed) = 5.7e-05\n")


def test_trim_keeps_the_code_by_its_reading():
    # the readings sit 4 ps above the widths, so the tester keeps the code whose width is 71 ps
    widths = np.arange(16) * 2 * PS + 61 * PS
    kept = model.trimmed_widths(widths, 0.0, 5, seed=1, readings=widths + 4 * PS)
    np.testing.assert_allclose(kept, 71 * PS)
    with pytest.raises(ValueError):
        model.trimmed_widths(widths, 0.0, 5, seed=1, readings=widths[:-1])


def test_drain_rest_must_be_printed():
    assert blocks.drain_rest("Doing analysis\ndrain_rest = 1.19999e+00\n") == pytest.approx(1.19999)
    with pytest.raises(ValueError):
        blocks.drain_rest("Doing analysis\n")
    with pytest.raises(ValueError):
        blocks.drain_rest("drain_rest = nan\n")
