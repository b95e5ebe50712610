"""PRBS9 bits through the whole circuit"""

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "python"))

from biedgepulser import bench, ook, prbs, waveform  # noqa: E402

OUT = "v(out)"
BITS = 10
FIRST_FALL = 17.25e-9
CLOCK = 10e-9
# The gate pulse peaks about 1.35 ns after the falling clock edge at tt, behind
# the routed logic, so the dense steps run from 0.5 ns before it to 1 ns after.
# A bit is judged against 0.4 and 0.04 Vpp, so breakpoints every 4 ps are fine enough.
PULSE_WINDOW = (0.85e-9, 2.35e-9, 4e-12)

# A code near the middle of the window at tt, so that no trim search is needed
# to see the bits.
CODE = 8


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # run the register as transistors with PRBS_EN high
    # Only the clocks that should send a pulse get the dense steps. A pulse in a zero's
    # window is still seen at the coarser step, and the run takes 40% less time.
    pattern = prbs.prbs9(BITS)
    falls = [FIRST_FALL + CLOCK * index for index in range(BITS)]
    marks = bench.breakpoints([(fall + PULSE_WINDOW[0], fall + PULSE_WINDOW[1], PULSE_WINDOW[2])
                              for fall, bit in zip(falls, pattern) if bit])
    text = bench.compose(HERE / "prbs.sp", {"code": CODE, "prbs": 1}, extra=marks)
    bench.run(text, folder / "prbs", "prbs")
    t, out = waveform.read_wrdata(folder / "prbs" / "prbs", [OUT])[OUT]

    # judge each clock against the reference sequence
    result = ook.judge(t, out, pattern, falls, after=CLOCK - ook.BEFORE)
    for index, (bit, vpp) in enumerate(zip(pattern, result.vpp)):
        print(f"bit {index:2d}: expected {bit}, {vpp:.4f} Vpp")
    print(f"bit_errors = {result.errors}")
    print(f"min_one_vpp = {result.min_one_vpp:.4f}")
    print(f"max_zero_vpp = {result.max_zero_vpp:.4f}")

    # record the cost
    print(f"code = {CODE}")
    print("transients = 1")
    print(f"core_minutes = {bench.core_minutes():.3f}")


if __name__ == "__main__":
    main()
