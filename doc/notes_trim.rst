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
   about 70 ohm for codes 0 to 8, where tt, ss_hot and ss_cold trim and where
   the gate pulse grows 2 to 3 times faster than W at ss, and about 210 ohm
   for codes 9 to 15, where ff_cold trims.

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

.. list-table::
   :header-rows: 1

   * - Run (bench trim, schematic)
     - Code 0
     - Code 15
     - Largest step
     - Code kept from WMON
     - Width kept
   * - tt
     - 56.5 ps
     - 107.4 ps
     - 4.2 ps
     - 6
     - 77.5 ps
   * - ss_hot
     - 65.0 ps
     - 148.0 ps
     - 7.6 ps
     - 2
     - 75.7 ps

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
