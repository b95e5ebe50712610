Corner scale of the pulse width
===============================

The pulse width is the difference of two delays, so a slow-down common to both
cells scales it instead of cancelling. Two sweeps measure how much, both on the
schematic.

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

Whole circuit at each code
--------------------------

The trim bench of the sign-off run (``signoff run signoff/biedgepulser.toml``,
schematic) gives the FWHM and height at the driver gate for every code. The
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
     - 56.6 / 1.16
     - no pulse
     - 53.2 / 0.64
     - 61.4 / 1.39
     - 0, 0.94, 1.08
   * - 4
     - 65.9 / 1.23
     - no pulse
     - 78.2 / 0.95
     - 68.5 / 1.39
     - 0, 1.19, 1.04
   * - 5
     - 68.7 / 1.24
     - 30.8 / 0.18
     - 84.1 / 1.03
     - 71.1 / 1.39
     - 0.45, 1.22, 1.03
   * - 8
     - 76.6 / 1.26
     - 49.3 / 0.57
     - 97.9 / 1.14
     - 78.6 / 1.37
     - 0.64, 1.28, 1.03
   * - 12
     - 88.5 / 1.26
     - 75.3 / 0.92
     - 114.7 / 1.16
     - 90.0 / 1.35
     - 0.85, 1.30, 1.02
   * - 15
     - 98.0 / 1.25
     - 87.2 / 1.06
     - 126.1 / 1.15
     - 99.1 / 1.33
     - 0.89, 1.29, 1.01

At the driver gate the two slow corners part company. At ss_cold the width
grows by 1.29 at a fixed code, while at ss_hot the gate and buffer shorten the
pulse so much that codes 0 to 4 give nothing and code 15 reaches only 0.89 of
its tt width. The DAC's string current falls at cold (the replica's threshold
rises), which slows the tuned cell at ss_cold but not at ss_hot, and the gate and
buffer need about 72 ps between A and B at both slow corners before the pulse
reaches the driver gate. The ``trim_step`` row at ss_hot stays open until the
window scales up at ss_hot as well.
