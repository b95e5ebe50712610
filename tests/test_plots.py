"""Tests of the datasheet curves"""

import numpy as np
import pytest

from biedgepulser import plots, trim

PS = 1e-12


def gate_pulse(t, centre, width=75 * PS, height=1.2):
    """Gaussian pulse of the given FWHM."""
    sigma = width / (2 * np.sqrt(2 * np.log(2)))
    return height * np.exp(-((t - centre) ** 2) / (2 * sigma**2))


def test_the_period_holds_one_pulse():
    t = np.arange(0, 41e-9, 1e-12)
    gate = sum(gate_pulse(t, centre) for centre in (12.2e-9, 22.2e-9, 32.2e-9))
    inside = plots.one_pulse(t, gate, (30.6e-9, 40.6e-9))
    assert t[inside][0] >= 30.6e-9 and t[inside][-1] <= 40.6e-9
    with pytest.raises(ValueError):
        plots.one_pulse(t, gate, (5e-9, 35e-9))
    with pytest.raises(ValueError):
        plots.one_pulse(t, gate, (34e-9, 40e-9))
    with pytest.raises(ValueError):
        plots.one_pulse(t, gate, (35e-9, 45e-9))


def test_the_bench_gives_its_period_and_probes():
    bench = plots.pulse_bench()
    print(f"pulse bench period {bench.PERIOD[0] * 1e9:g} to {bench.PERIOD[1] * 1e9:g} ns")
    assert bench.PERIOD[1] - bench.PERIOD[0] == pytest.approx(10e-9)
    assert bench.GATE == "v(xdut.gate)" and bench.OUT == "v(out)"


def write_sweep(folder, widths, names=("v(xdut.gate)", "v(vssrf)")):
    """A trim sweep as the trim bench leaves it: its deck and one file per code of the gate and VSSRF."""
    (folder / "trim").mkdir(parents=True)
    (folder / "trim" / "trim.sp").write_text(
        f"* trim sweep\n.control\n  set gatefile = gate_$&code\n  wrdata $gatefile {' '.join(names)}\n.endc\n")
    t = np.arange(0, 2e-9, 1e-12)
    for code, width in enumerate(widths):
        waves = {"v(xdut.gate)": gate_pulse(t, 1e-9, width), "v(vssrf)": gate_pulse(t, 0.5e-9, 2 * width, 0.05)}
        np.savetxt(folder / "trim" / f"gate_{code}", np.column_stack([column for name in names for column in (t, waves[name])]))


def test_trim_widths_of_a_known_sweep(tmp_path):
    widths = [(50 + 4 * code) * PS for code in range(trim.CODES)]
    write_sweep(tmp_path, widths)
    assert plots.trim_widths(tmp_path) == pytest.approx(widths, abs=0.2 * PS)

    # the gate is found by name whichever column it is in
    write_sweep(tmp_path / "swapped", widths, names=("v(vssrf)", "v(xdut.gate)"))
    assert plots.trim_widths(tmp_path / "swapped") == pytest.approx(widths, abs=0.2 * PS)


def test_a_broken_sweep_fails(tmp_path):
    write_sweep(tmp_path / "short", [75 * PS] * (trim.CODES - 1))
    with pytest.raises(ValueError):
        plots.trim_widths(tmp_path / "short")
    write_sweep(tmp_path / "nogate", [75 * PS] * trim.CODES, names=("v(vssrf)",))
    with pytest.raises(ValueError):
        plots.trim_widths(tmp_path / "nogate")


def test_trim_plot_is_small(tmp_path):
    widths = {corner: [(40 + 5 * code + index) * PS for code in range(trim.CODES)]
              for index, corner in enumerate(plots.CORNERS)}
    plots.plot_trim(widths, {corner: 7 for corner in plots.CORNERS}, "extracted", tmp_path / "trim.png")
    image = (tmp_path / "trim.png").read_bytes()
    width, height = int.from_bytes(image[16:20], "big"), int.from_bytes(image[20:24], "big")
    print(f"trim plot {width} x {height} px")
    assert (width, height) == (600, 320)
