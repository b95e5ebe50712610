Corner scale of the pulse width
===============================

The pulse width is the difference of two delays, so a slow-down common to both
cells scales it instead of cancelling. Two sweeps measure how much, both on the
schematic and both before the core was drawn; the window on the drawn core is
in ``notes_trim.rst``.

Delay pair at fixed control voltage
-----------------------------------

This sweep was run once, outside CI, before the DAC was sized, with the block
bench ``benches/block/delay_pair.sp`` on the first-cut delay cells (before their
output stages were resized for the real edge gate). Both control voltages were
held at fixed offsets below the replica's gate, and W is the delay from A rising
to B rising at 50%. The W column is tt; the others are the ratio to tt.

.. list-table::
   :header-rows: 1

   * - VTUNE below the replica gate
     - W at tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0 mV
     - 188.7 ps
     - 1.23
     - 1.52
     - 0.85
   * - 40 mV
     - 154.4 ps
     - 1.24
     - 1.52
     - 0.85
   * - 80 mV
     - 120.7 ps
     - 1.23
     - 1.51
     - 0.84
   * - 120 mV
     - 86.7 ps
     - 1.20
     - 1.49
     - 0.85
   * - 160 mV
     - 52.5 ps
     - 1.23
     - 1.48
     - 0.87

At a fixed overdrive the scale spans 0.85 to 1.52. With the tap offsets set by
the string current through the same replica, as the DAC now does, the scale of
W at a fixed code narrowed to 0.94 to 1.25 at the A and B edges.

Window with full-drive PMOS loads
---------------------------------

The delay cells now charge XN and XP through a PMOS whose gate is on VSS,
so the window follows MOS speed. The block bench
``benches/block/delay_pair.sp`` (schematic, trim bench clock, the final path
sizes but a load of 0.8/1.35 um) gives W from A to B at codes 0 and 15 and
the ratio to tt. The ss_bcs_cold row is the crossing of slow MOS with fast
passives at 1.08 V and -40 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - W at code 0
     - W at code 15
     - Scale
   * - tt
     - 65 ps
     - 101 ps
     - 1
   * - ss_hot
     - 88 ps
     - 136 ps
     - 1.35
   * - ss_cold
     - 79 ps
     - 125 ps
     - 1.22 to 1.24
   * - ss_bcs_cold
     - 71 ps
     - 114 ps
     - 1.09 to 1.13
   * - ff_cold
     - 49 ps
     - 77 ps
     - 0.76

The path needs 1.24 times its tt value of W for a 75 ps pulse at both slow
corners and 0.95 at ff_cold (same bench), so the PMOS window tracks the
path at ss_cold and over-tracks at ss_hot and ff_cold. The load loses more
current at hot than the short-channel path does. The remaining sheet
dependence comes through the DAC, whose tap currents follow the replica's
overdrive and with it the string current, so the window at ss with bcs
passives is 0.91 of its ss_cold value.

For comparison, the same bench with the rppd loads of the first whole
circuit scaled by 1.07 at ss_hot, 1.25 at ss_cold and 0.95 at ff_cold, and a
load of half rppd and half PMOS by 1.17, 1.24 and 0.85, but by only 1.0 at
ss with bcs passives.

Whole circuit at each code
--------------------------

The trim bench (``signoff sim signoff/biedgepulser.toml trim``, schematic,
CLK high for 2.2 ns) gives the FWHM at the driver gate for every code. The
scale columns are the ratio to tt at the same code.

.. list-table::
   :header-rows: 1

   * - Code
     - tt (ps / V)
     - ss_hot
     - ss_cold
     - ff_cold
     - Scale ss_hot, ss_cold, ff_cold
   * - 0
     - 57.7 / 1.25
     - 66.6 / 0.98
     - 37.6 / 0.41
     - 45.6 / 1.38
     - 1.15, 0.65, 0.79
   * - 2
     - 62.9 / 1.25
     - 75.2 / 1.09
     - 50.1 / 0.66
     - 48.8 / 1.38
     - 1.20, 0.80, 0.78
   * - 4
     - 68.0 / 1.25
     - 84.7 / 1.12
     - 62.7 / 0.84
     - 52.1 / 1.37
     - 1.25, 0.92, 0.77
   * - 6
     - 74.5 / 1.24
     - 96.6 / 1.12
     - 74.1 / 1.09
     - 56.1 / 1.36
     - 1.30, 0.99, 0.75
   * - 8
     - 80.3 / 1.22
     - 106.7 / 1.10
     - 87.0 / 1.16
     - 60.0 / 1.35
     - 1.33, 1.08, 0.75
   * - 12
     - 95.0 / 1.22
     - 129.1 / 1.13
     - 116.8 / 1.16
     - 71.3 / 1.32
     - 1.36, 1.23, 0.75
   * - 15
     - 105.1 / 1.24
     - 144.4 / 1.14
     - 132.3 / 1.18
     - 79.5 / 1.33
     - 1.37, 1.26, 0.76

Near the bottom of the window the scale at ss_cold is below 1 because the
path, not the window, sets the width there: the pulse is still forming and
is under full height. From code 8 up, where every corner has a full-height
pulse, the width scales by 1.33 to 1.37 at ss_hot, 1.08 to 1.26 at ss_cold and
0.75 at ff_cold. The tester keeps code 6 at tt (74.5 ps), code 2 at ss_hot
(75.2 ps), code 7 at ss_cold (80.5 ps) and code 14 at ff_cold (76.9 ps).
At ss_cold WMON reads the 74.1 ps pulse of code 6 as 69.2 ps, so the tester
keeps the next code.

At the crossings (``signoff sim benches/blocks.toml trim``, schematic) the
window at ss with bcs passives, 1.08 V and -40 C (run ``trim_x1``) gives no
pulse at codes 0 to 2 and 118.1 ps at code 15, a scale of 0.89 of ss_cold at
code 15. With ff MOS and wcs passives at 1.08 V and 85 C (run ``trim_x2``)
codes 0 and 15 give 71.3 and 117.2 ps, a scale of 1.24 and 1.12 of tt, and
fast and hot at 1.08 V with bcs passives (run ``trim_x3``) 57.3 and 106.6 ps,
a scale of 0.99 and 1.01.
