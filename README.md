# biedgepulser

biedgepulser is a hard IP block in IHP SG13G2 that makes impulse-radio UWB pulses for the 3.1 to 10.6 GHz band by filtered edge combination. A falling clock edge, enabled by an OOK data bit, runs through two matched differential delay cells. A two-transistor A-and-not-B gate turns the difference of their delays into a baseband pulse of 75 ps, trimmed by a 4-bit code. A two-stage buffer carries the pulse to one cascoded NMOS driver, whose current excites a third-order Bessel bandpass filter, so the output into 50 ohm is the filter's impulse response. It uses sg13_lv devices only and runs from 1.08 to 1.32 V over -40 to 85 C. The technique is that of "A 9-pJ/Pulse 1.42-Vpp OOK CMOS UWB Pulse Generator for the 3.1-10.6-GHz FCC Band" (Bourdel et al., Sections II and III).

```
CLK ────┐                              ┌─ delay_cell, fixed (VFIX) ── A ─┐
DATA ───┼─ ook_gate ── GCLK ─ splitter ┤                                  ├─ edge_gate ─ pulse_buffer ─ driver ─ bessel_filter ─ OUT
RST_N ──┤                              └─ delay_cell, tuned (VTUNE) ─ B ─┘                                             (50 ohm)
PRBS_EN ┘
TRIM[3:0] ── trim_dac ── VTUNE, VFIX            driver gate ── width_monitor ── WMON
```

## Results

The whole-circuit figures come from transistor schematics with estimated wire loads, in the sign-off run of this revision (`make signoff`, which runs `signoff run` on both configurations); the bench is named beside each row. The core (pulse_core) is drawn and passes its own sign-off, but the whole circuit still simulates it as a schematic, because on the extracted core no trim code reaches 75 ps yet. The extracted figures below come from the core's own configuration (`signoff/pulse_core.toml`) and from one hand run of the trim bench at tt on the extracted core. Rows marked open are on the pending list.

| Row | Limit | View | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| Pulse width after the WMON trim | 75 +/- 6 ps | schematic | 75.4 ps | 73.9 ps | 72.4 ps | 74.8 ps | trim |
| | | extracted core | 89.0 ps at code 0, open | not run | not run | not run | trim, by hand |
| Pulse width, 16 mismatch samples | 75 +/- 6 ps | schematic | 72.8 to 76.1 ps | | | | trim |
| Largest step between codes | 10 ps | schematic | 3.7 ps | 6.4 ps | 7.9 ps | 2.7 ps | trim |
| | | extracted core | 4.6 ps | not run | not run | not run | trim, by hand |
| Monotonic | yes | schematic | yes | yes | yes | yes | trim |
| Output amplitude | 0.8 Vpp | schematic | 1.457 V | 0.817 V | 0.871 V | 1.869 V | pulse |
| -10 dB bandwidth | 4 GHz | schematic | 7.84 GHz | 8.48 GHz | 8.66 GHz | 7.47 GHz | pulse |
| OOK margin under the mask, 16 Mb/s | 2 dB | schematic | 6.56 dB | 9.91 dB | 8.90 dB | 5.40 dB | pulse |
| Energy per pulse at 100 MHz | 20 pJ at tt | schematic | 15.6 pJ | | | | pulse |
| OOK symbols sent wrongly | 0 | schematic | 0 | 0 | 0 | 0 | ook |
| PRBS9 bits sent wrongly, first 20 | 0 | schematic | 0 | | | | prbs |
| Largest voltage across a driver device, bulk included | 1.5 V | schematic | 1.26 V | 1.14 V | 1.16 V | 1.46 V | pulse |
| Core pulse width at fixed VFIX and VTUNE | 45 to 320 ps | extracted core | 118.3 ps | 240.5 ps | 241.3 ps | 55.9 ps | core |
| | | schematic | 76.5 ps | 159.5 ps | 158.7 ps | 29.7 ps | core, `--schematic` |
| Core DRC errors, LVS | 0, match | extracted core | 0, match | | | | pulse_core |
| Model amplitude against transistors | 10% | | not built | | | | model |
| Logic testbench, reset test, flow | 0 failures, slack 0 | | not built | | | | logic, flow |

The amplitude stretch goal is met at tt (1.457 Vpp against 1.2 V), and the energy stretch goal is missed (15.6 pJ against 10 pJ). The amplitude at ss_hot has only 2% of margin on the schematic. The step row is also missed at one corner crossing (ss MOS with bcs passives, 21.9 ps), which `doc/crossings.rst` records with the other crossings.

The datasheet (`doc/datasheet.rst`) has the pin table, the trim procedure and the curves; `doc/architecture.rst` describes the blocks, `doc/layout.rst` the drawn core, and `doc/design_review.rst` every reviewed case with the run that covers it.

## Getting started

You need the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Magic, netgen, KLayout with its Python module in `$PYTHON_EXE`, Python 3 with venv, and the `signoff` command. `signoff` is the project's sign-off tool: it runs the benches at every corner and holds each figure to the specification, and only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures that are all on the pending list (`signoff/pending`). In this revision `signoff run signoff/pulse_core.toml` (the drawn core alone) ends `SIGNOFF PASS`, and `signoff run signoff/biedgepulser.toml` (the whole circuit) ends `SIGNOFF OPEN`, so the block is not signed off.

Run the whole circuit at typical and plot its pulse and spectrum (into `build/demo/`):

    make demo

Run the tests and the whole sign-off, as CI does (26 minutes on 8 cores and 93 core-minutes in a clean clone, of which the benches took 81 core-minutes and the planted PRBS9 fault 8 minutes):

    make test

Other targets: `make netlist` (xschem netlists of the leaf schematics), `make sim BENCH=pulse CORNER=ss_hot` (one whole-circuit bench at one corner), `make block BENCH=block_output CORNER=ss_bcs_cold` (a block bench or a corner crossing, from `benches/blocks.toml`), `make layout` (the core in Magic), `make pex` (its extraction with parallel fingers merged), `make layout-plot`, `make signoff`, `make plots` (the datasheet curves from the last sign-off run), `make area` and `make benchmark`. `make test` installs numpy, scipy, matplotlib and pytest into `.venv` from PyPI; the layout targets need Magic and KLayout's Python module in `$PYTHON_EXE`.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | Leaf schematics |
| spice | pulse_core, biedgepulser, the inductor model inductor_q10 and the idle PRBS9 register |
| layout | Magic script of pulse_core, its extraction and finger folding |
| benches | Whole-circuit benches (trim, pulse, ook, prbs), the core bench, block benches in `block/` and their configuration `blocks.toml` |
| python/biedgepulser | Measurements, trim search, OOK spectrum and plots |
| signoff | Sign-off configuration, the locked limits and the pending list |
| doc | Datasheet, design review, design notes and plots |
| tests | pytest suite and its cases |

Open items, unmet rows included, are listed in `signoff/pending`, which CI prints.
