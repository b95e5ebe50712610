"""OOK symbols through the whole circuit"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "python"))

from biedgepulser import bench, ook  # noqa: E402

GATE = "v(xdut.gate)"
OUT = "v(out)"
PATTERN = [1, 0, 1, 1, 0, 0, 1, 0]
FIRST_FALL = 95.95e-9
SYMBOL = 62.5e-9
# dense steps around each pulse, from the gate pulse's delay at the kept code
# A symbol is judged against 0.4 and 0.04 Vpp, so breakpoints every 4 ps are fine enough.
WINDOW_BEFORE = 0.3e-9
WINDOW_AFTER = 0.8e-9
WINDOW_SPACING = 4e-12


def main():
    # trim, then send the symbols with dense steps around every pulse
    falls = [FIRST_FALL + SYMBOL * index for index in range(len(PATTERN))]
    def marks(delay):
        return bench.breakpoints([(fall + delay - WINDOW_BEFORE, fall + delay + WINDOW_AFTER, WINDOW_SPACING)
                                  for fall in falls])

    code, _, transients, waves = bench.run_trimmed(HERE / "ook.sp", HERE / "width.sp", GATE, [OUT, "v(vddrf)"], marks)
    t, out = waves[OUT]

    # judge each symbol window
    result = ook.judge(t, out, PATTERN, falls)
    for index, (bit, vpp) in enumerate(zip(PATTERN, result.vpp)):
        print(f"symbol {index}: sent {bit}, {vpp:.4f} Vpp")
    print(f"symbol_errors = {result.errors}")
    print(f"min_one_vpp = {result.min_one_vpp:.4f}")
    print(f"max_zero_vpp = {result.max_zero_vpp:.4f}")

    # record the trim and the cost
    print(f"code = {code}")
    print(f"transients = {transients}")
    print(f"core_minutes = {bench.core_minutes():.3f}")


if __name__ == "__main__":
    main()
