Pulse model
===========

The pulse model lets you budget a link without running transistors. It builds
the output pulse from block figures that the model bench simulates at the same
corner, and from that pulse it computes the OOK spectrum, the trim spread and a
link budget. It follows "A 9-pJ/Pulse 1.42-Vpp OOK CMOS UWB Pulse Generator for
the 3.1-10.6-GHz FCC Band" (Bourdel et al., Section II): the output is the
filter's response to the driver's current pulse, g(t) = h(t) * p(t). The code is
``python/biedgepulser/model.py``, the readers of the block figures are
``python/biedgepulser/blocks.py``, and the bench is ``benches/model.py`` with its
decks in ``benches/model/``.

Equations
---------

Gate pulse
   The gate pulse v_g(t) is a trapezoid with the FWHM tau, the 10 to 90 % rise
   and fall times t_r and t_f, and the height A = S / tau, where S is the pulse's
   area against VSSRF. The gate creeps up through its top and peaks only
   briefly, so the area-height follows the drive that the body of the pulse
   sets. With the peak height instead, the model reads 4.4 % high at tt (the
   bench prints both).

Driver
   The driver current is p(t) = Id(v_g(t), v_d(t)), with Id from a DC table of
   the drawn driver inside the extracted core (Vgs from 0 to 1.6 V, Vds from 0
   to 3 V, cubic spline).

Drain and output
   The filter is held linear. Its drain impedance z_d and its transimpedance h
   come from one AC run of the whole circuit at rest, with a test current into
   the drain from VSSRF, so the drain strap, the pad and the driver's own drain
   capacitance are inside. Both are fitted by vector fitting to 24 common
   poles, and the bench fails when the fit misses the AC record by more than 1 %
   of its peak. The drain voltage is v_d(t) = V_0 - (z_d * p)(t), with V_0 the
   drain's rest voltage from the same run, and the output is g(t) = -(h * p)(t).
   The model steps through time at 0.25 ps and solves i_d = Id(v_g, v_d) at each
   step for the drain voltage that the current itself sets, with a recursive
   convolution that is exact for a current linear over a step. A fixed drain
   voltage or a rectangular current would miss the drain, which bottoms near
   0.27 V at tt and 0.18 V at ff_cold in the model.

OOK spectrum
   The spectrum for random independent symbols in a resolution bandwidth RBW is
   equation (6) of the same section, with a Gaussian jitter sigma_t that moves
   power from the lines into the continuous part through
   Phi = exp(-2 (pi f sigma_t)^2)::

      line       = 2 |G(f)|^2 / Z0  Ds^2 mu_a^2 |Phi|^2          (f within RBW / 2 of k Ds)
      continuous = 2 |G(f)|^2 / Z0  Ds RBW (sigma_a^2 + mu_a^2 (1 - |Phi|^2))

   with mu_a = 0.5 and sigma_a^2 = 0.25 for OOK. The pulse bench's mask margin
   uses the same function (``model.ook_psd_dbm``) on the transistor pulse.

Trim quantisation and mismatch
   The model keeps the code whose WMON reading is nearest 75 ps, reports the
   width error there and half the larger step beside it. Mismatch adds an
   offset of spread sigma_tau to every code's width, and the trim then keeps
   the code nearest 75 ps once more. sigma_tau is the spread of the width at
   the kept code over 8 mismatch samples (seeds 1 to 8) of the core alone,
   simulated by the bench at its own corner (see `Mismatch samples`_).

Jitter estimate
   ngspice has no periodic noise analysis and its devices are silent in
   transient, so the jitter is an estimate from ``.noise``. Each delay cell's
   detector input XN is held at the detector's trip point, found by a DC sweep,
   and the noise of the current that charges it is sensed without noise. The
   edge moves by sigma_Q / I_L, with sigma_Q^2 the integral of S_i(f)
   (sin(pi f t_c) / (pi f))^2 from 1 MHz up, I_L the charging current and t_c
   the time that XN takes from its low level to the trip point in the core's
   transient. The two cells are independent, so the pulse position moves by
   half their root-sum-square and the width by the whole of it. The devices
   stay at the trip point for the whole window, and the detectors, latches,
   edge gate and buffer add noise that is left out. The ``.noise`` run selects
   the sparse solver, because KLU gives no ``.noise`` result, and the bench fails
   unless PMOS, NMOS and rppd devices each make noise in it.

