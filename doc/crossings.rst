Corner crossings
================

Beyond the four corners of the specification, every block bench and the
whole-circuit trim and pulse benches were run once, outside CI, at five
crossings that the specification's ranges allow. They are defined in
``benches/blocks.toml`` and run with ``make block BENCH=... CORNER=...``.
Every figure here is from the schematic, on the final sizes, from two runs:
``signoff sim benches/blocks.toml trim pulse --corner ...`` and the same with
the block benches.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, passives
     - VDD, VDDRF
     - Temperature
   * - ss_bcs_cold
     - ss, bcs
     - 1.08 V, 1.08 V
     - -40 C
   * - ff_hot_low
     - ff, bcs
     - 1.08 V, 1.08 V
     - 85 C
   * - ff_wcs_hot_low
     - ff, wcs
     - 1.08 V, 1.08 V
     - 85 C
   * - ss_hot_rf_high
     - ss, wcs
     - 1.08 V, 1.32 V
     - 85 C
   * - ff_cold_rf_low
     - ff, bcs
     - 1.32 V, 1.08 V
     - -40 C

Whole circuit
-------------

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_bcs_cold
     - ff_hot_low
     - ff_wcs_hot_low
     - ss_hot_rf_high
     - ff_cold_rf_low
   * - Width after the WMON trim (75 +/- 6 ps)
     - 75.9 ps, code 10
     - 75.6 ps, code 7
     - 74.7 ps, code 2
     - 75.2 ps, code 9
     - 74.7 ps, code 7
   * - Largest step (10 ps)
     - 21.9 ps, missed
     - 4.0 ps
     - 3.9 ps
     - 5.9 ps
     - 2.9 ps
   * - Monotonic
     - yes
     - yes
     - yes
     - yes
     - yes
   * - Vpp (0.8 V)
     - 1.023 V
     - 1.199 V
     - 1.174 V
     - 1.463 V
     - 1.301 V
   * - -10 dB band (4 GHz)
     - 8.70 GHz
     - 7.83 GHz
     - 7.75 GHz
     - 7.99 GHz
     - 7.94 GHz
   * - Margin under the mask (2 dB)
     - 7.21 dB
     - 7.91 dB
     - 8.84 dB
     - 6.23 dB
     - 6.91 dB
   * - Largest voltage across a driver device (1.5 V)
     - 1.18 V
     - 1.12 V
     - 1.12 V
     - 1.35 V
     - 1.16 V
   * - VDDRF droop
     - 1.9%
     - 2.5%
     - 2.5%
     - 2.4%
     - 2.6%

At ss_bcs_cold codes 0 to 2 give no pulse and codes 3 and 4 give runts under
0.3 V, so the step row is missed there although the tester still keeps a code
within 75 +/- 6 ps. The window still follows the rppd sheet through the DAC's
replica bias (``notes_trim.rst``). The case is on the pending list under
``corner_crossings``.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_bcs_cold
     - ff_hot_low
     - ff_wcs_hot_low
     - ss_hot_rf_high
     - ff_cold_rf_low
   * - block_ook_gate, GCLK errors of 13 pulses
     - 0
     - 0
     - 0
     - 0
     - 0
   * - block_splitter, output skew
     - 1.0 ps
     - 1.2 ps
     - 1.2 ps
     - 1.7 ps
     - 0.6 ps
   * - block_filter_ac, peak transimpedance
     - 42.7 ohm
     - 42.6 ohm
     - 41.6 ohm
     - 41.6 ohm
     - 42.6 ohm
   * - block_filter_ac, -10 dB band
     - 3.42 to 13.6 GHz
     - 3.42 to 13.6 GHz
     - 3.16 to 12.7 GHz
     - 3.17 to 12.8 GHz
     - 3.42 to 13.6 GHz
   * - block_output, Vpp with stand-ins
     - 0.91 V
     - 1.19 V
     - 1.17 V
     - 1.46 V
     - 1.29 V
   * - block_driver_supply_order, driver gate with VDD at 0
     - 0.40 V
     - 0.19 V
     - 0.19 V
     - 0.29 V
     - 0.28 V
   * - supply_order, OUT with VDD at 0, then as VDD rises
     - 22 mV, 14 mV
     - 24 mV, 14 mV
     - 27 mV, 17 mV
     - 32 mV, 19 mV
     - 24 mV, 20 mV
   * - supply_order, VDDRF current with VDD at 0
     - 162 uA
     - 58 uA
     - 58 uA
     - 95 uA
     - 187 uA

The block benches of the delay pair, the DAC and the edge gate are sweeps
whose figures feed ``corner_scale.rst``; at ss_bcs_cold and ss_hot_rf_high the
edge gate gives no pulse for skews of 60 ps or less, which is the threshold
that the trim window starts above. The width monitor's bench was not run at
the crossings, because the block configuration refuses a deck with no core
supply and the monitor has none. No pulse leaves in the supply-order runs,
either with VDD at 0 or as it rises.
