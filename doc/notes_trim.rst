Pulse path and trim window
==========================

These notes cover the second pass on the pulse width: a skew window that
follows MOS speed, and a faster path from the edge gate to the driver gate.
Every figure is from the schematic, with the bench and corner named beside it.

Design
------

Delay cell loads
   Each internal node (XN, XP) charges through a fixed PMOS load whose gate is
   on VSS (W = 0.8 um, L = 1.42 um), in parallel with the VCTRL-biased tuning
   PMOS. The fixed load runs at full drive, as the devices of the edge gate
   and buffer do, so the delay of both cells, and with it the A-to-B window,
   stretches when the pulse path slows down. The rppd load of 42 kohm that it
   replaces set the delay by R and C, so the window scaled by only 1.05 at
   ss_hot while the path needed about 72 ps there.

Output taper of the delay cells
   OUTN now ends in 12u/2u, 16u/64u and 440u/88u. With 220u the A edge
   stalled near 0.9 V while it charged Y through the edge gate, and the
   slow falling edge of A and B (a 8u PMOS into 264u of gate) took up to
   800 ps at ss_hot.

Edge gate and buffer
   The gate is 280u PMOS and 120u NMOS, and the buffer 240u/140u then
   680u/300u, both stages on VDDRF and VSSRF. The driver gate is unchanged
   (280u). The taper from Y to G is even (fan-out about 2.6 into each stage),
   and the last stage is 2.6 times stronger than before, so that the driver
   gate edges are short enough for a 75 ps pulse to reach full height at the
   slow corners.

Trim DAC
   The string keeps its replica and its end resistors. Its segments are now
   about 70 ohm for codes 0 to 4 (2.5 ps steps at tt), where the gate pulse at
   ss_cold grows 2.4 times faster than W, and 105 to 155 ohm for codes 5 to 15
   (3.4 ps), where it still grows 1.9 times faster and where ff_cold, whose
   window scales by 0.76, trims near the top.

Trim bench clock
   The single-pulse stimulus of the trim bench (``benches/one_pulse.spice``)
   holds CLK high for 2.2 ns instead of 0.7 ns, and the trim and width decks
   run 4.8 ns instead of 3.3 ns. With 0.7 ns the cells had not settled from
   the rising clock edge when the falling edge started the pulse: B reached
   ground only a few ps before A rose, Y started from -0.12 V, and the pulse
   at the driver gate came out 10 to 25 ps narrower than at 100 MHz, where
   CLK is high for 5 ns. The trim then chose a code that gives a different
   width in operation. Each code costs about 45% more simulation time.

Results
-------