Block figures
-------------

Every figure comes from a deck in ``benches/model/`` simulated at the bench's
corner, through the kit header and cells that signoff gives the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Deck
     - How it is taken
   * - Gate pulse at each of the 16 codes
     - ``core_codes.sp``
     - Extracted pulse_core with the trim_dac schematic and its filter load, clock through the kit's latch clock gate, one session with alterparam, step under 1 ps around the gate pulse (see below), records resampled onto a 0.5 ps grid
   * - Clock high phase and delay to the pulse
     - ``one_pulse.sp``
     - Whole circuit with a 20 ps step, one pulse found from the gate waveform
   * - Spread of the width at the kept code, sigma_tau
     - ``core_codes.sp``
     - Core alone at the kept code with the kit's mismatch models, 8 fixed seeds, same clock and breakpoints as the sweep
   * - Detector trip points
     - ``cell_trip.sp``
     - DC sweep of each cell's XN
   * - Charging current and its noise
     - ``cell_noise.sp``
     - Operating point and ``.noise`` with XN held at the trip point
   * - Driver Id(Vgs, Vds)
     - ``driver_dc.sp``
     - Sources on G and D against VSSRF, the gate source overdriving the buffer
   * - z_d, h and V_0
     - ``filter_ac.sp``
     - Whole circuit at rest, test current into the drain
   * - Transistor Vpp
     - ``one_pulse.sp``
     - Whole circuit at the kept code, 1 ps step from 1.3 ns before to 1.2 ns after the gate's peak

The core takes its clock through the kit's latch clock gate, as GCLK is made in
the top level, and with the clock's high phase before the pulse that the whole
circuit's own run shows. The width at G depends on the time since the rising
edge. At ss_hot and code 0, ``core_codes.sp`` gave 54 ps after 1.0 ns high, 67 ps
after 2.2 ns and 83.5 ps from a settled start, while the detectors tripped at the
same times in the last two cases, so the dependence lies after the detectors.
The benches that trim with a single pulse (``width.sp``, ``trim.sp``) hold the
clock high for 2.2 ns, and the pulse bench for 4.9 ns, so a change of the
stimulus moves the trimmed width.

Model bench
-----------

The bench ``model`` (``python3 benches/model.py``) locates the whole circuit's
pulse, locates the core's own gate pulse with a coarse run at code 8, runs the
core at every code, keeps the code as the tester does, draws the mismatch
samples at that code, measures the driver, the filter and the cells' noise
there, builds the model's pulse and then runs the whole circuit once at that
code. It prints ``vpp`` (model), ``vpp_transistor``, ``vpp_error_pct``,
``jitter_fs_estimate`` (the pulse position), ``mask_margin_db_model``, ``code``,
``sigma_tau_ps``, ``trim_yield_pct_model`` (share of 4000 draws, seed 1, kept
within 75 +/- 6 ps), ``mismatch_core_minutes``, ``transients`` and
``core_minutes``, and it writes ``model.json`` for the records below. A missing
or garbled block figure stops it with a non-zero exit. Its rows are
model_agreement (the specification's, at most 10 %) and model_amplitude (the
project's own, the model's Vpp at least 0.8 V).

The results below come from ``signoff sim signoff/biedgepulser.toml model
--corner tt,ss_hot,ss_cold,ff_cold --out build/model_run -j 3`` at commit
2d96689. The model column is the model's, and the transistor column is the
whole circuit with the extracted core and the schematic filter, DAC, monitor and
decoupling.

