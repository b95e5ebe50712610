"""Fold the parallel fingers that Magic merged into kit devices with ng fingers."""

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TOTALS = ("w", "ad", "as", "pd", "ps")
HIERARCHICAL = re.compile(r"(?<![\w.=#])([A-Za-z_][\w#]*(?:\.[\w#]+)+)")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def fold(line):
    # The kit's MOS take W, areas and perimeters as totals over ng fingers,
    # while Magic gives one finger's values and a count M.
    words = line.split()
    count = next((int(word[2:]) for word in words if word.upper().startswith("M=")), 1)
    folded = []
    for word in words:
        key, _, value = word.partition("=")
        if key.upper() == "M":
            continue
        if count > 1 and key in TOTALS:
            word = f"{key}={number(value) * count:.6g}"
        folded.append(word)
    if count > 1:
        folded.append(f"ng={count}")
    return " ".join(folded)


def underscore(line, names):
    # Magic joins the path of a flattened net with dots (Xfixed.XN), while a
    # probe of an extracted cell names it with underscores (xfixed_xn).
    if line.startswith("*"):
        return line
    renamed = HIERARCHICAL.sub(lambda match: match[1].replace(".", "_"), line)
    for old, new in zip(line.split()[1:], renamed.split()[1:]):
        if "=" not in old and names.setdefault(new.lower(), old) != old:
            raise ValueError(f"{old} and {names[new.lower()]} both become {new}")
    return renamed


def main(source, target):
    devices = fingers = 0
    lines = []
    joined = set()
    names = {}
    for line in open(source):
        line = re.sub(r"\s*\$.*", "", line.rstrip("\n"))
        line = re.sub(r"^\.subckt pulse_core_flat ", ".subckt pulse_core ", line)
        line = underscore(line, names)
        words = line.split()
        if re.match(r"X\S* .* sg13_lv_[np]mos ", line):
            line = fold(line)
            devices += 1
            fingers += int(re.search(r" ng=(\d+)", line)[1]) if " ng=" in line else 1
        if words and words[0][0] == "X":
            joined.update(word for word in words[1:-1] if "=" not in word)
        elif words and words[0] == ".subckt":
            joined.update(words[2:])
        lines.append(line)

    # Tie nodes that only capacitors reach, the bodies of the rppd segments,
    # to VSS through 1e15 ohm, or ngspice finds no operating point.
    floating = sorted({word for line in lines if line.startswith("C") for word in line.split()[1:3]} - joined)
    ties = [f"Rfloat{n} {node} VSS 1e15" for n, node in enumerate(floating)]
    end = lines.index(".ends")
    lines[end:end] = ties
    open(target, "w").write("\n".join(lines) + "\n")
    print(f"fold_fingers: {devices} MOS devices with {fingers} fingers and {len(ties)} floating nodes in {target}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
