"""Running the project's decks from a command bench"""

import concurrent.futures
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from . import measure, trim, waveform

PROBE = re.compile(r"(?<![\w.@])(x\w*(?:\.[\w#]+)+)", re.I)
# falling edge and end of the single pulse of benches/one_pulse.spice, trim.sp and width.sp
# The widest code at ss_hot ends about 2.3 ns after the falling edge, behind the routed logic.
ONE_PULSE_FALL = 8.8e-9
ONE_PULSE_STOP = 11.8e-9
VSSRF = "v(vssrf)"

# steps of the single-pulse runs around the gate pulse that a coarse run finds
# The coarse run takes the widest code, so its rise and fall bound the pulse at every code.
# The delay cells' charge ahead of the pulse also sets its width, so breakpoints every
# 4 ps run for 0.28 ns ahead of the fine window and every 16 ps from 0.7 ns after the
# falling edge up to there. With 16 ps all the way the width at code 0 moved by 0.3 ps
# at ss_hot, and with no breakpoints there by 1 ps at tt.
LOCATE_CODE = 15
CHARGE_START = 0.7e-9
CHARGE_SPACING = 16e-12
EDGE_LEAD = 0.28e-9
EDGE_SPACING = 4e-12
WINDOW_BEFORE = 0.07e-9
WINDOW_AFTER = 0.1e-9
WINDOW_GUARD = 0.03e-9

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|is not available|could not find|unable to open|undefined parameter", re.I | re.M)


def subcircuits(text, folder="."):
    """The instances of every subcircuit in a deck, as {cell: {instance: cell}}, with the top level under "".

    Included files are read where they stand, and a cell keeps its first
    definition, as in ngspice. Names are in lower case.
    """
    cells, seen = {}, set()

    def read(text, folder):
        inside, kept, control = "", True, False
        for line in re.sub(r"\n\s*\+", " ", text).split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            first = words[0].lower()
            if first == ".control":
                control = True
            elif first == ".endc":
                control = False
            elif control:
                continue
            elif first == ".include" and len(words) > 1:
                path = (Path(folder) / words[1].strip("'\"")).resolve()
                # ngspice reports a missing file itself
                if path not in seen and path.is_file():
                    seen.add(path)
                    read(path.read_text(), path.parent)
            elif first == ".subckt" and len(words) > 1:
                inside, kept = words[1].lower(), words[1].lower() not in cells
                cells.setdefault(inside, {})
            elif first == ".ends":
                inside, kept = "", True
            elif first[0] == "x" and kept:
                nodes = [word for word in words[1:] if "=" not in word]
                if nodes:
                    cells.setdefault(inside, {})[first] = nodes[-1].lower()

    read(text, folder)
    return cells


def flat_probes(text, cells):
    """The text with each probe that passes through a flattened cell renamed as signoff names its nets.

    A cell is taken as flattened where the netlist defines it with no
    instance of a cell of the deck's own and without the instance that the
    probe goes through. The rest of the path is then joined with underscores,
    so xdut.xcore.xdriver.mid becomes xdut.xcore.xdriver_mid once pulse_core
    is extracted.
    """
    flat = {name for name, inner in cells.items() if name and not set(inner.values()) & set(cells)}

    def rename(match):
        parts = match[1].split(".")
        cell = ""
        for depth, part in enumerate(parts[:-1]):
            if part.lower() in cells.get(cell, {}):
                cell = cells[cell][part.lower()]
            elif cell in flat:
                return ".".join(parts[:depth] + ["_".join(parts[depth:])])
            else:
                break
        return match[1]

    return PROBE.sub(rename, text)


def compose(deck, params=None, header=None, netlist=None, extra=()):
    """A runnable deck: the kit header and cell netlists first, includes made absolute, parameters last.

    The header's own .param lines are repeated after the body, so that a
    corner's parameters override the defaults a deck keeps for runs by hand.

    header and netlist default to $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Lines in
    extra go in ahead of the control block. Probes of inner nets follow the
    view of each cell in the netlist (see flat_probes).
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
    includes = [f'.include "{header}"', f'.include "{netlist}"']

    # name inner nets of extracted cells as the netlist does
    cells = subcircuits("\n".join(includes + body))
    body = [line if line.lstrip().lower().startswith(".include") else flat_probes(line, cells) for line in body]
    return "\n".join([lines[0], *includes, *body, *corner, *parameters, ".end", ""])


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


def run_many(runs, workers=4):
    """Run several (text, folder, name) decks at once, each on one thread in its own folder.

    Returns their logs in the order given, and raises the first failure.
    """
    runs = list(runs)
    if not runs or workers < 1:
        raise ValueError(f"{len(runs)} runs on {workers} workers")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, text, folder, name) for text, folder, name in runs]
        return [future.result() for future in futures]


def core_minutes():
    """CPU time of every ngspice run so far; each runs on one thread."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def one_pulse_gate(path, gate):
    """(t, v(G), v(VSSRF)) from wrdata of the gate and VSSRF in a single-pulse run."""
    waves = waveform.read_wrdata(path, [gate, VSSRF])
    t, v = waves[gate]
    t_rail, rail = waves[VSSRF]
    if not np.array_equal(t, t_rail):
        raise ValueError(f"{path}: the gate and VSSRF have different times")
    return t, v, rail


def one_pulse_reading(t, v, rail, vddrf):
    """WMON width of a single-pulse run, over the tester period that ends with the run."""
    return trim.monitor_width(t, v, rail, vddrf, ONE_PULSE_STOP - trim.TESTER_PERIOD)


