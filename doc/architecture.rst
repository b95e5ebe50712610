Architecture
============

biedgepulser makes one UWB pulse for each falling edge of CLK whose OOK bit is
1. The gated clock is split into a differential pair of edges that runs through
two matched delay cells, one biased from VFIX and one from VTUNE. Both cells
end in output tapers, so their A and B edges arrive at full strength at a
two-transistor gate that makes Y = A and not B. Y crosses a two-stage buffer on
VDDRF to the gate of one cascoded NMOS driver. The driver's current pulse
excites a third-order Bessel bandpass filter, and the filter's impulse
response leaves through OUT into 50 ohm. A 4-bit rppd string DAC sets VTUNE,
and the driver gate is averaged onto the test pin WMON, from which a tester
trims the pulse width.

::

   CLK ────┐                              ┌─ delay_cell (VFIX) ── A ─┐
   DATA ───┼─ ook_gate ── GCLK ─ splitter ┤                          ├─ edge_gate ─ Y ─ pulse_buffer ─ G ─ driver ─ bessel_filter ─ OUT
   RST_N ──┤                              └─ delay_cell (VTUNE) ─ B ─┘                                  │
   PRBS_EN ┘                                                                                            └─ width_monitor ─ WMON
   TRIM[3:0] ── trim_dac ── VTUNE, VFIX

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - CLK
     - input
     - core
     - Pulse clock, up to 100 MHz. A pulse leaves on a falling edge whose OOK
       bit is 1.
   * - DATA
     - input
     - core
     - OOK bit, taken on the rising edge of CLK before the falling edge it
       enables.
   * - RST_N
     - input
     - core
     - Reset. While it is low no new bit is taken, and a 1 already taken still
       leaves on its falling edge.
   * - PRBS_EN
     - input
     - core
     - Replaces DATA by an internal PRBS9 (x^9 + x^5 + 1, seed 100000000 as
       Q9 down to Q1, so Q9 leaves first). Low in every transistor bench but
       the prbs bench.
   * - TRIM3 to TRIM0
     - input
     - core
     - Static pulse-width code, 0 narrowest and 15 widest.
   * - OUT
     - output
     - RF
     - Pulse into 50 ohm returned to the board ground.
   * - WMON
     - output
     - RF
     - Driver gate voltage averaged over the clock period, for the production
       trim. About 9 mV for 75 ps at 100 MHz and 1.2 V.
   * - VDD, VSS
     - supply
     - core
     - 1.08 to 1.32 V for the logic, splitter, delay cells, gate and DAC.
   * - VDDRF, VSSRF
     - supply
     - RF
     - 1.08 to 1.32 V for the buffer, driver, filter and monitor.

Blocks
------

Leaf blocks are xschem schematics in ``xschem/``; pulse_core and biedgepulser
are hand-written SPICE in ``spice/``, with the lumped inductor model
inductor_q10.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Contents
   * - ook_gate
     - CLK DATA RST_N PRBS_EN GCLK PRBS9_CLK PRBS9_RST_N PRBS9_ENABLE PRBS9_Q9
       VDD VSS
     - SystemVerilog (``rtl/``) routed by the kit's stock OpenROAD flow and
       simulated as its netlist of kit cells (``doc/logic.rst``): an
       sg13g2_lgcp_1 clock gate whose latch takes the selected bit while CLK
       is low, a two-stage synchroniser that releases RST_N on a rising and
       then a falling edge, and the mux for PRBS_EN.
   * - prbs9
     - CLK RST_N ENABLE Q9 VDD VSS
     - Nine flip-flops and an XOR (x^9 + x^5 + 1, seed Q9 to Q1 100000000) behind a
       clock gate of their own, shifting on the falling edge of CLK. Benches
       that hold PRBS_EN low use ``spice/prbs9_idle.spice`` in its place,
       which ties Q9 to the level it holds after reset.
   * - splitter
     - IN OUTP OUTN VDD VSS
     - Two inverters to OUTP, a pass gate and an inverter to OUTN, and a weak
       cross-coupled pair between the outputs (skew under 2 ps).
   * - delay_cell (two)
     - INP INN OUTP OUTN VCTRL VDD VSS
     - NMOS pair with a resistor-referenced tail mirror (24u), full-drive
       PMOS loads (1.2/1.42 um, gate on VSS) with a VCTRL-biased PMOS
       (1.05/0.35 um) in parallel, inverter detectors, a NAND set-reset latch
       that times both output edges from the rising internal node, and
       output tapers. OUTN ends in a 440u/88u stage skewed for the rising
       edge, because it drives the gate; OUTP drives only a stub and stays
       small after its first stage.
   * - edge_gate
     - A B Y VDD VSS
     - PMOS 280u from A to Y, gate on B, body on A in its own well; NMOS 120u
       from Y to VSS, gate on B.
   * - pulse_buffer
     - IN OUT VDD VSS VDDRF VSSRF
     - Two inverters, 160u/88u and 240u/110u, both on VDDRF and VSSRF.
   * - driver
     - D G VDDRF VSSRF
     - Switch 116u on VSSRF, cascode 560u with its gate on VDDRF, and a 40u
       lift from VDDRF to MID with its gate on D, all L = 0.13 um and no gate
       bias (class C). The cascode and the lift sit in an isolated p-well with
       their bulk on MID (``doc/drain_budget.rst``).
   * - trim_dac
     - CODE3 CODE2 CODE1 CODE0 VTUNE VFIX VDD VSS
     - Diode PMOS replica of three tuned load devices, rppd string of 15
       unequal segments (about 50 ohm for codes 0 to 4, 130 ohm above), VFIX
       tap below the string across 1.9 kohm of rppd and 0.64 kohm of rhigh,
       NMOS 16-to-1 tree, 0.94 pF on each output returned to VDD. String
       current 33 uA at tt.
   * - width_monitor
     - G WMON VSSRF
     - rppd 10 kohm and cap_cmim 34 pF (tau 0.34 us).
   * - bessel_filter
     - IN OUT VDDRF VSSRF
     - Third-order Bessel bandpass for current drive in modified ladder form
       (``doc/filter.rst``): Lp1 0.83 nH (to VDDRF) and Cp1 305 fF shunt, Cs1
       421 fF and Ls1 1.5 nH series, Lp2 1.5 nH and Cp2 206 fF shunt to VSSRF,
       C3 2.0 pF series.
   * - decap
     - VDD VSS VDDRF VSSRF
     - Thin-oxide MOS capacitors: RF 131 pF (NMOS) plus 350 pF behind 2 ohm
       of rppd, core 98 pF (PMOS in its own n-well) plus 246 pF behind
       3.2 ohm. 17 pF of cap_cmim from VSS to VSSRF.

