"""Block figures of the pulse model"""

import re
from pathlib import Path

import numpy as np

from . import bench, model, trim, waveform

CORE_NAMES = ["v(g)", "v(vssrf_chip)", "v(xcore.xfixed.xn)", "v(xcore.xtuned.xn)", "v(xcore.a)", "v(xcore.b)"]
CELLS = ("fixed", "tuned")
GRID_STEP = 0.5e-12


def gate_codes(folder, vddrf):
    """Per-code figures of the core-alone run: FWHM and WMON reading at G, and the pulse at G against VSSRF.

    Returns a list of 16 dicts, one per code, as gate_code gives them.
    """
    return [gate_code(folder, code, vddrf) for code in range(trim.CODES)]


def gate_code(folder, code, vddrf):
    """Figures of one code of the core-alone run, from its file gate_CODE.

    Returns a dict with width (FWHM of v(G), 0 for no pulse) and reading
    (the WMON width of G against VSSRF, the rest of the tester period taken
    at G's idle level, since the run is shorter) in s, height (V), the
    separation of the A and B edges (s) and the records t, vgs, xn_fixed
    and xn_tuned.
    """
    waves = waveform.read_wrdata(Path(folder) / f"gate_{code}", CORE_NAMES)

    # resample, since the baselines are medians of the samples and the run steps unevenly
    uniform = {name: waveform.uniform(t, y, GRID_STEP) for name, (t, y) in waves.items()}
    t, v_g = uniform["v(g)"]
    width, height = trim.gate_width(t, v_g)
    return {
        "width": width,
        "height": height,
        "reading": trim.monitor_width_idle(t, v_g, uniform["v(vssrf_chip)"][1], vddrf),
        "separation": edge_separation(*uniform["v(xcore.a)"], uniform["v(xcore.b)"][1]),
        "t": t,
        "vgs": v_g - uniform["v(vssrf_chip)"][1],
        "xn_fixed": uniform["v(xcore.xfixed.xn)"][1],
        "xn_tuned": uniform["v(xcore.xtuned.xn)"][1],
    }


def edge_separation(t, a, b):
    """Time from the last rise of A to the last rise of B, each through half its own swing (s).

    A starts the pulse at the edge gate and B ends it, so this is the width
    that the two delay cells ask for, whether or not the gate and buffer
    can make it. It is negative where B rises first.
    """
    t, a, b = (np.asarray(x, float) for x in (t, a, b))
    if t.ndim != 1 or t.shape != a.shape or t.shape != b.shape or len(t) < 3 or np.any(np.diff(t) <= 0):
        raise ValueError("garbled edge records")
    _finite_records(t, a, b)
    times = []
    for name, v in (("A", a), ("B", b)):
        level = (np.max(v) + np.min(v)) / 2
        rising = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
        if np.ptp(v) < 0.1 or len(rising) == 0:
            raise ValueError(f"{name} never rises")
        k = rising[-1]
        times.append(t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))
    return float(times[1] - times[0])


def mismatch_header(text, seed):
    """The corner header as one mismatch sample, drawn with seed.

    Each .lib section whose file also holds SECTION_mismatch is replaced by
    it, as the kit's MOS, resistor, capacitor and HBT sections are, and the
    seed replaces the one in the .option line. Raises ValueError when no
    section has a mismatch twin.
    """
    if seed != int(seed) or seed < 1:
        raise ValueError(f"seed {seed} is not a whole number from 1 up")
    lines, switched, seeded = [], 0, False
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            path, section = words[1].strip("'\""), words[2]
            try:
                library = Path(path).read_text(errors="replace")
            except OSError as error:
                raise ValueError(f"can't read the model library {path}: {error}") from error
            if re.search(rf"^\s*\.lib\s+{re.escape(section)}_mismatch\s*$", library, re.I | re.M):
                line = f"{words[0]} {words[1]} {section}_mismatch"
                switched += 1
        elif words and words[0].lower() == ".option" and re.search(r"\bseed\s*=", line, re.I):
            line = re.sub(r"\bseed\s*=\s*\S+", f"seed={int(seed)}", line, flags=re.I)
            seeded = True
        lines.append(line)
    if not switched:
        raise ValueError("no model section of the corner header has a mismatch twin")
    if not seeded:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines)


def driver_table(path):
    """The driver's DC table as a model.Driver, from wrdata of -Id and Vgs over a nested sweep.

    The inner sweep is Vds, which each row's first column holds, and the
    outer one Vgs.
    """
    data = _numbers(path, 4)
    Vds_all, current, Vgs_all = data[:, 0], -data[:, 1], data[:, 3]
    restarts = np.nonzero(np.diff(Vds_all) < 0)[0] + 1
    count = restarts[0] if len(restarts) else len(Vds_all)
    if count < 4 or len(Vds_all) % count:
        raise ValueError(f"{path}: the sweep is not a regular grid")
    rows = len(Vds_all) // count
    Vds = Vds_all[:count]
    Vgs = Vgs_all.reshape(rows, count)
    if np.max(np.abs(Vds_all.reshape(rows, count) - Vds)) > 1e-9 or np.max(np.ptp(Vgs, axis=1)) > 1e-6:
        raise ValueError(f"{path}: the sweep is not a regular grid")
    return model.Driver(Vgs[:, 0], Vds, current.reshape(rows, count))


