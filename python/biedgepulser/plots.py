"""Datasheet curves from a sign-off or sim run"""

import argparse
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import datasheet, measure, model, records, spectrum, trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CORNERS = datasheet.CORNERS
SIZE = (6, 3.2)
DPI = 100
OOK_RATE = 16e6
KINDS = ("pulse", "spectrum", "trim", "model")


def pulse_bench():
    """The pulse bench's module, for its measured period and probe names."""
    spec = importlib.util.spec_from_file_location("pulse_bench", ROOT / "benches" / "pulse.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def one_pulse(t, gate, period):
    """Indices of the period's samples, after checking that the gate pulses exactly once inside it."""
    t, gate = np.asarray(t, float), np.asarray(gate, float)
    inside = np.nonzero((t >= period[0]) & (t <= period[1]))[0]
    if len(inside) < 3 or t[0] > period[0] or t[-1] < period[1]:
        raise ValueError(f"the record from {t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns does not hold the period "
                         f"{period[0] * 1e9:.2f} to {period[1] * 1e9:.2f} ns")
    level = (np.max(gate) + np.min(gate)) / 2
    piece = gate[inside]
    rises = np.count_nonzero((piece[:-1] < level) & (piece[1:] >= level))
    if rises != 1:
        raise ValueError(f"the gate rises {rises} times in the period {period[0] * 1e9:.2f} to "
                         f"{period[1] * 1e9:.2f} ns, not once; give the bench's period with --period")
    return inside


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def _corner_folders(run, bench, corners=CORNERS):
    folders = {corner: Path(run) / "spec" / bench / corner for corner in corners}
    folders = {corner: folder for corner, folder in folders.items() if folder.is_dir()}
    if not folders:
        raise ValueError(f"no {bench} bench under {Path(run) / 'spec'}")
    return folders


def pulse_records(run, period, names):
    """Output and gate of the measured period at each corner, as {corner: (t, out, gate)}."""
    found = {}
    for corner, folder in _corner_folders(run, "pulse").items():
        waves = datasheet.read_beside_deck(folder / "pulse" / "pulse")
        t, gate = waves[names["gate"]]
        inside = one_pulse(t, gate, period)
        found[corner] = t[inside], waves[names["out"]][1][inside], gate[inside]
    return found


def plot_pulses(records_by_corner, view, path):
    """Output and driver gate at the kept code, one trace per corner, each from its gate's half rise."""
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    for corner, (t, out, gate) in records_by_corner.items():
        start = model.gate_figures(t, gate)["t_0"]
        left.plot((t - start) * 1e9, out, lw=0.9, label=corner)
        right.plot((t - start) * 1e9, gate, lw=0.9, label=corner)
    for axis, title in ((left, "OUT into 50 ohm"), (right, "driver gate")):
        axis.set_xlim(-0.2, 1.3)
        axis.set_xlabel("time from the gate's half rise (ns)", fontsize=8)
        axis.set_title(title, fontsize=9)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    left.set_ylabel("V", fontsize=8)
    right.legend(fontsize=7)
    figure.suptitle(f"Pulse at the kept code, {view} core", fontsize=10)
    _save(figure, path)


def plot_spectrum(t, out, corner, view, path, rate=OOK_RATE):
    """OOK lines at the rate against the mask, from one period of the output."""
    lines = np.arange(np.ceil(0.5e9 / rate), np.floor(14e9 / rate) + 1) * rate
    power = model.ook_psd_dbm(lines, measure.fourier(t, out, lines), rate)
    mask = spectrum.mask_dbm_per_mhz(lines)
    worst = int(np.argmin(mask - power))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(lines / 1e9, power, lw=0.8, label=f"OOK at {rate / 1e6:g} Mb/s, 1 MHz RBW")
    axis.plot(lines / 1e9, mask, color="k", lw=1.2, label="mask")
    axis.plot(lines[worst] / 1e9, power[worst], "o", ms=4, color="C3",
              label=f"least margin {mask[worst] - power[worst]:.2f} dB")
    axis.set_ylim(-110, -30)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dBm in 1 MHz")
    axis.set_title(f"OOK spectrum at {corner}, model on the {view} core's pulse", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower center", fontsize=8)
    _save(figure, path)


def trim_widths(folder):
    """FWHM at the driver gate of every code from one corner's trim sweep, in s."""
    widths = []
    for code in range(trim.CODES):
        waves = datasheet.read_beside_deck(folder / "trim" / f"gate_{code}")
        if "v(xdut.gate)" not in waves:
            raise ValueError(f"{folder / 'trim'} gate_{code} holds no v(xdut.gate), only {sorted(waves)}")
        widths.append(trim.gate_width(*waves["v(xdut.gate)"])[0])
    return widths


def plot_trim(widths_by_corner, codes, view, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for index, (corner, widths) in enumerate(widths_by_corner.items()):
        ps = np.array(widths) * 1e12
        axis.plot(range(trim.CODES), ps, marker="o", ms=3, lw=0.9, color=f"C{index}", label=corner)
        axis.plot(codes[corner], ps[codes[corner]], "s", ms=7, mfc="none", color=f"C{index}")
    axis.axhspan(69, 81, color="g", alpha=0.15, label="75 +/- 6 ps")
    axis.set_xlabel("TRIM code (square: kept code)")
    axis.set_ylabel("FWHM at the driver gate (ps)")
    axis.set_title(f"Trim curves, {view} core", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    _save(figure, path)


def plot_model(summaries, pulses, view, path):
    """Model and transistor Vpp at each corner, and both output pulses at tt where they are given."""
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    corners = [corner for corner in CORNERS if corner in summaries]
    x = np.arange(len(corners))
    left.bar(x - 0.2, [summaries[corner]["vpp"] for corner in corners], 0.4, label="model")
    left.bar(x + 0.2, [summaries[corner]["vpp_transistor"] for corner in corners], 0.4, label="transistors")
    left.axhline(0.8, color="k", lw=0.8)
    left.set_xticks(x, corners, fontsize=8)
    left.set_ylabel("Vpp (V)", fontsize=8)
    left.set_title("Vpp at the kept code", fontsize=9)
    left.legend(fontsize=7)
    left.tick_params(labelsize=8)
    if pulses:
        for label, (t, g) in pulses.items():
            right.plot(t * 1e9, g, lw=0.9, label=label)
        right.set_xlim(-0.2, 1.3)
        right.set_xlabel("time from the gate's half rise (ns)", fontsize=8)
        right.set_title("OUT at tt", fontsize=9)
        right.legend(fontsize=7)
        right.tick_params(labelsize=8)
        right.grid(alpha=0.3)
    else:
        right.axis("off")
    figure.suptitle(f"Model against the transistors on the {view} core", fontsize=10)
    _save(figure, path)


def model_pulses(folder):
    """The model's output at tt rebuilt from its block files, and the transistors' from the same bench."""
    pulse, summary = records.rebuild(folder)
    waves = datasheet.read_beside_deck(folder / "pulse" / "pulse")
    t, out = waves["v(out)"]
    gate = waves["v(xdut.gate)"][1] - waves["v(vssrf)"][1]
    keep = t >= t[int(np.argmax(gate))] - 1e-9
    start = model.gate_figures(t[keep], gate[keep])["t_0"]
    model_start = model.gate_figures(pulse["t"], pulse["v_g"])["t_0"]
    return {f"model, {pulse['Vpp']:.3f} Vpp": (pulse["t"] - model_start, pulse["g"]),
            f"transistors, {summary['vpp_transistor']:.3f} Vpp": (t[keep] - start, out[keep])}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="plots", description="datasheet curves from a sign-off or sim run")
    parser.add_argument("--run", default="build/signoff/biedgepulser", help="run folder of the whole circuit")
    parser.add_argument("--model-run", help="run folder of the model bench, by default the run's own")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--only", default=",".join(KINDS), help=f"plots to make, from {','.join(KINDS)}")
    parser.add_argument("--period", nargs=2, type=float, metavar=("START", "STOP"),
                        help="measured period of the pulse bench in ns, by default the bench's own")
    parser.add_argument("--corner", help="corner of the spectrum, by default the one with the least mask margin")
    options = parser.parse_args(arguments)
    kinds = options.only.split(",")
    if not set(kinds) <= set(KINDS):
        raise SystemExit(f"plots: --only takes {','.join(KINDS)}")

    try:
        run, out = Path(options.run), Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        bench = pulse_bench()
        period = tuple(value * 1e-9 for value in options.period) if options.period else bench.PERIOD
        names = {"out": bench.OUT, "gate": bench.GATE}

        # pulses and the spectrum at the corner of least margin
        if "pulse" in kinds or "spectrum" in kinds:
            view = datasheet.core_view(run)
            print(f"pulse bench of {run}, period {period[0] * 1e9:g} to {period[1] * 1e9:g} ns", flush=True)
            found = pulse_records(run, period, names)
            if "pulse" in kinds:
                plot_pulses(found, view, out / "pulse_corners.png")
            if "spectrum" in kinds:
                corner = options.corner
                if corner is None:
                    values, _ = datasheet.read_values(run / "spec" / "values.csv")
                    corner = datasheet.least_corner(values.get("spectrum", {}))
                if corner not in found:
                    raise ValueError(f"no pulse bench at {corner}")
                t, output, _ = found[corner]
                plot_spectrum(t, output, corner, view, out / "spectrum_worst.png")

        # trim curves with the kept codes
        if "trim" in kinds:
            view = datasheet.core_view(run)
            widths, codes = {}, {}
            for corner, folder in _corner_folders(run, "trim").items():
                print(f"trim sweep at {corner}", flush=True)
                widths[corner] = trim_widths(folder)
                codes[corner] = int(datasheet.read_log(folder / "command.log")["code"])
            plot_trim(widths, codes, view, out / "trim_corners.png")

        # model against the transistors
        if "model" in kinds:
            model_run = Path(options.model_run) if options.model_run else run
            view = datasheet.core_view(model_run)
            summaries = {corner: datasheet.read_json(folder / "model.json")
                         for corner, folder in _corner_folders(model_run, "model").items()}
            pulses = {}
            if "tt" in summaries:
                print("rebuilding the model at tt", flush=True)
                pulses = model_pulses(model_run / "spec" / "model" / "tt")
            plot_model(summaries, pulses, view, out / "model.png")
    except (ValueError, KeyError) as error:
        raise SystemExit(f"plots: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