Pulse width and trim
--------------------

The width at the driver gate is set by the delay difference of the two cells,
which is the charge time of XN in each cell, and shaped by the gate and
buffer. Below a corner's threshold the pulse dies in the gate and buffer. The
cells' loads are full-drive PMOS, so the window follows MOS speed as the gate
and buffer do. They lose current at hot, so a quarter of the VFIX offset is
rhigh, whose negative temperature coefficient narrows the window at hot and
widens it at cold. On the drawn core the pulse at the driver gate runs from
about 59 ps at code 0 to 113 ps at code 15 at tt, with finer steps at the
bottom codes (``notes_trim.rst``).
The trim bench holds CLK high for 2.2 ns before the falling edge. At the kept
codes the pulse bench's third period at 100 MHz, with CLK high for 4.9 ns,
gives a gate width within 1.4 ps of the trim bench's at every corner. Shorter
high phases give narrower pulses (``doc/model.rst``), so the datasheet asks
for at least 2.2 ns.

The production trim steps TRIM from 0 to 15 with CLK at 100 MHz and DATA at 1,
reads WMON with a meter of 10 Mohm or more after at least 10 us at each code,
and keeps the code whose reading is nearest 75 ps x f_CLK x VDDRF. WMON is G
through an RC low-pass into an open pin, so it settles to the mean of v(G) -
v(VSSRF) over the clock period, idle level included. A pulse of full height
on a zero idle level reads its FWHM, and a pulse below full height reads
short. The trim bench does exactly this from the simulated driver gate at
each corner. It takes the mean over the 10 ns tester period from 1.8 to
11.8 ns, which holds the single pulse of the stimulus, and gives it as a width
(the mean times the period over VDDRF) and in mV. The pulse and ook benches,
and the trim bench under mismatch, find the same code by bisection on the same
reading, which the monotonic sweep of the trim bench makes valid (four or five
transients after the coarse run below). An interpolation search that kept the bisection's code was
tried: on random monotonic curves with steps of 2 to 7 ps it took 3.1
transients on average against 4.0, but on the benches' own curves at tt it took
4, 4, 4, 4 and 5 against 4 each (the pulse bench and four mismatch samples of
``signoff sim signoff/biedgepulser.toml trim --corner tt --samples 4``), so the
benches keep bisection.

