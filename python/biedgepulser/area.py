"""MIM capacitor area of the schematics"""

import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def _number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([munp]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE[match[2]]


def mim_um2(netlist):
    """Sum of w x l x m over the cap_cmim instances of one netlist, in um2."""
    total = 0.0
    for line in netlist.split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("x") or "cap_cmim" not in [word.lower() for word in words]:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise ValueError(f"cap_cmim without w or l: {line.strip()}")
        total += _number(values["w"]) * _number(values["l"]) * _number(values.get("m", "1")) * 1e12
    return total


def main(paths):
    total = 0.0
    for path in paths:
        area = mim_um2(Path(path).read_text())
        total += area
        print(f"{Path(path).stem}: {area:.0f} um2 of MIM")
    print(f"mim_total_mm2 = {total / 1e6:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