def transimpedance(path):
    """Frequency (Hz) and the responses [V(drain) / I, V(out) / I] from wrdata of v(out) and the drain voltage."""
    data = _numbers(path, 6)
    f = data[:, 0]
    if np.any(data[:, 3] != f):
        raise ValueError(f"{path}: the two vectors have different frequencies")
    return f, np.array([data[:, 4] + 1j * data[:, 5], data[:, 1] + 1j * data[:, 2]])


def trip_point(path, vdd):
    """Detector input at which its output crosses vdd / 2 while the input rises, from a DC sweep (V)."""
    data = _numbers(path, 4)
    v_in, v_out = data[:, 0], data[:, 1] - data[:, 3]
    below = np.nonzero((v_out[:-1] >= vdd / 2) & (v_out[1:] < vdd / 2))[0]
    if len(below) != 1:
        raise ValueError(f"{path}: the detector output crosses vdd / 2 {len(below)} times, not once")
    k = below[0]
    return float(v_in[k] + (vdd / 2 - v_out[k]) / (v_out[k + 1] - v_out[k]) * (v_in[k + 1] - v_in[k]))


def charge_time(t, v, V_trip):
    """Time t_c that a node, charged at its slope through the trip point, takes from its low level to V_trip.

    The low level is the node's lowest value before it first rises through
    the trip point, and t_c = (V_trip - low) / slope.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = np.nonzero((v[:-1] < V_trip) & (v[1:] >= V_trip))[0]
    if len(above) == 0:
        raise ValueError(f"the node never rises through {V_trip:.3f} V")
    k = above[0]
    low = float(np.min(v[:k + 1]))
    slope = (v[k + 1] - v[k]) / (t[k + 1] - t[k])
    if not (low < V_trip and slope > 0):
        raise ValueError("the node does not charge towards its trip point")
    return (V_trip - low) / slope


def noise_spectra(path):
    """Frequency (Hz), total and per-device output noise densities of an ascii rawfile of a noise plot.

    Devices are the vectors onoise_NAME that also have generator vectors
    onoise_NAME_*; NAME is the device path, for example n.xdac.xr18.nr1.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"can't read {path}: {error}") from error
    match = re.search(r"No\. Variables:\s*(\d+)\s*No\. Points:\s*(\d+).*?Variables:\n(.*?)Values:\n(.*)", text, re.S)
    if not match:
        raise ValueError(f"{path} is not an ascii rawfile")
    count, points = int(match[1]), int(match[2])
    names = [line.split()[1] for line in match[3].strip().split("\n")]
    try:
        values = np.array(match[4].split(), float)
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if len(names) != count or values.size != points * (count + 1) or points < 2:
        raise ValueError(f"{path} is cut short")
    values = values.reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path} holds a value that is not finite")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, values[:, index])
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise ValueError(f"{path} has no frequency or onoise_spectrum")
    devices = {name[len("onoise_"):]: column for name, column in columns.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"
               and any(other.startswith(name + "_") for other in columns)}
    return columns["frequency"], columns["onoise_spectrum"], devices


def device_kinds(deck_text, devices):
    """The kind of each noise device path: a kit device's model name, or the SPICE element's letter.

    Kit devices are compact models inside a subcircuit, so their paths
    read n.INSTANCE...INSTANCE.NAME, and the subcircuits of the deck that
    ran give the model that the last instance calls.
    """
    cells = bench.subcircuits(deck_text)
    kinds = {}
    for path in devices:
        letter, *parts = path.split(".")
        if letter != "n":
            kinds[path] = f"element {path[0]}"
            continue
        cell = ""
        for part in parts[:-1]:
            cell = cells.get(cell, {}).get(part)
            if cell is None:
                break
        kinds[path] = cell or "unknown"
    return kinds


def drain_rest(log_text):
    """Drain voltage against VSSRF at rest, printed by the AC deck's operating point (V)."""
    match = re.search(r"^drain_rest\s*=\s*(\S+)", log_text, re.M)
    if not match:
        raise ValueError("no drain_rest in the AC log")
    value = float(match[1])
    if not np.isfinite(value):
        raise ValueError(f"drain_rest of {value}")
    return value


def currents(log_text):
    """Currents i(vhold_fixed) and i(vhold_tuned) printed at the operating point, in A."""
    found = {}
    for cell in CELLS:
        match = re.search(rf"^i\(vhold_{cell}\)\s*=\s*(\S+)", log_text, re.M)
        if not match:
            raise ValueError(f"no operating current of the {cell} cell in the noise log")
        found[cell] = float(match[1])
    return found


def _finite_records(*records):
    if not all(np.all(np.isfinite(record)) for record in records):
        raise ValueError("a record holds a value that is not finite")


def _numbers(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"can't read {path}: {error}") from error
    if data.shape[1] != columns or len(data) < 4:
        raise ValueError(f"{path} has {data.shape[1]} columns and {len(data)} rows, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return data