Every sweep or search starts with one run of code 15 at the deck's 20 ps
maximum step. G rises with the fixed cell at the same time at every code
(within 2 ps at tt) and falls last at code 15, so this run bounds the gate
pulse at every code of the corner or sample. The runs that are measured then
hold the step under 1 ps with breakpoints every 1.6 ps from 70 ps before that
rise to 100 ps after that fall. The delay cells' charge before the pulse also
sets its width, so breakpoints run every 4 ps for 0.28 ns ahead of the fine
window and every 16 ps from 0.7 ns after the falling edge up to there. With
16 ps all the way the width at code 0 moved by 0.3 ps at ss_hot, and with no
breakpoints there by 1 ps at tt. A run fails when its gate pulse crosses half
height less than 30 ps inside the fine window. Against breakpoints every
1.6 ps from 0.7 to 2.6 ns after the falling edge, the widths agree within
0.07 ps at all 16 codes at tt and within 0.02 ps at codes 0, 7 and 15 at
ss_hot. A measured run takes about 0.31 core-minutes instead of 0.49, and the
coarse run 0.23.

Trim DAC
~~~~~~~~

A higher VTUNE leaves the tuned loads less overdrive and widens the pulse, so
VTUNE must never fall as the code rises. The bench ``dac`` (``benches/dac.sp``)
feeds the DAC through its package feeds, loads VTUNE and VFIX each with the top
level's 10 fF wire load and the two tuned loads of one delay cell, and takes the
operating point at every code. Its post script (``benches/dac.py``) prints
``vtune_monotonic``, ``min_step_mv`` and ``max_step_mv``, and the row
``dac_monotonic`` holds VTUNE monotonic at every corner. The results below are
from ``signoff sim signoff/biedgepulser.toml dac --corner
tt,ss_hot,ss_cold,ff_cold`` (schematic DAC).

.. list-table::
   :header-rows: 1

   * - Corner
     - VTUNE at code 0
     - VTUNE at code 15
     - Smallest step
     - Largest step
     - VFIX
   * - tt
     - 390.9 mV
     - 445.2 mV
     - 1.65 mV
     - 5.17 mV
     - 306.1 mV
   * - ss_hot
     - 311.9 mV
     - 354.3 mV
     - 1.26 mV
     - 4.05 mV
     - 244.9 mV
   * - ss_cold
     - 301.1 mV
     - 342.1 mV
     - 1.24 mV
     - 3.91 mV
     - 232.0 mV
   * - ff_cold
     - 479.4 mV
     - 547.9 mV
     - 2.14 mV
     - 6.50 mV
     - 374.8 mV

The bench takes seconds, so the planted fault ``fault_circuit`` is aimed at
it. ``tests/faults/fault_circuit.patch`` gives the gates of M16 and M17, the
first switches under taps T6 and T7, CODE0 and C0B the wrong way round, a slip
in labelling the switch tree. On a patched copy (``make netlist``, then the
bench at the four corners) code 6 selected T7 and code 7 selected T6, VTUNE
fell by 3.20 mV from code 6 to code 7 at tt, 2.51 mV at ss_hot, 2.42 mV at
ss_cold and 4.04 mV at ff_cold, and ``vtune_monotonic`` was 0 at every corner.
``signoff run --only faults -j 3``, on a copy whose configuration kept the dac
bench alone, reported the fault caught by ``spec:dac_monotonic`` at the four
corners in 12 s.

Benches
-------

Every pin of every bench reaches its bench source or load through a package
feed. The whole-circuit benches feed CLK, DATA and RST_N through 50 ohm and
0.5 nH with 100 ps edges, TRIM and PRBS_EN through 1 kohm and 0.5 nH, VDD, VSS
and VDDRF through 0.2 ohm and 0.5 nH, and VSSRF through 0.05 ohm and 0.1 nH.
OUT has 100 fF of pad and reaches its 50 ohm load to the bench ground through
0.2 nH, and ``v(out)`` is read across that load. WMON reaches the tester's
10 pF and 10 Mohm through 0.5 nH. Every transient holds its step at 1 ps or
less around the pulse.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - Work for one corner or sample
     - Figures
   * - trim
     - command
     - at a corner a coarse run of code 15, then 16 codes in one session,
       each a single pulse after the reset preamble (11.8 ns, 1 ps steps held
       by breakpoints around the gate pulse that the coarse run finds); under
       mismatch the coarse run and WMON bisection
     - width_ps, code, monotonic, max_step_ps, wmon_mv
   * - pulse
     - command
     - WMON bisection, then a reset preamble and 3 pulses at 100 MHz (41.6 ns,
       1 ps steps held by breakpoints from 0.4 ns before each gate pulse to
       1.6 ns after it), the third period measured
     - vpp, bw10_ghz, mask_margin_db, energy_pj, vds_peak_v, droop_pct
   * - ook
     - command
     - WMON bisection, then 10110010 at 16 Mb/s from the fourth clock edge after
       RST_N rises (first symbol's falling edge at 95.95 ns, 543.7 ns,
       breakpoints every 4 ps only around each pulse)
     - symbol_errors, min_one_vpp, max_zero_vpp
   * - prbs
     - command
     - PRBS_EN high with the routed register, 10 clocks at 100 MHz at code 8,
       tt only (breakpoints every 4 ps around each pulse that a 1 sends)
     - bit_errors, min_one_vpp, max_zero_vpp
   * - model
     - command
     - the core alone at the 16 codes, the driver's DC table, the filter's AC
       response from the drain, .noise of both delay cells, then the pulse
       model and one whole-circuit pulse at the code it keeps
     - vpp, vpp_transistor, vpp_error_pct, jitter_fs_estimate
   * - dac
     - deck
     - the DAC alone, an operating point at each of the 16 codes
     - vtune_monotonic and the DAC's steps
   * - logic
     - command, no corners
     - both testbenches of ``benches/logic/`` in Icarus
     - failures, reset_unknowns
   * - flow
     - command, no corners
     - the stock OpenROAD flow on ``rtl/``, routed and timed at its slow and
       fast Liberty corners with a 5% derate
     - violations, slack_slow_ns, slack_fast_ns
   * - core
     - deck
     - pulse_core alone with VFIX and VTUNE from the DAC at code 8, one
       falling edge (analog configuration ``signoff/pulse_core.toml``)
     - width_ps
   * - dac
     - deck, post script
     - trim_dac alone with its next-stage loads, an operating point at each of
       the 16 codes
     - vtune_monotonic, min_step_mv, max_step_mv

