"""Tests of the filter derivation"""

import numpy as np
import pytest

from biedgepulser import filter_design as design

GHZ = 1e9


def test_bessel_polynomial_of_order_3():
    print("reverse Bessel polynomial s^3 + 6 s^2 + 15 s + 15")
    assert np.allclose(design.bessel_denominator(3), [1, 1, 0.4, 1 / 15], rtol=1e-12)


def test_cutoff_of_order_3():
    print("3 dB point of the delay-normalised third-order Bessel")
    assert design.cutoff_3db(design.bessel_denominator(3)) == pytest.approx(1.7557, abs=1e-4)


def test_lowpass_prototype_for_current_drive():
    print("prototype values 5/6, 0.48 and 1/6 times 1.7557, from the source")
    g = design.lowpass_prototype(3)
    assert g == pytest.approx([1.4631, 0.8427, 0.2926], abs=1e-4)


def test_prototype_has_its_3db_point_at_one():
    print("the prototype ladder into 1 ohm is 3 dB down at 1 rad/s")
    g1, g2, g3 = design.lowpass_prototype(3)
    s = 1j
    gain = 1 / (1 + s * (g1 + g3) + s**2 * g1 * g2 + s**3 * g1 * g2 * g3)
    assert abs(gain) == pytest.approx(1 / np.sqrt(2), abs=1e-6)


def test_prototype_of_order_1_is_one_capacitor():
    print("first order: one capacitor of 1")
    assert design.lowpass_prototype(1) == pytest.approx([1.0], abs=1e-9)


def test_band_transform_of_a_known_element():
    print("g = 1 at 50 ohm over 1 GHz of width centred at 1 GHz")
    ladder = design.bandpass_ladder([1.0, 1.0, 1.0], 1 * GHZ, 1 * GHZ, 50.0)
    assert ladder["cp1"] == pytest.approx(1 / (50 * 2 * np.pi * GHZ), rel=1e-12)
    assert ladder["lp1"] == pytest.approx(50 / (2 * np.pi * GHZ), rel=1e-12)
    assert ladder["ls1"] == pytest.approx(50 / (2 * np.pi * GHZ), rel=1e-12)
    assert ladder["cs1"] == pytest.approx(1 / (50 * 2 * np.pi * GHZ), rel=1e-12)


def test_band_transform_resonates_each_branch_at_the_centre():
    print("every branch of the ladder resonates at 7 GHz")
    ladder = design.bandpass_ladder(design.lowpass_prototype(3), 7 * GHZ, 7 * GHZ, 50.0)
    for inductor, capacitor in (("lp1", "cp1"), ("ls1", "cs1"), ("lp2", "cp2")):
        centre = 1 / (2 * np.pi * np.sqrt(ladder[inductor] * ladder[capacitor]))
        assert centre == pytest.approx(7 * GHZ, rel=1e-9)


@pytest.mark.parametrize("centre, width", [(7 * GHZ, 7 * GHZ), (5 * GHZ, 3 * GHZ)])
def test_textbook_ladder_is_3db_down_at_the_band_edges(centre, width):
    print(f"band edges of the lossless textbook ladder, {centre / GHZ:g} GHz wide {width / GHZ:g} GHz")
    half = width / 2
    low = -half + np.sqrt(half**2 + centre**2)
    high = low + width
    gain = np.abs(design.target_transimpedance(np.array([low, centre, high]), centre, width)) / 50
    assert gain == pytest.approx([1 / np.sqrt(2), 1, 1 / np.sqrt(2)], abs=1e-6)


def test_wrong_centre_or_width_is_caught():
    print("a ladder built for a wrong centre or half the width misses the 3 dB edges")
    centre, width = 7 * GHZ, 7 * GHZ
    low = -width / 2 + np.sqrt(width**2 / 4 + centre**2)
    for wrong in ((6 * GHZ, width), (centre, width / 2), (2 * centre, width)):
        gain = np.abs(design.target_transimpedance(np.array([low, low + width]), *wrong)) / 50
        assert np.max(np.abs(gain - 1 / np.sqrt(2))) > 0.05

    # twice the width reaches 0 Hz at this centre
    with pytest.raises(ValueError):
        design.target_transimpedance(np.array([low]), centre, 2 * width)


def test_output_match_raises_the_load():
    print("series C3 into 50 ohm looks like 100 ohm in parallel at the centre")
    c3, parallel = design.output_match(100.0, 7 * GHZ)
    w = 2 * np.pi * 7 * GHZ
    admittance = 1 / (50 + 1 / (1j * w * c3))
    assert 1 / admittance.real == pytest.approx(100.0, rel=1e-9)
    assert admittance.imag / w == pytest.approx(parallel, rel=1e-9)
    with pytest.raises(ValueError):
        design.output_match(25.0, 7 * GHZ)


def test_cmim_side_round_trip():
    print("cap_cmim side for 335 fF and back")
    side = design.cmim_side(335e-15)
    assert design.cmim(side) == pytest.approx(335e-15, rel=1e-12)
    assert side == pytest.approx(14.89, abs=0.01)
    for bad in (0.0, 50e-15, 10e-12):
        with pytest.raises(ValueError):
            design.cmim_side(bad)


def test_fitted_ladder_is_in_range_and_follows_the_target():
    print("modified ladder: inductors in range, in-band error under 1 dB, drain taken out of Cp1")
    values, worst = design.fit_modified_ladder()
    for name in ("lp1", "ls1", "lp2"):
        assert design.INDUCTOR_RANGE[0] - 1e-15 <= values[name] <= design.INDUCTOR_RANGE[1] + 1e-15
    for name in ("cp1", "cs1", "cp2", "c3"):
        design.cmim_side(values[name])
    assert worst < 1.0
    node = values["cp1"] + design.DRAIN_CAP
    centre = 1 / (2 * np.pi * np.sqrt(values["lp1"] * node))
    assert 5 * GHZ < centre < 8 * GHZ


def test_fitted_ladder_meets_the_stopband():
    print("attenuation from the peak at 0.96, 1.61 and 20 GHz")
    values, _ = design.fit_modified_ladder()
    low, gps, high = design.attenuation_db(values, [0.96 * GHZ, 1.61 * GHZ, 20 * GHZ])
    assert low < -45 and gps < -30 and high < -20


def test_bad_band_fails():
    print("a band that reaches 0 Hz or a negative level must fail")
    with pytest.raises(ValueError):
        design.bandpass_ladder([1, 1, 1], 3 * GHZ, 7 * GHZ, 50)
    with pytest.raises(ValueError):
        design.bandpass_ladder([1, 1, 1], 7 * GHZ, 7 * GHZ, -50)
