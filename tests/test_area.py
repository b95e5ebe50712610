"""Capacitor area"""

import pytest

from biedgepulser import area


def test_area_adds_every_copy():
    netlist = "\n".join([".subckt x a b", "XC1 a b cap_cmim w=75e-6 l=75e-6 m=4", "XC2 a b cap_cmim w=10u l=20u m=1",
                         "XR1 a b b rppd w=0.5e-6 l=19e-6 m=1 b=0", ".ends"])
    assert area.mim_um2(netlist) == pytest.approx(4 * 75 * 75 + 200, abs=0, rel=1e-12)


def test_area_of_no_capacitor_is_zero():
    assert area.mim_um2("XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n") == 0.0


def test_area_rejects_a_garbled_size():
    with pytest.raises(ValueError):
        area.mim_um2("XC1 a b cap_cmim w=7x l=7u m=1\n")
    with pytest.raises(ValueError):
        area.mim_um2("XC1 a b cap_cmim l=7u m=1\n")


def test_mos_capacitor_area_counts_drain_on_source_only():
    netlist = "\n".join(["XM1 vss vdd vss vss sg13_lv_nmos w=5250u l=2u ng=1050 m=1",
                         "XM2 vdd bulk vdd vdd sg13_lv_pmos w=100u l=2u ng=20 m=2",
                         "XM3 out in vss vss sg13_lv_nmos w=1000u l=0.13u ng=10 m=1"])
    assert area.mos_cap_um2(netlist) == pytest.approx(5250 * 2 + 2 * 100 * 2, abs=0, rel=1e-12)
    assert area.mim_um2(netlist) == 0.0


def test_mos_capacitor_without_length_fails():
    with pytest.raises(ValueError):
        area.mos_cap_um2("XM1 a b a a sg13_lv_nmos w=10u ng=1\n")
