"""Capacitor area of the schematics"""

import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def _number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([munp]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE[match[2]]


def _instances(netlist, model):
    """(words, {parameter: value}) of every X instance of the model."""
    for line in netlist.split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("x") or model not in [word.lower() for word in words]:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise ValueError(f"{model} without w or l: {line.strip()}")
        yield words, values


def mim_um2(netlist):
    """Sum of w x l x m over the cap_cmim instances of one netlist, in um2."""
    return sum(_number(values["w"]) * _number(values["l"]) * _number(values.get("m", "1")) * 1e12
               for _, values in _instances(netlist, "cap_cmim"))


def mos_cap_um2(netlist):
    """Gate area w x l x m of the MOS capacitors (drain on source) of one netlist, in um2."""
    total = 0.0
    for model in MOS:
        for words, values in _instances(netlist, model):
            drain, source = words[1], words[3]
            if drain.lower() == source.lower():
                total += _number(values["w"]) * _number(values["l"]) * _number(values.get("m", "1")) * 1e12
    return total


def main(paths):
    mim = mos = 0.0
    for path in paths:
        text = Path(path).read_text()
        mim += mim_um2(text)
        mos += mos_cap_um2(text)
        print(f"{Path(path).stem}: {mim_um2(text):.0f} um2 of MIM, {mos_cap_um2(text):.0f} um2 of MOS capacitor gate")
    print(f"mim_total_mm2 = {mim / 1e6:.4f}")
    print(f"mos_cap_total_mm2 = {mos / 1e6:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
