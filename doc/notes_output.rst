Output stage notes
==================

These notes record the design of the output filter and the driver after the
first whole circuit, with each failure met, its cause and its fix, and every
attempt on the open rows with its figures. Every figure is from the schematic.
``block_output`` is the output path bench with stand-ins for the delay cells,
and ``pulse`` is the whole-circuit bench with the WMON trim.

Failures
--------

Fitted filter with a second passband
   The former filter was fitted on the pulse at two corners. Its
   transimpedance peaked at 46.5 ohm near 7.4 GHz with a hump at 4 GHz, a dip
   at 5 GHz and a passband at 18 to 20 GHz only 3 dB down. The filter now
   comes from the current-driven Bessel prototype (``doc/filter.rst``), falls
   monotonically on both sides and is 26.5 dB down at 20 GHz.

Textbook ladder outside the inductor range
   At 50 ohm the band transform gives Lp2 = 3.89 nH, and Lp2 / Lp1 = g1 / g3
   = 5 at any impedance level, while a series C3 can only raise the level at
   N3. The modified ladder is fitted to the textbook response inside 0.4 to
   1.5 nH instead, and follows it within 0.47 dB in band.

Supply bounce through the output resonator
   With Lp2 and Cp2 on VDDRF, the OOK line at 1.6 GHz came within 1.7 dB of
   the mask at ff_cold (block_output, final driver). They now return to VSSRF,
   which gives 10.5 dB below 2.5 GHz there.

