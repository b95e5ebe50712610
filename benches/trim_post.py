"""Pulse width for every trim code, trimmed as a tester does"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from biedgepulser import trim, waveform  # noqa: E402

GATE = "v(xdut.gate)"


def elapsed_seconds(log):
    found = re.findall(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)", log.read_text(errors="replace"))
    if not found:
        raise SystemExit(f"{log}: ngspice printed no elapsed time")
    return float(found[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddrf = float(os.environ["SIGNOFF_VDD_RF"])

    # measure every code at the gate and at the monitor pin
    widths, heights, readings = [], [], []
    for code in range(trim.CODES):
        t, v = waveform.read_wrdata(folder / f"gate_{code}", [GATE])[GATE]
        width, height = trim.gate_width(t, v)
        widths.append(width)
        heights.append(height)
        readings.append(trim.monitor_width(t, v, vddrf))
        print(f"code {code:2d}: FWHM {width * 1e12:6.1f} ps, height {height:.3f} V, "
              f"WMON {trim.monitor_mv(readings[-1], vddrf):6.3f} mV ({readings[-1] * 1e12:6.1f} ps)")

    # keep the code whose WMON reading is nearest 75 ps, as the production trim does
    code = trim.nearest_code(readings)
    print(f"width_ps = {widths[code] * 1e12:.2f}")
    print(f"code = {code}")
    print(f"monotonic = {int(trim.is_monotonic(widths))}")
    print(f"max_step_ps = {trim.max_step(widths) * 1e12:.2f}")
    print(f"wmon_mv = {trim.monitor_mv(readings[code], vddrf):.4f}")
    print(f"wmon_monotonic = {int(trim.is_monotonic(readings))}")
    print(f"fwhm_code = {trim.nearest_code(widths)}")
    print(f"width_code0_ps = {widths[0] * 1e12:.2f}")
    print(f"width_code15_ps = {widths[-1] * 1e12:.2f}")
    print(f"gate_height_v = {heights[code]:.4f}")

    # record the cost
    print(f"transients = {trim.CODES}")
    print(f"core_minutes = {elapsed_seconds(folder / 'run.log') / 60:.3f}")


if __name__ == "__main__":
    main()