The trim bench at the four corners (``signoff sim signoff/biedgepulser.toml
trim``, schematic, runs ``trim_d2`` and ``trim_d2b``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 15
     - Largest step
     - Code kept from WMON
     - Width kept
     - Height kept
   * - tt
     - 57.7 ps
     - 105.1 ps
     - 4.0 ps
     - 6
     - 74.5 ps
     - 1.24 V
   * - ss_hot
     - 66.6 ps
     - 144.4 ps
     - 6.2 ps
     - 2
     - 75.2 ps
     - 1.09 V
   * - ss_cold
     - 37.6 ps
     - 132.3 ps
     - 8.5 ps
     - 7
     - 80.5 ps
     - 1.14 V
   * - ff_cold
     - 45.6 ps
     - 79.5 ps
     - 3.0 ps
     - 14
     - 76.9 ps
     - 1.33 V

The trim is monotonic at every corner, and so is the WMON reading. The
ss_cold width is inside the row but 0.5 ps from its edge: WMON reads the
74.1 ps pulse of code 6 as 69.2 ps, because that pulse has only just reached
full height and undershoots after it, so the tester keeps code 7.

The 16 mismatch samples at tt (``--samples 16``, WMON bisection, run
``trim_mc``) trim to 74.35 to 78.24 ps, at codes 0 to 10. Sample 5 keeps
code 0 with 78.24 ps, so the bottom of the window at tt has no margin left
for a sample whose pair is slower still.

The crossings ran on the trim bench through ``benches/blocks.toml``, whose
corners set the passives apart from the MOS corner (schematic):

.. list-table::
   :header-rows: 1

   * - Crossing (run)
     - Code 0
     - Code 15
     - Largest step
     - Code kept
     - Width kept
   * - ss MOS, bcs passives, 1.08 V, -40 C (``trim_x1``)
     - no pulse
     - 118.1 ps
     - 22.3 ps
     - 10
     - 78.1 ps
   * - ff MOS, wcs passives, 1.08 V, 85 C (``trim_x2``)
     - 71.3 ps
     - 117.2 ps
     - 3.8 ps
     - 1
     - 73.7 ps
   * - ff MOS, bcs passives, 1.08 V, 85 C (``trim_x3``)
     - 57.3 ps
     - 106.6 ps
     - 4.2 ps
     - 6
     - 74.6 ps

At ss with bcs passives codes 0 to 2 still give no pulse (codes 0 to 7 before
this change), so trim_step fails there at 22.3 ps, from code 2 to the 22.3 ps
runt of code 3. The window is 0.91 of its ss_cold value through the DAC (see
``doc/corner_scale.rst``), and the bottom of the window at tt cannot move up
to cover it, because ss_hot trims at code 2 and one tt sample already keeps
code 0. Removing the sheet dependence of the DAC's tap currents is the next
step: the replica's overdrive, which follows the string current, sets part
of every tap current.

Attempts on the open rows
-------------------------

Attempts 1 and 2 are in ``doc/design_notes.rst``. The rows here continue
them, all on the trim bench (schematic) unless a block bench is named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figures
   * - 3a
     - Edge gate 200u/100u, buffer 220u/130u and 360u/180u, sized on the edge
       gate bench with settled stand-ins; rppd loads; CLK high 0.7 ns
     - ss_hot: codes 0 to 11 give no pulse, code 15 gives 38.4 ps at 0.50 V
       (trim_step 24.4 ps, pulse_width 38.4 ps). The larger gate loaded A,
       which then stalled near 0.9 V.
   * - 3b
     - Full-drive PMOS loads (0.8/1.42 um), OUTN taper 12u/2u, 16u/64u,
       440u/88u, gate 280u/120u, buffer 240u/140u and 680u/300u, CLK high
       2.2 ns, DAC unchanged
     - tt 77.5 ps (code 6, step 4.2 ps), ss_hot 75.7 ps (code 2, step
       7.6 ps), ss_cold 80.6 ps (code 6, step 8.5 ps), ff_cold 76.2 ps (code
       13, step 2.8 ps). Every code forms a pulse at the four corners.
   * - 3c
     - DAC segments of about 70 ohm for codes 0 to 8 and 210 ohm above
     - tt 76.7 ps (code 8, step 5.2 ps); ss_cold 78.8 ps (code 8) with steps
       of 10.7 and 11.5 ps at codes 9 and 10, where ss_cold still trims
       steeply (trim_step fails)
   * - 3d
     - DAC segments of about 70 ohm for codes 0 to 4 and 105 to 155 ohm above
     - tt 74.5 ps (code 6, step 4.0 ps), ss_hot 75.2 ps (code 2, step
       6.2 ps), ss_cold 80.5 ps (code 7, step 8.5 ps), ff_cold 76.9 ps (code
       14, step 3.0 ps). Kept: every corner within 75 +/- 6 ps with every code
       forming a pulse, ss_cold outside the 4 ps aim.

Failures and fixes
------------------

Block bench did not predict the whole circuit
   The edge gate bench drives A and B from settled stand-ins, and the first
   delay pair bench started from a settled state. Both showed the larger
   path working at ss_hot (threshold near 70 ps of skew), while the trim
   bench gave no pulse below code 12. The cause was the short clock phase of
   the trim stimulus (see above). The delay pair bench now sweeps all 16
   codes with the trim bench's clock and prints W, FWHM and the WMON width
   for each, and it agreed with the trim bench within 2 ps at ss_hot.

Window over-tracks with PMOS loads
   A pure PMOS load window scales by 1.35 at ss_hot, 1.22 at ss_cold and 0.76
   at ff_cold (block delay pair, codes 0 to 15), while the path needs W for
   75 ps at 1.24, 1.24 and 0.95 times its tt value. The long channel of the
   load loses more current at hot than the short-channel path. The window is
   therefore wide at tt (W from 65 to 101 ps) and the DAC steps are uneven.

Window still moves with the rppd sheet through the DAC
   At ss with bcs passives the pure PMOS window scales by 0.91 of its ss_cold
   value (block delay pair), because the tap currents depend on the replica's
   overdrive, which follows the string current. A replica four times wider
   only moved this to 0.94.

The window on the drawn core
----------------------------

Every row below is from the trim bench with the extracted core (merged
fingers, capacitance only) in place of the core's schematic, run by hand at
the corner named with a copy of the models configuration under ``build/``.
They continue the attempts on pulse_width above. The sign-off figures of the
kept design are in the README.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figures (extracted core)
   * - 4a
     - Final core of the schematic sign-off, no change
     - tt: 89.0 ps at code 0 to 141.5 ps at code 15, so no code within
       75 +/- 6 ps
   * - 4b
     - Delay cell loads M31/M32 1.2 um and M5/M6 1.05 um, tail 24u, DAC
       replica 3.15 um and string current 1.5 times (every load current 1.5
       times), XN and XP estimate 6 fF
     - tt 74.6 ps (code 8); ss_hot 80.6 ps (code 6), codes 0 to 4 under
       0.9 V; ss_cold codes 0 and 1 give no pulse, step 27.9 ps; ff_cold
       74.7 ps (code 14)
   * - 4c
     - As 4b, with the buffer's output stage halved (360u/150u)
     - tt 73.9 ps (code 6); ss_hot 77.0 ps (code 2); ss_cold codes 0 to 3
       under 0.85 V, 72.6 ps (code 5); ff_cold 74.2 ps (code 14); Vpp 0.834 V
       at ss_hot
   * - 4d
     - As 4b, with the buffer at 160u/88u and 240u/110u
     - every code a full pulse at every corner; ss_hot window 83.0 to
       142.3 ps, so 83.0 ps (code 0) is kept; tt 73.9 ps (code 5), ss_cold
       74.5 ps (code 2), ff_cold 74.6 ps (code 14); Vpp 0.906 V at ss_hot
   * - 4e
     - As 4d, with VFIX 8 mV nearer T0 and the DAC segments 1.25 times longer
     - ss_hot 77.0 ps (code 3); ss_cold code 0 gives no pulse and codes 1 to
       3 are runts, step 30.0 ps
   * - 4f
     - As 4d, with VFIX 2.5 mV nearer T0
     - tt 74.1 ps (code 6), ss_hot 77.6 ps (code 0), ss_cold 73.4 ps (code 3,
       code 0 at 0.80 V), ff_cold 75.9 ps at code 15, the top of its window
   * - 4g
     - As 4f, with the segments of codes 5 to 15 1.6 times longer, R16
       shorter by as much, and a quarter of the VFIX offset in rhigh (R19)
     - tt 73.9 ps (code 6, step 4.9 ps), ss_hot 77.8 ps (code 2, step
       7.1 ps), ss_cold 77.0 ps (code 2, step 7.0 ps), ff_cold 74.2 ps (code
       12, step 3.8 ps). Kept: every code a full pulse at every corner.
   * - 4h
     - As 4g, with the tuned loads M5/M6 and the replica's fingers at
       2.1/0.7 um (four times the area at the same W/L)
     - 16 samples at tt: 72.4 to 81.6 ps, two samples keep code 0 at 81.5
       and 81.6 ps (pulse_width_mismatch fails), against 72.0 to 79.0 ps with
       4g; ss_cold 78.7 ps at code 0. Not kept.

Wiring on XN and XP
   The drawn XN and XP carry 6.1 fF of wiring each, part of it coupling to
   nodes that swing the other way (SN, XP, INP), against 2 fF in the
   schematic. Taking those capacitors out of the extraction changed the
   core bench's FWHM from 86.7 to 42.0 ps (tt, attempt 4b), so they, and not
   the other nets, set the shift. Every load current is 1.5 times stronger
   to bring the window back.

The buffer narrowed the pulse
   The extraction puts 130 fF on Y, 210 fF on INB and 270 fF on G, mostly
   drain straps beside the supply straps of the 240u/140u and 680u/300u
   stages, against 10 to 30 fF of estimate. The 680u/300u stage alone put
   about 2.5 pF on INB, so a 60 ps skew gave no pulse at ss. The buffer is
   now 160u/88u and 240u/110u, which drives the 116u switch and its strap
   with less load on INB, and a 60 ps pulse reaches 0.97 of VDDRF at ss_cold.
   A first stage skewed towards its NMOS (80u/88u and 80u/120u) stretched
   the pulse at G by up to 50 ps but reached full height only above 70 ps,
   so it was not kept.

Window wider at hot than at cold
   With a buffer that passes the pulse, ss_hot gave 83.0 ps and ss_cold
   61.7 ps at code 0 (attempt 4d). The full-drive loads lose 24% of their
   current from -40 to 85 C at ss (14.5 against 19.0 uA at half swing, DAC
   operating point), and the width goes as the current difference over the
   square of the total. Moving VFIX towards T0 for ss_hot took code 0 out
   of the pulse at ss_cold first (attempt 4e). A quarter of the VFIX offset
   is now rhigh, whose -2300 ppm/K shrinks the offset at hot and stretches
   it at cold: T0 - VFIX is 67.1 mV at ss_hot and 69.1 mV at ss_cold, where
   an all-rppd string gave 69.7 and 66.8 mV.

Mismatch spread of the window
   Under mismatch at tt the kept widths of 4g run from 72.0 to 79.0 ps, and
   three of the 16 samples keep code 0 (76.0, 77.7 and 79.0 ps), so the
   window's offset moves by up to 20 ps between samples. Four times the area
   in the tuned loads did not narrow it (attempt 4h). The likely cause, not
   yet isolated by a run, is the detector inverters (M7 to M10, 0.3 and
   0.6 um2 of gate): XN crosses their threshold about 400 ps after the edge
   at about 1.5 mV/ps, so a few mV of threshold mismatch becomes several ps
   in each cell. Larger detectors load XN and slow the ramp in proportion.
   The spread is kept, and the samples meet the row with 2 ps of margin.