Cascode drain-bulk voltage
   With its bulk on VSSRF the cascode sees the whole drain voltage across
   drain and bulk, 2.5 V at ff_cold with the former filter, against the
   1.5 V the project holds every pair to. The cascode now sits in its own
   p-well over nBuLay (nmosi in Magic's IHP technology) with its bulk on MID,
   so drain-bulk equals drain-source. A drain kept under 1.5 V absolute is not
   possible, since the drain rests at VDDRF (up to 1.32 V).

Scratch corner decks at the wrong supply
   Block runs made by hand from a copied tt deck kept its ``.param vdd=1.2``
   lines at the end, so the ss_hot and ff_cold runs were at 1.2 V. They
   showed 1.6 Vpp at ss_hot, which no correct run reproduced. Corner runs are
   now taken only from the bench source with the corner's own header.

Stand-in pulse path at the slow corner
   block_output gives 0.86 Vpp at ss_hot with the 280u switch, but the whole
   circuit gives 1.37 Vpp, because the WMON trim at ss_hot keeps an 85 ps
   pulse (code 14) where the stand-ins are trimmed to 75 ps at 0.93 of VDDRF
   high. The amplitude at ss_hot is therefore judged on the pulse bench only.

Deck without the core supply
   The block configuration refuses a deck that never uses ``{vdd}`` while
   its corners set it, and the filter AC bench and the driver supply order
   bench had none. The AC bench now holds the driver off through its buffer
   on VDD, and the supply order bench brings VDD up at 200 ns after VDDRF, which
   also shows that no pulse leaves when VDD arrives (0.4 mV on OUT, 1 uA of
   drain current at tt and ff_cold, block_driver_supply_order).

Attempts on the driver stress
-----------------------------

The stress row holds every terminal pair of every driver device, bulk
included, at 1.5 V. The spread of drive current between ss_hot and ff_cold
is about 2.5 with the kit's devices, and no reference was added to narrow it.
The ff_cold drain compresses instead, and the attempts below look for a
driver whose compression stays harmless. At ff_cold the drain is driven into triode (it bottoms out
near 0.15 V) while Lp1 keeps building current, so it rings up to about
VDDRF + 1.5 V after the pulse. The cascode gate is on VDDRF, so its drain-gate
voltage is that overshoot, and its drain-source voltage is larger still while
MID recovers from the pulse.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Bench, corner
     - Vpp
     - Worst pair
     - Result
   * - 1. Bessel filter, switch 280u, cascode bulk on VSSRF
     - block_output ff_cold (at 1.2 V by mistake, see above)
     - 1.93 V
     - 2.67 V drain-bulk
     - bulk moved to MID
   * - 2. Switch 150u, PMOS precharge 90u on MID with its gate on G
     - pulse tt / ff_cold
     - 1.51 V / 1.88 V
     - 1.28 V / 1.56 V cascode drain-gate
     - spectrum 4.95 dB / 3.35 dB, gate charge 345 fF against 403 fF
   * - 3. Switch 280u, no precharge, bulk on MID
     - block_output ss_hot / ff_cold
     - 0.86 V / 2.23 V
     - 2.05 V cascode drain-source
     - MID still low at the drain peak
   * - 4. Cascode gate fed through 2 kohm (0 and 0.3 pF) so that it follows
       the drain
     - block_output ss_hot / ff_cold
     - 0.22 to 0.34 V / 0.32 to 0.97 V
     - 1.42 V
     - the gate falls with MID as the switch turns on, and the current
       collapses
   * - 5. Two stacked diode NMOS from the drain to VDDRF, 60u and 120u
     - block_output ff_cold
     - 2.04 V / 1.96 V
     - 1.62 V / 1.53 V
     - clamps too little at cold and costs 2% at ss_hot
   * - 6. Cascode 300u and 400u
     - block_output ff_cold
     - 2.29 V
     - 2.23 V / 2.17 V
     - no gain, and the smaller drain node detunes the filter
   * - 7. Switch 280u, NMOS lift 40u from VDDRF to MID with its gate on D
     - pulse ss_hot / ff_cold
     - 1.37 V / 2.11 V
     - 1.20 V / 1.86 V cascode drain-gate
     - drain-source now follows drain-gate, which remains
   * - 8. Switch 110u with the lift
     - pulse ss_hot / ff_cold
     - 0.87 V / 1.72 V
     - 1.14 V / 1.42 V cascode drain-gate
     - met, ss_hot below the 0.9 V aim
   * - 9. As 8, after the package feeds on every bench pin and the MOS
       decoupling
     - pulse ss_hot / ff_cold
     - 0.92 V / 1.85 V
     - 1.14 V / 1.43 V cascode drain-gate
     - met, spectrum 5.34 dB at ff_cold
   * - 10. Switch 130u with the lift
     - pulse ss_hot / ff_cold
     - 1.04 V / 1.94 V
     - 1.14 V / 1.52 V cascode drain-gate
     - missed at ff_cold
   * - 11. Switch 116u with the lift, kept
     - pulse tt / ss_hot / ss_cold / ff_cold
     - 1.49 V / 0.96 V / 0.93 V / 1.88 V
     - 1.26 V / 1.14 V / 1.15 V / 1.46 V
     - met at every corner, 36 mV of margin at ff_cold (``doc/drain_budget.rst``)

Corner crossings
----------------

The output block bench ran once at the crossings of the block configuration
with the final driver and filter (``signoff sim benches/blocks.toml
block_output``, schematic). No row misses there, and none is kept as a case.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Peak current
     - Drain window
     - Vpp
     - -10 dB band
     - Mask margin
     - Worst pair
   * - ss_bcs_cold
     - 22.6 mA
     - 0.41 to 1.68 V
     - 0.90 V
     - 8.90 GHz
     - 7.49 dB
     - 1.15 V
   * - ff_hot_low
     - 35.3 mA
     - 0.34 to 1.92 V
     - 1.20 V
     - 8.01 GHz
     - 7.08 dB
     - 1.12 V
   * - ff_wcs_hot_low
     - 34.6 mA
     - 0.35 to 1.87 V
     - 1.18 V
     - 7.86 GHz
     - 8.43 dB
     - 1.12 V
   * - ss_hot_rf_high
     - 42.0 mA
     - 0.41 to 2.30 V
     - 1.47 V
     - 8.05 GHz
     - 5.80 dB
     - 1.36 V
   * - ff_cold_rf_low
     - 38.0 mA
     - 0.29 to 1.99 V
     - 1.30 V
     - 8.09 GHz
     - 6.16 dB
     - 1.16 V

Note that block_output reads lower amplitudes at the slow corners than the
pulse bench (0.78 against 0.96 Vpp at ss_hot), because its stand-ins trim the
gate to 75 ps at its own height. It read lower than the pulse bench at all
four corners, so these amplitudes are likely pessimistic.
