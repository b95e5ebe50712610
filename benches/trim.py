"""Pulse width for every trim code, trimmed as a tester does"""

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "python"))

from biedgepulser import bench, trim  # noqa: E402

GATE = "v(xdut.gate)"


def sweep(folder, vddrf):
    """All 16 codes in one deck, as the production trim steps through them, after one coarse run."""
    window = bench.locate_one_pulse(folder, HERE / "width.sp", GATE)
    bench.run(bench.compose(HERE / "trim.sp", extra=bench.one_pulse_marks(window)), folder / "trim", "trim")
    widths, heights, readings = [], [], []
    for code in range(trim.CODES):
        t, v, rail = bench.one_pulse_gate(folder / "trim" / f"gate_{code}", GATE)
        bench.check_window(t, v, window)
        width, height = trim.gate_width(t, v)
        widths.append(width)
        heights.append(height)
        readings.append(bench.one_pulse_reading(t, v, rail, vddrf))
        print(f"code {code:2d}: FWHM {width * 1e12:6.1f} ps, height {height:.3f} V, "
              f"WMON {trim.monitor_mv(readings[-1], vddrf):6.3f} mV ({readings[-1] * 1e12:6.1f} ps)")
    return widths, heights, readings


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddrf = float(os.environ["SIGNOFF_VDD_RF"])

    # under mismatch only the trimmed width is judged, so bisect as the other benches do
    if os.environ.get("SIGNOFF_SEED"):
        code, width, transients, _ = bench.trim_search(folder, HERE / "width.sp", GATE, vddrf)
        print(f"width_ps = {width * 1e12:.2f}")
        print(f"code = {code}")
        print(f"transients = {transients}")
        print(f"core_minutes = {bench.core_minutes():.3f}")
        return

    # sweep every code at the corner
    widths, heights, readings = sweep(folder, vddrf)

    # keep the code whose WMON reading is nearest 75 ps, as the production trim does
    code = trim.nearest_code(readings, signed=True)
    print(f"width_ps = {widths[code] * 1e12:.2f}")
    print(f"code = {code}")
    print(f"monotonic = {int(trim.is_monotonic(widths))}")
    print(f"max_step_ps = {trim.max_step(widths) * 1e12:.2f}")
    print(f"wmon_mv = {trim.monitor_mv(readings[code], vddrf):.4f}")
    print(f"wmon_monotonic = {int(trim.is_monotonic(readings, signed=True))}")
    print(f"fwhm_code = {trim.nearest_code(widths)}")
    print(f"width_code0_ps = {widths[0] * 1e12:.2f}")
    print(f"width_code15_ps = {widths[-1] * 1e12:.2f}")
    print(f"gate_height_v = {heights[code]:.4f}")

    # record the cost
    print(f"transients = {trim.CODES + 1}")
    print(f"core_minutes = {bench.core_minutes():.3f}")


if __name__ == "__main__":
    main()
