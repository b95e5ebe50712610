"""Pulse model from block figures against the whole circuit"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "python"))

# hold numpy to one thread, as every ngspice run is, so that a corner takes one core
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402

from biedgepulser import bench, blocks, measure, model, spectrum, trim, waveform  # noqa: E402

DECKS = HERE / "model"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
PULSE_NAMES = ["v(out)", "v(xdut.gate)", "v(xdut.drain)", "v(vssrf)", "v(clk)"]
OOK_RATE = 16e6
FIT_TOLERANCE = 0.01
LOCATE_STOPS = (12e-9, 24e-9, 48e-9, 96e-9)

# core sweep
# The run keeps a 20 ps step before the falling clock edge. Breakpoints every 16 ps then follow
# the cells as they charge and switch, every 4 ps the A and B edges from 330 ps before the gate's
# rise, and every 1.6 ps hold the step under 1 ps from 80 ps before that rise to 300 ps after it.
# Without the finer breakpoints on the A and B edges the widths at ss_hot came out up to 0.5 ps narrower.
CLOCK_START = 0.2e-9
CORE_STEP = "20p"
CELL_SPACING = 16e-12
EDGE_SPACING = 4e-12
EDGE_START = -0.33e-9
GATE_WINDOW = (-0.08e-9, 0.3e-9)

# mismatch samples of the core alone at the kept code
# A sample whose pulse is under RUNT_FRACTION of the nominal height at that code is a runt.
MISMATCH_SEEDS = range(1, 9)
RUNT_FRACTION = 0.9
MISMATCH_DRAWS = 4000

# independent ngspice runs of one step, each on one thread in its own folder
PARALLEL_RUNS = 4
MISMATCH_SEED = 1

# The extraction names net A after the edge gate's input and net B after the tuned cell's output.
EXTRACTED_EDGES = {"xcore.a": "xcore.xgate_a", "xcore.b": "xcore.xtuned_outn"}


def noise_shares(text, f, devices, I_L, t_c):
    """Share of the jitter variance from each kind of device, by its model name."""
    kinds = blocks.device_kinds(text, devices)
    variance = {}
    for path, density in devices.items():
        if np.any(density > 0):
            part = model.edge_jitter(f, density, I_L, t_c) ** 2
            variance[kinds[path]] = variance.get(kinds[path], 0.0) + part
    total = sum(variance.values())
    if not total > 0:
        raise ValueError("no device makes noise in the .noise run")
    return {kind: value / total for kind, value in variance.items()}


def locate_pulse(folder, vdd, vddrf):
    """The whole circuit's one pulse from short runs with a coarse step at the middle code.

    Returns the time of the gate's peak, the clock's high phase before the
    falling edge that sent it, the delay from that edge to the peak, and
    the runs taken.
    """
    for runs, stop in enumerate(LOCATE_STOPS, start=1):
        text = bench.compose(DECKS / "one_pulse.sp", {"code": 8, "stop": f"{stop * 1e9:g}n", "step": "20p"})
        bench.run(text, folder / "locate", "pulse")
        waves = waveform.read_wrdata(folder / "locate" / "pulse", PULSE_NAMES)
        t, gate = waves["v(xdut.gate)"]
        rising = np.nonzero((gate[:-1] < vddrf / 2) & (gate[1:] >= vddrf / 2))[0]
        if len(rising) > 1:
            raise ValueError(f"the whole circuit sends {len(rising)} pulses, not one")
        if len(rising) == 1 and t[-1] - t[rising[0]] > 1e-9:
            break
        print(f"no whole pulse in {stop * 1e9:g} ns, running longer", flush=True)
    else:
        raise ValueError(f"no gate pulse within {LOCATE_STOPS[-1] * 1e9:g} ns")
    t_pulse = float(t[int(np.argmax(gate))])

    # take the clock's last high phase before the pulse
    clock = waves["v(clk)"][1]
    crossings = {}
    for name, up in (("rise", True), ("fall", False)):
        above = clock >= vdd / 2
        edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == up) & (t[1:] < t_pulse))[0]
        if len(edges) == 0:
            raise ValueError(f"no {name} of the clock before the pulse")
        crossings[name] = edges
    fall = crossings["fall"][-1]
    earlier = crossings["rise"][crossings["rise"] < fall]
    if len(earlier) == 0:
        raise ValueError("no rising clock edge before the one that sends the pulse")
    t_fall, t_rise = float(t[fall]), float(t[earlier[-1]])
    return t_pulse, t_fall - t_rise, t_pulse - t_fall, runs


def core_deck(parameters, header=None, extra=()):
    """core_codes.sp composed for this corner, with the A and B probes named as the core's view names them."""
    text = bench.compose(DECKS / "core_codes.sp", parameters, header=header, extra=[f'.include "{STDCELL}"', *extra])
    if "xgate" not in bench.subcircuits(text).get("pulse_core", {}):
        for probe, net in EXTRACTED_EDGES.items():
            text = re.sub(rf"(?<![\w.]){re.escape(probe)}(?![\w.])", net, text)
    return text