.. list-table:: Model against transistors at the kept code
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Kept code, gate FWHM (core alone)
     - 6, 74.5 ps
     - 2, 77.9 ps
     - 2, 77.0 ps
     - 12, 74.2 ps
   * - Gate FWHM in the whole circuit
     - 74.1 ps
     - 78.0 ps
     - 77.3 ps
     - 74.1 ps
   * - Vpp, model
     - 1.3847 V
     - 0.8588 V
     - 0.9099 V
     - 1.7741 V
   * - Vpp, transistors
     - 1.3819 V
     - 0.8023 V
     - 0.8632 V
     - 1.7780 V
   * - Error (limit 10 %)
     - 0.20 %
     - 7.05 %
     - 5.41 %
     - 0.22 %
   * - Drain, model
     - 0.271 to 2.146 V
     - 0.486 to 1.649 V
     - 0.436 to 1.678 V
     - 0.182 to 2.631 V
   * - Drain, transistors
     - 0.322 to 2.154 V
     - 0.491 to 1.607 V
     - 0.429 to 1.646 V
     - 0.251 to 2.641 V
   * - Jitter estimate, pulse position
     - 352 fs
     - 602 fs
     - 422 fs
     - 211 fs
   * - Width error after trim, quantisation
     - -0.78 ps
     - -2.09 ps
     - +1.71 ps
     - -0.83 ps
   * - OOK margin under the mask at 16 Mb/s, model
     - 7.14 dB
     - 10.73 dB
     - 9.76 dB
     - 5.57 dB
   * - Core-minutes of the bench
     - 2.98
     - 2.91
     - 3.50
     - 3.21

At that commit each corner took 19 transients (16 core codes, the coarse run
of the core, the locating run and the run at the kept code) and 2.9 to 3.5
core-minutes. The mismatch samples now add 8 transients and about one
core-minute a corner. In the ``.noise`` runs the PMOS loads make about
97.5 % of the jitter variance, the NMOS devices about 2 % and the DAC's rppd
string 0.02 to 0.33 %.

The model reads 5 to 7 % high at ss_hot and ss_cold. It read 6 to 7 % high
there even when it was fed the whole circuit's own gate waveform, so the gap
lies in the driver and filter part. The DC table leaves out the charge of the
cascode's source node (MID), which the switch must pull down before the drain
current follows, and the drain capacitance is taken at rest. Both weigh most
where the current is lowest.

Core sweep
~~~~~~~~~~

The core sweep is most of the bench's cost, and a planted fault reruns the
bench at every corner. It used to run each code at a 1 ps step throughout. It
now keeps a 20 ps step before the falling clock edge and adds breakpoints, placed
from a coarse run of the core at code 8: every 16 ps while the cells charge and
switch, every 4 ps on the A and B edges from 330 ps before the gate's rise, and
every 1.6 ps from 80 ps before that rise to 300 ps after it, so that the step
stays under 1 ps over the gate pulse. With 16 ps up to 80 ps before the rise,
the widths at ss_hot came out up to 0.5 ps narrower. The sampled waveform then
has uneven steps, and a median of the samples is no longer a median over time,
which moved the WMON readings by up to 3 ps. ``blocks.gate_codes`` therefore
resamples each record onto a 0.5 ps grid before it measures.

