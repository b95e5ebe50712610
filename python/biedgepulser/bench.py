"""Running the project's decks from a command bench"""

import os
import re
import resource
import subprocess
from pathlib import Path

from . import trim, waveform

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|is not available|could not find|unable to open|undefined parameter", re.I | re.M)


def compose(deck, params=None, header=None, netlist=None, extra=()):
    """A runnable deck: the kit header and cell netlists first, includes made absolute, parameters last.

    The header's own .param lines are repeated after the body, so that a
    corner's parameters override the defaults a deck keeps for runs by hand.

    header and netlist default to $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Lines in
    extra go in ahead of the control block.
    """
    deck = Path(deck).resolve()
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ValueError("no SIGNOFF_HEADER or SIGNOFF_NETLIST; run this bench through signoff")
    lines = deck.read_text().split("\n")
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{deck}: a deck starts with its title line")

    # make includes absolute
    body = []
    for line in lines[1:]:
        match = re.match(r"""(\s*\.include\s+)['"]?([^'"\s]+)['"]?\s*$""", line, re.I)
        if match:
            line = f'{match[1]}"{(deck.parent / match[2]).resolve()}"'
        if line.strip().lower() == ".end":
            break
        if line.strip().lower() == ".control":
            body.extend(extra)
            extra = ()
        body.append(line)
    if extra:
        raise ValueError(f"{deck}: no .control line to put the extra lines ahead of")

    # repeat the corner's parameters after the deck's defaults, since the last .param wins
    try:
        corner = [line for line in Path(header).read_text().split("\n") if line.lower().startswith(".param")]
    except OSError as error:
        raise ValueError(f"can't read the corner header {header}: {error}") from error
    parameters = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body, *corner, *parameters, ".end", ""])


def run(text, folder, name):
    """Run one deck in its own folder; raise RuntimeError with the offending lines when it fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    print(f"ngspice {folder.name}/{name}.sp", flush=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line.strip() for line in log.split("\n") if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        shown = "; ".join(failures[:3]) or f"exit code {done.returncode}"
        raise RuntimeError(f"{folder / name}.sp failed: {shown}")
    return log


def core_minutes():
    """CPU time of every ngspice run so far; each runs on one thread."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def trim_search(folder, deck, gate, vddrf):
    """Trim as the tester does, by bisection on the WMON reading, one short transient per code.

    Returns (code, FWHM at the driver gate there, number of transients).
    """
    folder = Path(folder)
    gates = {}

    def reading(code):
        text = compose(deck, {"code": code})
        run(text, folder / f"width_{code}", "width")
        gates[code] = waveform.read_wrdata(folder / f"width_{code}" / "gate", [gate])[gate]
        width = trim.monitor_width(*gates[code], vddrf)
        print(f"code {code:2d}: WMON {trim.monitor_mv(width, vddrf):.3f} mV ({width * 1e12:.1f} ps)", flush=True)
        return width

    code, _, seen = trim.bisect_code(reading)
    return code, trim.gate_width(*gates[code])[0], len(seen)


def run_trimmed(deck, width_deck, gate, names, extra=()):
    """Trim by WMON bisection, then run the deck once at that code in $SIGNOFF_DIR.

    Returns (code, FWHM at the driver gate, transients run, {name: (t, y)} of the run).
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    code, width, transients = trim_search(folder, width_deck, gate, float(os.environ["SIGNOFF_VDD_RF"]))
    print(f"trimmed code {code} ({width * 1e12:.1f} ps), {transients} short transients")
    name = Path(deck).stem
    run(compose(deck, {"code": code}, extra=extra), folder / name, name)
    return code, width, transients + 1, waveform.read_wrdata(folder / name / name, names)


def breakpoints(windows, spacing=1.6e-12):
    """A marker source with a breakpoint every spacing inside each (start, stop) window, in s.

    ngspice lands on every breakpoint and halves its step after one, so 1.6 ps
    of spacing keeps the step under 1 ps there, while a long run can take large
    steps in between.
    """
    points = ["0 0"]
    for start, stop in windows:
        if not 0 < start < stop or float(points[-1].split()[0]) >= start:
            raise ValueError(f"breakpoint window {start:g} to {stop:g} s is out of order")
        count = int(round((stop - start) / spacing))
        points += [f"{start + index * spacing:.6e} {index % 2}" for index in range(count + 1)]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return ["* breakpoints that hold the step under 1 ps around each pulse",
            "Vmark mark 0 PWL(" + rows[0], *[f"+ {row}" for row in rows[1:]], "+ )", "Rmark mark 0 1k"]
