Corner crossings
================

Beyond the four corners of the specification, the whole-circuit trim, pulse
and supply-order benches and the block benches of the output stage were run
once, outside CI, at five crossings that the specification's ranges allow,
and the trim and pulse benches also at typical process at both ends of the
supply and temperature range. They are defined in ``benches/blocks.toml`` and
run with ``make block BENCH=... CORNER=...``. The whole-circuit figures are
from the extracted core with the schematic filter, DAC, monitor and
decoupling, and the block figures from the schematics, all on the final
sizes, from ``signoff sim benches/blocks.toml BENCH --corner ...``.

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
   * - tt_hot_low
     - tt, typical
     - 1.08 V, 1.08 V
     - 85 C
   * - tt_cold_high
     - tt, typical
     - 1.32 V, 1.32 V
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
     - tt_hot_low
     - tt_cold_high
   * - Width after the WMON trim (75 +/- 6 ps)
     - 80.3 ps, code 7
     - 73.4 ps, code 7
     - 74.5 ps, code 4
     - 74.3 ps, code 6
     - 74.0 ps, code 8
     - 73.2 ps, code 4
     - 76.4 ps, code 10
   * - Width at tt's code 6
     -
     -
     -
     -
     -
     - 82.8 ps
     - 64.3 ps
   * - Largest step (10 ps)
     - 22.4 ps, missed
     - 5.1 ps
     - 5.2 ps
     - 7.1 ps
     - 3.9 ps
     - 5.9 ps
     - 4.1 ps
   * - Monotonic
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
   * - Vpp (0.8 V)
     - 1.027 V
     - 1.156 V
     - 1.155 V
     - 1.437 V
     - 1.258 V
     - 1.045 V
     - 1.764 V
   * - -10 dB band (4 GHz)
     - 8.10 GHz
     - 7.56 GHz
     - 7.48 GHz
     - 7.73 GHz
     - 7.62 GHz
     - 7.87 GHz
     - 7.22 GHz
   * - Margin under the mask (2 dB)
     - 8.47 dB
     - 8.96 dB
     - 8.52 dB
     - 7.07 dB
     - 8.05 dB
     - 9.20 dB
     - 5.60 dB
   * - Largest voltage across a driver device (1.5 V)
     - 1.18 V
     - 1.14 V
     - 1.14 V
     - 1.38 V
     - 1.17 V
     - 1.14 V
     - 1.42 V
   * - VDDRF droop
     - 1.5%
     - 1.8%
     - 1.9%
     - 1.8%
     - 1.9%
     - 1.6%
     - 2.2%

At ss_bcs_cold codes 0 and 1 give no pulse and codes 2 to 4 give runts under
0.6 V, so the step row is missed there, and the tester keeps code 7 at
80.3 ps, 0.7 ps inside the row, which gives 81.4 ps once the cells have
settled at 100 MHz (pulse bench, third period). The bcs passives raise the DAC's string
current and shrink its rhigh share by more than the rppd around it, and both
pull the bottom of the window under the pulse path's threshold at -40 C. The
case is on the pending list under ``corner_crossings``.

A part trimmed at tt keeps its code over temperature and supply. At 85 C and
1.08 V the tt code gives 82.8 ps, and at -40 C and 1.32 V 64.3 ps, so a part
that must hold 75 +/- 6 ps over the whole range is trimmed again at its
operating point (``datasheet.rst``).

Blocks
------

The ook_gate, splitter and filter schematics did not change since their
benches ran at the crossings, so those rows are from that run and were not
repeated. The output stage (pulse_buffer and driver with stand-in gate
pulses) and the supply-order benches ran again on the final sizes; the
supply-order benches simulate the whole circuit with the extracted core.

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
   * - block_width_monitor, WMON for 75 ps at 100 MHz
     - 8.14 mV
     - 8.14 mV
     - 8.13 mV
     - 9.94 mV
     - 8.14 mV
   * - block_output, Vpp with stand-ins
     - 0.82 V
     - 1.09 V
     - 1.05 V
     - 1.30 V
     - 1.18 V
   * - block_driver_supply_order, driver gate with VDD at 0
     - 0.28 V
     - 0.16 V
     - 0.15 V
     - 0.22 V
     - 0.21 V
   * - supply_order (VDDRF first), driver gate and OUT with VDD at 0
     - 0.47 V, 24 mV
     - 0.07 V, 25 mV
     - 0.06 V, 27 mV
     - 0.09 V, 33 mV
     - 0.34 V, 24 mV
   * - supply_order (VDDRF first), driver gate and OUT as VDD rises
     - 0.01 V, 14 mV
     - 0.01 V, 14 mV
     - 0.01 V, 17 mV
     - 0.01 V, 19 mV
     - 1.08 V, 1110 mV: one pulse
   * - supply_order, VDDRF current with VDD at 0
     - 7 uA
     - 55 uA
     - 55 uA
     - 31 uA
     - 40 uA
   * - supply_order_core_first, driver gate and OUT as VDDRF rises
     - 0.45 V, 30 mV
     - 0.32 V, 31 mV
     - 0.32 V, 37 mV
     - 0.42 V, 44 mV
     - 0.43 V, 31 mV

The supply-order benches also ran at the four corners of the specification.
With VDDRF up first, one full pulse leaves as VDD rises at ff_cold (1.39 V on
OUT) as it does at ff_cold_rf_low, and none at tt, ss_hot and ss_cold (20 mV
or less). The two delay cells settle as they do after a falling clock edge,
and the fixed cell settles first. With VDD up first, the driver gate stays
under 0.46 V as VDDRF rises and OUT moves by at most 44 mV at the four corners
and the five crossings, so the datasheet asks for VDD before VDDRF. The case
is on the pending list under ``power_up_pulse``.

The block benches of the delay pair, the DAC and the edge gate are sweeps whose
figures fed ``corner_scale.rst`` for the earlier sizes; they were not rerun.