You can compare the two with ``signoff sim signoff/biedgepulser.toml model
--corner tt,ss_hot`` at commit eb848b6 and at commit 2d96689 (same extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1 ps step
     - tt, breakpoints
     - ss_hot, 1 ps step
     - ss_hot, breakpoints
   * - Kept code
     - 6
     - 6
     - 2
     - 2
   * - Largest change of a code's FWHM
     -
     - 0.03 ps
     -
     - 0.15 ps
   * - Largest change of a code's WMON reading
     -
     - 0.03 ps
     -
     - 0.24 ps
   * - Vpp, model
     - 1.3847 V
     - 1.3847 V
     - 0.8601 V
     - 0.8588 V
   * - Vpp, transistors
     - 1.3819 V
     - 1.3819 V
     - 0.8023 V
     - 0.8023 V
   * - Jitter estimate, pulse position
     - 351.1 fs
     - 351.6 fs
     - 601.8 fs
     - 601.9 fs
   * - Core-minutes of the bench
     - 4.11
     - 2.98
     - 4.32
     - 2.91

The core sweep alone took 197 s at tt before and 120 s with breakpoints only
around the gate pulse, measured by hand on the composed deck.

Mismatch samples
~~~~~~~~~~~~~~~~

Each sample runs ``core_codes.sp`` at the kept code alone, with the sweep's
clock and breakpoints and with the corner header changed in two ways. Every
kit section that has a mismatch twin takes it (for example ``mos_ss`` becomes
``mos_ss_mismatch``, and likewise the resistor, capacitor and HBT sections),
and the ``.option`` line takes the sample's seed. The diode section has no twin
and stays. The bench fails when no section has a twin.

Each sample gives an offset from the nominal run at the same code. A sample
whose gate pulse reaches 0.9 of the nominal height is offset by its gate FWHM
less the nominal FWHM. At the slow corners the pulse path cannot make a full-height
pulse much under 70 ps, so a sample that asks for less gives a runt or no
pulse at all. Such a sample is kept, and it is offset by the time from the
rise of A to the rise of B at the edge gate, less the nominal time. Those
edges come from the two delay cells and occur whether or not the gate and
buffer can make the pulse. sigma_tau is the sample standard deviation of the
8 offsets (``model.width_spread``). The bench prints each sample with its
kind (full, runt or no pulse), FWHM, height, A-to-B time and offset.

In the tt run below the A-to-B offset of each full sample lay within 0.6 to
2.2 ps of its FWHM offset, the gate and buffer adding a little of their own.
At ss_hot the sample decks were also run by hand at code 8. There the A-to-B
offset of each sample was the same as at code 2 within 1.2 ps, so it shifts
the whole curve as the model assumes. The FWHM offset at code 8 was 1.2 to 1.4
times the A-to-B offset, because the gate and buffer narrow a pulse that asks
for less than about 100 ps at ss_hot.

The samples add 8 transients to the bench, 0.95 core-minutes at tt and 0.98
at ss_hot, which brings the bench to about 4.1 core-minutes a corner. The
figures below come from ``signoff sim signoff/biedgepulser.toml model --corner
tt`` and then ``--corner ss_hot``, on a working tree equal to commit e955aad.
The offsets are in ps, with r for a runt and n for no pulse.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - Kept code, nominal FWHM
     - 6, 74.2 ps
     - 2, 77.6 ps
   * - Offsets, seeds 1 to 8
     - +1.4, -27.4 r, -8.9, +14.2, -10.4, -5.8, -11.9, -9.4
     - +12.0, -38.3 n, -10.2 r, +37.3, -15.3 r, -10.8 r, -16.5 r, -8.5 r
   * - sigma_tau
     - 11.82 ps
     - 22.28 ps
   * - Trim yield within 75 +/- 6 ps (4000 draws)
     - 96.4 %
     - 72.3 %

At ss_hot, code 0 reads 62.6 ps on WMON, so a sample more than about 13 ps
wider than nominal cannot trim down to 75 ps. With 100000 draws (seed 1) on
these two runs, as ``make model`` takes them, 27.7 % of the kept widths lie above 81 ps at ss_hot and
0.005 % below 69 ps, and at tt 3.6 % above and 0.012 % below.

Attempts
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 1 (``build/model_attempt1``, commit dfffa03 with the bench uncommitted)
     - Core clocked from the 50 ohm source with a 100 ps edge, from a settled start
     - 2.35 %
     - 53.7 %
     - 109.6 %
     - 0.32 %
   * - 2 (``build/model_run``, commit ef32d76)
     - Core clocked through the kit's latch clock gate with the whole circuit's high phase, drain rest voltage from the AC run
     - 0.16 %
     - 7.27 %
     - 6.08 %
     - 0.29 %

In attempt 1 the core alone gave widths 15 to 25 ps above the whole circuit at
the ss corners, so the tester's code was 0 there and the whole circuit then sent
a much shorter pulse (0.58 V at ss_hot, 0.48 V at ss_cold). The core-minutes were
2.0 to 2.4 a corner.

Planted fault
-------------

``tests/faults/fault_circuit_model.patch`` returns Lp1 to VSSRF instead of VDDRF
in the filter schematic, a labelling slip beside Lp2, which does return to
VSSRF. The drain then rests at VSSRF and the driver has no drain voltage. On a
patched copy (``make netlist``, then ``signoff sim signoff/biedgepulser.toml model
--corner ss_hot``), the bench printed ``vpp = 0.0000`` against 0.0413 V on the
transistors, and both model_amplitude and model_agreement were missed. The
configuration's ``[[fault]]`` names model_amplitude. The other corners were not
run on the patched copy.

Records
-------

``make model`` rebuilds the model from the block files of a model-bench run
(``MODEL_RUN``, by default ``build/model_run`` from ``make model-run``), checks that
it gives the bench's Vpp, and prints three records for each corner. You can set
the rate, the range, the receiver's noise figure and its bandwidth, for example
``make model RATE=16e6 RANGE=3 NF=7 BANDWIDTH=7.5e9`` (the defaults). Each figure
below is the model's, from ``make model MODEL_RUN=build/signoff/biedgepulser`` at
the defaults, on the model bench's folders of the sign-off run of commit 2c439e4.

PRBS9 spectrum
   A long PRBS9 stream repeats every 511 symbols, so its spectrum is lines at
   Ds / 511, each weighted by the stream's own DFT, summed in 1 MHz around every
   analyser frequency, with jitter moving power into a continuous part. The
   plot is ``doc/plots/model_prbs9_tt.png``.

Trim yield
   100000 draws (seed 1) of an offset of spread sigma_tau, the figure that the
   bench took from its mismatch samples at that corner, on the corner's
   per-code widths and WMON readings, the trim keeping the code whose reading
   is nearest 75 ps, and the kept width held to 69 to 81 ps. Draws that push 75 ps out of the
   window keep an end code, which sets the lowest and highest widths.

Link budget
   Free space with 0 dBi antennas at both ends, the received pulse spectrum
   G(f) c / (4 pi d f), a receiver of noise figure NF and bandwidth B centred
   in 3.1 to 10.6 GHz at 290 K, and the peak power in 50 MHz from equation (11)
   of Section II.C against 0 dBm. Where the OOK spectrum at the rate stands
   over the mask, the pulse is scaled down until it meets it.

.. list-table:: Records at 16 Mb/s, 3 m, NF 7 dB, B 7.5 GHz (model)
   :header-rows: 1

   * - Record
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - PRBS9 margin under the mask
     - 7.14 dB at 10.608 GHz
     - 10.73 dB at 10.608 GHz
     - 9.76 dB at 10.608 GHz
     - 5.57 dB at 5.936 GHz
   * - Same, independent symbols
     - 7.14 dB
     - 10.73 dB
     - 9.76 dB
     - 5.57 dB
   * - Spread before trim, sigma_tau
     - 11.8 ps
     - 22.3 ps
     - 23.6 ps
     - 7.5 ps
   * - Trim yield, 69 to 81 ps
     - 96.44 %
     - 72.35 %
     - 72.30 %
     - 98.63 %
   * - Kept width, mean and sigma
     - 75.19, 2.54 ps
     - 80.81, 10.46 ps
     - 80.08, 10.68 ps
     - 74.72, 1.61 ps
   * - Peak power in 50 MHz
     - -30.8 dBm
     - -35.1 dBm
     - -34.7 dBm
     - -28.2 dBm
   * - Pulse energy sent
     - 0.780 pJ
     - 0.293 pJ
     - 0.325 pJ
     - 1.357 pJ
   * - Received energy in band
     - 1.410 aJ
     - 0.519 aJ
     - 0.560 aJ
     - 2.575 aJ
   * - Eb/N0
     - 15.5 dB
     - 11.1 dB
     - 11.4 dB
     - 18.1 dB
   * - SNR in 7.5 GHz
     - -11.3 dB
     - -15.6 dB
     - -15.3 dB
     - -8.6 dB

At 16 Mb/s the lines set the margin, and PRBS9 matches the independent-symbol
figure to 0.01 dB. The trim yield falls to about 72 % at the slow corners,
where the spread before trim is about twice that at tt and code 0 is too wide
for a sample much wider than nominal. This record is the model's and does not
replace the rows ``pulse_width_mismatch`` and ``pulse_width_mismatch_corners``
on the extracted core.

At 100 Mb/s over 10 m (``make model RATE=100e6 RANGE=10``, same run) the OOK
spectrum stands over the mask at every corner: by 8.59 dB at tt (10.600 GHz),
5.97 dB at ss_cold, 5.00 dB at ss_hot and 10.13 dB at ff_cold (5.900 GHz). At tt
the budget scales the pulse to 0.372 of its amplitude, and Eb/N0 falls to
-3.6 dB.