def core_windows(folder, parameters, fall):
    """Breakpoint windows of the core sweep, placed from a coarse run of the core at the middle code.

    The gate's rising edge comes from the fixed cell, so it is the same at
    every code. Returns the windows and the gate's half-rise time.
    """
    code = trim.CODES // 2
    coarse = {**parameters, "first_code": code, "last_code": code, "max_step": CORE_STEP}
    bench.run(core_deck(coarse), folder / "core_locate", "core")
    waves = waveform.read_wrdata(folder / "core_locate" / f"gate_{code}", blocks.CORE_NAMES)
    t, v_g = waves["v(g)"]
    t_0 = model.gate_figures(t, v_g - waves["v(vssrf_chip)"][1])["t_0"]
    edges, start, stop = t_0 + EDGE_START, t_0 + GATE_WINDOW[0], t_0 + GATE_WINDOW[1]
    windows = [(fall, edges - CELL_SPACING, CELL_SPACING), (edges, start - EDGE_SPACING, EDGE_SPACING), (start, stop)]
    return windows, t_0


def mismatch_spread(folder, parameters, windows, code, nominal, vddrf):
    """Spread of the width at one code over mismatch samples of the core alone, at the bench's corner.

    Each sample is the corner header with the kit's mismatch sections and
    its own seed. A sample with a full-height pulse is offset by its gate
    FWHM less the nominal one. A runt or a missing pulse is offset by its
    A-to-B edge separation less the nominal one, since the gate and buffer
    cannot show that width. Returns sigma_tau, the samples and their core-minutes.
    """
    start = bench.core_minutes()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    except (KeyError, OSError) as error:
        raise ValueError(f"can't read the corner header: {error}") from error
    runs = []
    for seed in MISMATCH_SEEDS:
        sample = (folder / "mismatch" / f"seed_{seed}").resolve()
        sample.mkdir(parents=True, exist_ok=True)
        (sample / "header.spice").write_text(blocks.mismatch_header(header, seed))
        text = core_deck({**parameters, "first_code": code, "last_code": code}, header=str(sample / "header.spice"),
                         extra=bench.breakpoints(windows))
        runs.append((text, sample, "core"))
    bench.run_many(runs, PARALLEL_RUNS)

    samples = []
    for seed, (_, sample, _) in zip(MISMATCH_SEEDS, runs):
        figures = blocks.gate_code(sample, code, vddrf)

        # offset by the gate FWHM where the pulse is whole, else by the edges
        if figures["width"] == 0:
            kind = "no pulse"
        elif figures["height"] < RUNT_FRACTION * nominal["height"]:
            kind = "runt"
        else:
            kind = "full"
        if kind == "full":
            offset = figures["width"] - nominal["width"]
        else:
            offset = figures["separation"] - nominal["separation"]
        samples.append({"seed": seed, "kind": kind, "offset": offset,
                        **{name: figures[name] for name in ("width", "height", "reading", "separation")}})
        print(f"mismatch seed {seed}: {kind:8s} FWHM {figures['width'] * 1e12:6.1f} ps, "
              f"height {figures['height']:.3f} V, A to B {figures['separation'] * 1e12:6.1f} ps, "
              f"offset {offset * 1e12:+6.1f} ps", flush=True)
    sigma_tau = model.width_spread([sample["offset"] for sample in samples])
    return sigma_tau, samples, bench.core_minutes() - start


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, timeout=10)
    except OSError:
        return "unknown"
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddrf = float(os.environ["SIGNOFF_VDD_RF"])
    transients = 0

    # find the whole circuit's pulse and the clock phase that precedes it
    t_pulse, high, delay, runs = locate_pulse(folder, vdd, vddrf)
    transients += runs
    print(f"whole circuit: clock high for {high * 1e9:.3f} ns, gate peak {delay * 1e9:.3f} ns after the falling edge")

    # find the core's gate pulse with that clock
    parameters = {"rise": f"{CLOCK_START * 1e9:.4f}n", "high": f"{high * 1e9:.4f}n",
                  "after": f"{(delay + 0.35e-9) * 1e9:.4f}n"}
    fall = CLOCK_START + high
    windows, t_0 = core_windows(folder, parameters, fall)
    transients += 1
    print(f"core alone: gate rises {(t_0 - fall) * 1e9:.3f} ns after the falling edge")

    # run the core alone at every code, the step under 1 ps only around its gate pulse
    # Each code is its own transient after a reset, so the codes run in groups at once.
    groups = np.array_split(range(trim.CODES), PARALLEL_RUNS)
    runs = [(core_deck({**parameters, "max_step": CORE_STEP, "first_code": group[0], "last_code": group[-1]},
                       extra=bench.breakpoints(windows)), folder / "core" / f"codes_{group[0]}_{group[-1]}", "core")
            for group in groups]
    bench.run_many(runs, PARALLEL_RUNS)
    for group, (_, part, _) in zip(groups, runs):
        for code in group:
            shutil.copyfile(part / f"gate_{code}", folder / "core" / f"gate_{code}")
    transients += trim.CODES
    codes = blocks.gate_codes(folder / "core", vddrf)
    for code, figures in enumerate(codes):
        print(f"code {code:2d}: FWHM {figures['width'] * 1e12:6.1f} ps, WMON {figures['reading'] * 1e12:6.1f} ps")

    # keep the code whose WMON reading is nearest 75 ps, as the tester does
    code = trim.nearest_code([figures["reading"] for figures in codes], signed=True)
    widths = [figures["width"] for figures in codes]
    gate = model.gate_figures(codes[code]["t"], codes[code]["vgs"])
    print(f"gate at code {code}: tau {gate['tau'] * 1e12:.2f} ps, t_r {gate['t_r'] * 1e12:.2f} ps, "
          f"t_f {gate['t_f'] * 1e12:.2f} ps, A_peak {gate['A_peak']:.4f} V, S / tau {gate['S'] / gate['tau']:.4f} V")

    # take the spread of the width at the kept code from mismatch samples at this corner
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    seeds = f"seeds {MISMATCH_SEEDS[0]} to {MISMATCH_SEEDS[-1]}"
    print(f"mismatch samples of the core alone at code {code}, {seeds}: nominal FWHM "
          f"{codes[code]['width'] * 1e12:.1f} ps, A to B {codes[code]['separation'] * 1e12:.1f} ps, "
          f"runt under {RUNT_FRACTION * codes[code]['height']:.3f} V", flush=True)
    sigma_tau, samples, sample_minutes = mismatch_spread(folder, {**parameters, "max_step": CORE_STEP}, windows,
                                                         code, codes[code], vddrf)
    transients += len(samples)
    short = sum(sample["kind"] != "full" for sample in samples)
    print(f"mismatch spread at code {code}: sigma_tau {sigma_tau * 1e12:.2f} ps from {len(samples)} samples, "
          f"{short} of them offset by their edges for a runt or no pulse, {sample_minutes:.3f} core-minutes")

    # add trim quantisation and mismatch
    _, error, half_step = model.trim_quantisation(widths)
    readings = [figures["reading"] for figures in codes]
    kept = model.trimmed_widths(widths, sigma_tau, MISMATCH_DRAWS, MISMATCH_SEED, readings=readings)
    inside = np.mean(np.abs(kept - trim.TARGET) <= 6e-12)
    print(f"trim quantisation: width error {error * 1e12:+.2f} ps at code {code}, half step {half_step * 1e12:.2f} ps")
    print(f"trim yield: sigma {sigma_tau * 1e12:.2f} ps before trim (from {len(samples)} mismatch samples of the "
          f"core alone at code {code} at {corner}, {seeds}); after trim sigma {np.std(kept) * 1e12:.2f} ps, "
          f"{inside * 100:.1f} % within 75 +/- 6 ps ({MISMATCH_DRAWS} draws, seed {MISMATCH_SEED})")

    # find each detector's trip point at that code
    bench.run(bench.compose(DECKS / "cell_trip.sp", {"code": code}), folder / "trip", "trip")
    trips = {cell: blocks.trip_point(folder / "trip" / f"trip_{cell}", vdd) for cell in blocks.CELLS}

    # estimate the edge jitter of each delay cell from .noise at its trip point
    parameters = {"code": code, **{f"trip_{cell}": f"{trips[cell]:.6f}" for cell in blocks.CELLS}}
    text = bench.compose(DECKS / "cell_noise.sp", parameters)
    I_L = blocks.currents(bench.run(text, folder / "noise", "noise"))
    sigma_edge = {}
    for cell in blocks.CELLS:
        t_c = blocks.charge_time(codes[code]["t"], codes[code][f"xn_{cell}"], trips[cell])
        f, S_i, devices = blocks.noise_spectra(folder / "noise" / f"noise_{cell}.raw")
        sigma_edge[cell] = model.edge_jitter(f, S_i, I_L[cell], t_c)
        shares = noise_shares(text, f, devices, I_L[cell], t_c)
        for kind in ("sg13_lv_pmos", "sg13_lv_nmos", "rppd"):
            if not shares.get(kind, 0) > 0:
                raise ValueError(f"no {kind} device makes noise in the {cell} cell's .noise run")
        listed = ", ".join(f"{kind} {share * 100:.2f} %" for kind, share in sorted(shares.items()) if share >= 1e-4)
        print(f"{cell} cell: trip {trips[cell]:.4f} V, I_L {I_L[cell] * 1e6:.2f} uA, t_c {t_c * 1e12:.1f} ps, "
              f"edge jitter {sigma_edge[cell] * 1e15:.0f} fs (estimate; noise from {listed})")
    sigma_tau_jitter = float(np.hypot(sigma_edge["fixed"], sigma_edge["tuned"]))
    sigma_t = sigma_tau_jitter / 2
    print(f"jitter estimate from .noise: pulse position {sigma_t * 1e15:.0f} fs, "
          f"width {sigma_tau_jitter * 1e15:.0f} fs")

    # measure the driver in place and the filter from its drain
    bench.run(bench.compose(DECKS / "driver_dc.sp", {"code": code}), folder / "driver", "driver")
    driver = blocks.driver_table(folder / "driver" / "driver_id")
    log = bench.run(bench.compose(DECKS / "filter_ac.sp", {"code": code}), folder / "filter", "filter")
    V_0 = blocks.drain_rest(log)
    f, Z = blocks.transimpedance(folder / "filter" / "filter_ac")
    fit = model.vector_fit(f, Z)
    fit_error = float(np.max(np.abs(fit(f) - Z) / np.max(np.abs(Z), axis=1)[:, None]))
    print(f"filter: {len(fit.p)} poles, largest fit error {fit_error * 100:.4f} % of the peak, "
          f"drain at rest {V_0:.4f} V")
    if fit_error > FIT_TOLERANCE:
        raise ValueError(f"the rational fit misses the AC record by {fit_error * 100:.2f} %")

    # build the output pulse from the block figures
    pulse = model.output_pulse(gate, driver, fit, V_0)
    peak_height = model.output_pulse(gate, driver, fit, V_0, height="peak")
    lines = OOK_RATE * np.arange(np.ceil(0.5e9 / OOK_RATE), np.floor(30e9 / OOK_RATE) + 1)
    psd = model.ook_psd_dbm(lines, measure.fourier(pulse["t"], pulse["g"], lines), OOK_RATE, sigma_t=sigma_t)
    margin = spectrum.mask_dbm_per_mhz(lines) - psd

    # run the whole circuit once at the kept code, the step under 1 ps around its pulse
    windows = [(t_pulse - 1.3e-9, t_pulse + 1.2e-9)]
    parameters = {"code": code, "stop": f"{(t_pulse + 2.5e-9) * 1e9:.4f}n", "step": "20p"}
    text = bench.compose(DECKS / "one_pulse.sp", parameters, extra=bench.breakpoints(windows))
    bench.run(text, folder / "pulse", "pulse")
    transients += 1
    waves = waveform.read_wrdata(folder / "pulse" / "pulse", PULSE_NAMES)
    t, out = waves["v(out)"]
    keep = t >= t_pulse - 1e-9
    vpp_transistor = measure.peak_to_peak(t[keep], out[keep])
    drain = waves["v(xdut.drain)"][1] - waves["v(vssrf)"][1]
    whole_gate = model.gate_figures(t[keep], (waves["v(xdut.gate)"][1] - waves["v(vssrf)"][1])[keep])

    # compare
    print(f"drain: model {np.min(pulse['v_d']):.4f} to {np.max(pulse['v_d']):.4f} V, "
          f"transistors {np.min(drain[keep]):.4f} to {np.max(drain[keep]):.4f} V")
    print(f"driver peak current, model: {np.max(pulse['p']) * 1e3:.2f} mA")
    print(f"gate in the whole circuit: tau {whole_gate['tau'] * 1e12:.2f} ps, "
          f"S / tau {whole_gate['S'] / whole_gate['tau']:.4f} V")
    print(f"model with the peak gate height: {peak_height['Vpp']:.4f} V")
    print(f"model OOK margin under the mask at 16 Mb/s: {np.min(margin):.2f} dB at "
          f"{lines[np.argmin(margin)] / 1e9:.3f} GHz")
    error_pct = abs(pulse["Vpp"] - vpp_transistor) / vpp_transistor * 100

    # keep the figures for the records too long for CI
    summary = {
        "corner": corner, "commit": commit(), "vdd": vdd, "vdd_rf": vddrf,
        "V_0": V_0,
        "code": code, "widths": widths, "readings": readings, "gate": gate,
        "trips": trips, "I_L": I_L, "sigma_edge": sigma_edge, "sigma_t": sigma_t,
        "sigma_tau_mismatch": sigma_tau, "mismatch_samples": samples,
        "vpp": pulse["Vpp"], "vpp_transistor": vpp_transistor,
    }
    (folder / "model.json").write_text(json.dumps(summary, indent=1) + "\n")

    print(f"vpp = {pulse['Vpp']:.4f}")
    print(f"vpp_transistor = {vpp_transistor:.4f}")
    print(f"vpp_error_pct = {error_pct:.3f}")
    print(f"jitter_fs_estimate = {sigma_t * 1e15:.1f}")
    if np.isfinite(np.min(margin)):
        print(f"mask_margin_db_model = {np.min(margin):.2f}")
    print(f"code = {code}")
    print(f"sigma_tau_ps = {sigma_tau * 1e12:.2f}")
    print(f"trim_yield_pct_model = {inside * 100:.1f}")
    print(f"mismatch_core_minutes = {sample_minutes:.3f}")
    print(f"transients = {transients}")
    print(f"core_minutes = {bench.core_minutes():.3f}")


if __name__ == "__main__":
    main()