def locate_one_pulse(folder, deck, gate):
    """Fine-step window (start, stop) of the single-pulse runs, from one coarse run at the widest code.

    The gate rises with the fixed cell at every code and falls last at the
    widest code, so the window runs from WINDOW_BEFORE ahead of that run's
    half-height rise to WINDOW_AFTER behind its fall.
    """
    run(compose(deck, {"code": LOCATE_CODE}), Path(folder) / "locate", "width")
    t, v, _ = one_pulse_gate(Path(folder) / "locate" / "gate", gate)
    if trim.gate_width(t, v)[0] == 0:
        raise ValueError(f"no gate pulse at code {LOCATE_CODE}, so no code can be trimmed")
    rise, fall = measure.half_height_edges(t, v)
    window = (rise - WINDOW_BEFORE, fall + WINDOW_AFTER)
    print(f"code {LOCATE_CODE:2d} with coarse steps: gate from {(rise - ONE_PULSE_FALL) * 1e9:.3f} to "
          f"{(fall - ONE_PULSE_FALL) * 1e9:.3f} ns after the falling edge", flush=True)
    return window


def check_window(t, v, window, guard=WINDOW_GUARD):
    """Raise ValueError unless the gate pulse crosses its half height at least guard inside the window.

    A code whose pulse dies in the gate and buffer has no edges to hold,
    so it passes.
    """
    if trim.gate_width(t, v)[0] == 0:
        return
    rise, fall = measure.half_height_edges(t, v)
    start, stop = window
    if rise - guard < start or fall + guard > stop:
        raise ValueError(f"the gate pulse from {rise * 1e9:.4f} to {fall * 1e9:.4f} ns is not held "
                         f"{guard * 1e12:.0f} ps inside the fine window from {start * 1e9:.4f} to {stop * 1e9:.4f} ns")


def trim_search(folder, deck, gate, vddrf):
    """Trim as the tester does, by bisection on the WMON reading, one short transient per code.

    A coarse run first places the fine steps (locate_one_pulse). Returns
    (code, FWHM at the driver gate there, number of transients, delay from
    the falling clock edge of the single-pulse stimulus to the gate's peak).
    """
    folder = Path(folder)
    window = locate_one_pulse(folder, deck, gate)
    gates = {}

    def reading(code):
        text = compose(deck, {"code": code}, extra=one_pulse_marks(window))
        run(text, folder / f"width_{code}", "width")
        t, v, rail = one_pulse_gate(folder / f"width_{code}" / "gate", gate)
        check_window(t, v, window)
        gates[code] = t, v
        width = one_pulse_reading(t, v, rail, vddrf)
        print(f"code {code:2d}: WMON {trim.monitor_mv(width, vddrf):.3f} mV ({width * 1e12:.1f} ps)", flush=True)
        return width

    code, _, seen = trim.bisect_code(reading)
    t, v = gates[code]
    return code, trim.gate_width(t, v)[0], len(seen) + 1, float(t[np.argmax(v)]) - ONE_PULSE_FALL


def run_trimmed(deck, width_deck, gate, names, extra=()):
    """Trim by WMON bisection, then run the deck once at that code in $SIGNOFF_DIR.

    extra holds lines for the deck, or a function that makes them from the
    delay of the gate pulse after its falling clock edge at the kept code.
    Returns (code, FWHM at the driver gate, transients run, {name: (t, y)} of the run).
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    code, width, transients, delay = trim_search(folder, width_deck, gate, float(os.environ["SIGNOFF_VDD_RF"]))
    print(f"trimmed code {code} ({width * 1e12:.1f} ps), {transients} short transients, "
          f"gate peak {delay * 1e9:.3f} ns after the falling clock edge")
    if callable(extra):
        extra = extra(delay)
    name = Path(deck).stem
    run(compose(deck, {"code": code}, extra=extra), folder / name, name)
    return code, width, transients + 1, waveform.read_wrdata(folder / name / name, names)


def breakpoints(windows, spacing=1.6e-12):
    """A marker source with a breakpoint every spacing inside each (start, stop) window, in s.

    ngspice lands on every breakpoint and halves its step after one, so 1.6 ps
    of spacing keeps the step under 1 ps there, while a long run can take large
    steps in between. A window given as (start, stop, spacing) takes its own
    spacing.
    """
    points = ["0 0"]
    for window in windows:
        start, stop, step = (*window, spacing) if len(window) == 2 else window
        if not 0 < start < stop or not step > 0 or float(points[-1].split()[0]) >= start:
            raise ValueError(f"breakpoint window {start:g} to {stop:g} s is out of order")
        count = int(round((stop - start) / step))
        points += [f"{start + index * step:.6e} {index % 2}" for index in range(count + 1)]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return ["* breakpoints that hold the step short around each pulse",
            "Vmark mark 0 PWL(" + rows[0], *[f"+ {row}" for row in rows[1:]], "+ )", "Rmark mark 0 1k"]


def one_pulse_marks(window):
    """Breakpoints of a single-pulse run: under 1 ps over the window (start, stop), coarser ahead of it.

    Every 4 ps for EDGE_LEAD ahead of the window, and every 16 ps from
    CHARGE_START after the falling edge up to there. The window must lie
    between the falling edge and the end of the run.
    """
    start, stop = window
    if not ONE_PULSE_FALL + EDGE_LEAD < start < stop < ONE_PULSE_STOP:
        raise ValueError(f"fine window from {start:g} to {stop:g} s is outside the single pulse's run")
    edge = (start - EDGE_LEAD, start - EDGE_SPACING, EDGE_SPACING)
    charge = (ONE_PULSE_FALL + CHARGE_START, edge[0] - CHARGE_SPACING, CHARGE_SPACING)
    return breakpoints(([charge] if charge[1] - charge[0] > CHARGE_SPACING else []) + [edge, (start, stop)])