The whole-circuit benches simulate the routed logic as kit cells. Its reset
synchroniser takes the first bit at the second rising edge of CLK after RST_N
rises, so each of these benches starts with RST_N low, raises it 2 ns ahead of
a rising edge, and gives the synchroniser a rising and a falling edge before
the first bit (``doc/logic.rst``).

Corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs), ss_cold (1.08 V,
-40 C, wcs) and ff_cold (1.32 V, -40 C, bcs). The trim bench also runs 16
fixed-seed mismatch samples at tt and 8 at every corner, and the first 8 at tt
serve both rows. The block benches and the corner crossings
are run by hand from ``benches/blocks.toml`` (``make block BENCH=... CORNER=...``),
which adds the crossing corners. Its block benches simulate the leaves as
schematics, and its whole-circuit benches the drawn core.

Logic
-----

The logic is SystemVerilog in ``rtl/`` (``ook_gate``, ``reset_sync``,
``prbs9``). The kit's latch clock gate passes a high phase of CLK for each bit
of 1 that its latch took while CLK was low. RST_N clears that latch's input at
once, and its release passes a rising and then a falling edge of CLK before it
reaches the latch, so a reset never cuts a high phase short and a release never
races the latch. The PRBS9 shifts on the falling edge behind a clock gate of
its own, which passes only after a rising edge that took its bit. The stock
OpenROAD flow routes the logic at 100 MHz, and ``flow/spice.py`` writes the
routed netlist in the kit's cells, split into ``ook_gate`` and ``prbs9``, for
the transistor benches. ``doc/logic.rst`` gives the timing and the checks.

Model
-----

``python/biedgepulser/model.py`` builds the output from block figures of the
same corner, as in "A 9-pJ/Pulse 1.42-Vpp OOK CMOS UWB Pulse Generator for the
3.1-10.6-GHz FCC Band" (Bourdel et al., Section II): the gate pulse of the core
alone at the kept code (FWHM, edges and height), the driver's Id(Vgs, Vds)
table measured in the drawn core, and the filter's transimpedance and drain
impedance from an AC run. The drain current is solved step by step against
the drain voltage that it makes, so compression at the fast corner is in the
pulse. The model adds trim quantisation, the spread of the trimmed width from
mismatch samples of the core alone at the same corner, and a jitter estimate
from .noise of the delay cells, and computes the OOK spectrum with its lines and continuous part. The
pulse bench's mask margin uses that spectrum code on the transistor pulse.
``doc/model.rst`` describes its use and records.

Layout
------

One Magic script, ``layout/pulse_core.tcl`` (``make layout``), draws pulse_core
from the kit's device generators: the splitter, both delay cells as one cell
placed twice in the same orientation, the edge gate, the buffer and the
driver, whose cascode and lift sit in an isolated p-well on MID. The filter,
inductor models, DAC, monitor and decoupling stay schematic. The analog
configuration ``signoff/pulse_core.toml`` checks the drawn core alone (DRC,
LVS against the schematics without their estimated wire loads, and the core
bench on the extracted netlist at every corner). In the models
configuration pulse_core is a leaf, and every whole-circuit bench simulates
its extraction (merged fingers, capacitance only, ``make pex``) with the
schematic filter, DAC, monitor and decoupling. The schematics keep estimated
wire loads taken from the extraction, for ``--schematic`` runs.

