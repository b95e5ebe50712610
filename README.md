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

All figures come from transistor schematics in the sign-off run of this revision (`make signoff`); the bench is named beside each row. Rows marked open are on the pending list.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Pulse width after the WMON trim | 75 +/- 6 ps | 76.6 ps | 83.7 ps, open | 84.1 ps, open | 76.1 ps | trim |
| Pulse width, 16 mismatch samples | 75 +/- 6 ps | 74.2 to 76.5 ps | | | | trim |
| Largest step between codes | 10 ps | 3.2 ps | 30.8 ps, open | 7.5 ps | 3.1 ps | trim |
| Monotonic | yes | yes | yes | yes | yes | trim |
| Output amplitude | 0.8 Vpp | 1.047 V | 0.810 V | 0.856 V | 1.211 V | pulse |
| -10 dB bandwidth | 4 GHz | 6.14 GHz | 6.02 GHz | 6.52 GHz | 3.93 GHz, open | pulse |
| OOK margin under the mask, 16 Mb/s | 2 dB | 6.94 dB | 9.39 dB | 9.68 dB | 5.13 dB | pulse |
| Energy per pulse at 100 MHz | 20 pJ at tt | 11.8 pJ | | | | pulse |
| OOK symbols sent wrongly | 0 | 0 | 0 | 0 | 0 | ook |
| Largest voltage across a driver device | 1.5 V | 1.30 V | 1.14 V | 1.23 V | 1.58 V, open | pulse |
| Model amplitude against transistors | 10% | not built | | | | model |
| Logic testbench, reset test, flow | 0 failures, slack 0 | not built | | | | logic, flow |

The stretch goals are missed at tt: 1.047 Vpp against 1.2 V, and 11.8 pJ against 10 pJ.

Every figure above comes from transistor schematics with estimated wire loads. The core is not drawn yet, so no figure comes from an extracted layout, although the specification asks for the extracted core on several rows. The datasheet (`doc/datasheet.rst`) has the pin table, the trim procedure and the curves; `doc/architecture.rst` describes the blocks.

## Getting started

You need the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Python 3 with venv, and the `signoff` command. `signoff` is the project's sign-off tool: it runs the benches at every corner and holds each figure to the specification, and only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures that are all on the pending list (`signoff/pending`). This revision ends `SIGNOFF OPEN`, so it is not signed off.

Run the whole circuit at typical and plot its pulse and spectrum (into `build/demo/`):

    make demo

Run the tests and the whole sign-off, as CI does (about 16 minutes on 8 cores, 106 core-minutes):

    make test

Other targets: `make netlist` (xschem netlists of the leaf schematics), `make sim BENCH=pulse CORNER=ss_hot` (one bench at one corner; block benches such as `width_monitor` and `supply_order` run the same way), `make signoff`, `make plots` (the datasheet curves from the last sign-off run) and `make area`. `make test` installs numpy, scipy, matplotlib and pytest into `.venv` from PyPI.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | Leaf schematics |
| spice | pulse_core, biedgepulser and the inductor model inductor_q10 |
| benches | Whole-circuit benches (trim, pulse, ook) and block benches in `block/` |
| python/biedgepulser | Measurements, trim search, OOK spectrum and plots |
| signoff | Sign-off configuration, the locked limits and the pending list |
| doc | Datasheet, design review, design notes and plots |
| tests | pytest suite and its cases |

Open items, unmet rows included, are listed in `signoff/pending`, which CI prints.
