Drain budget
============

The driver's drain rests at VDDRF through Lp1, falls while the switch conducts
and rings above VDDRF once the pulse ends. Its window runs from the drain
voltage at which the cascode and switch leave saturation (about 0.25 V) up to
VDDRF + 1.5 V, the most that the cascode gate, which sits on VDDRF, may see.
Both driver NMOS devices and the MID lift count with every terminal pair,
bulk included. The cascode and the lift sit in their own p-well over nBuLay
with the bulk on MID, so their drain-bulk voltage equals their drain-source
voltage, and the switch has its bulk on VSSRF with its source.

At ss_hot and ss_cold the drain stays linear. At ff_cold it bottoms out near
0.26 V and the current compresses while Lp1 keeps building current, which
sets the peak after the pulse. The spread of peak current from ss_hot to
ff_cold is 2.47 and the spread of Vpp is 1.95. The compression leaves the
band (7.47 GHz) and the spectrum (5.31 dB under the mask) inside their rows
at ff_cold, and it keeps the stress under 1.5 V.

Every figure comes from the schematic, in the ``pulse`` bench at the trimmed
code (run ``build/sim/pulse_final``, ``signoff sim signoff/biedgepulser.toml
pulse --corner tt,ss_hot,ss_cold,ff_cold``). The drive in this table is the
channel current of the cascode, and the drain figures are from the measured
period. The bench now reads the drive as the current in the drain strap into
the filter (``XRw_drain``), which also carries the charge of the drain
capacitance and so peaks about 40 ps after the channel current. At tt it
peaks at 43.5 mA (run ``build/sim/pulse_sch``), where the channel current
peaks at 38.6 mA (run ``build/sim/pulse_sch0``, without the strap).

.. list-table:: Drive, drain and amplitude (schematic, pulse)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Trimmed code, width at the gate
     - 8, 75.2 ps
     - 13, 75.4 ps
     - 4, 73.8 ps
     - 7, 74.1 ps
   * - Peak drive current
     - 39.5 mA
     - 24.2 mA
     - 27.7 mA
     - 59.7 mA
   * - Drain minimum
     - 0.334 V
     - 0.458 V
     - 0.403 V
     - 0.259 V
   * - Drain maximum
     - 2.263 V
     - 1.726 V
     - 1.687 V
     - 2.746 V
   * - Vpp into 50 ohm
     - 1.488 V
     - 0.962 V
     - 0.933 V
     - 1.879 V
   * - -10 dB band
     - 7.67 GHz
     - 7.84 GHz
     - 8.49 GHz
     - 7.47 GHz
   * - Margin under the mask
     - 7.01 dB
     - 10.40 dB
     - 8.72 dB
     - 5.31 dB

.. list-table:: Largest voltage across each terminal pair (schematic, pulse)
   :header-rows: 1

   * - Device, pair
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - cascode drain-gate
     - 1.099 V
     - 0.673 V
     - 0.673 V
     - 1.464 V
   * - cascode drain-source, drain-bulk
     - 1.135 V
     - 0.909 V
     - 0.920 V
     - 1.455 V
   * - cascode gate-source, gate-bulk
     - 0.931 V
     - 0.771 V
     - 0.813 V
     - 1.104 V
   * - switch drain-gate
     - 1.238 V
     - 1.140 V
     - 1.148 V
     - 1.350 V
   * - switch drain-source, drain-bulk
     - 1.217 V
     - 1.097 V
     - 1.068 V
     - 1.336 V
   * - switch gate-source, gate-bulk
     - 1.264 V
     - 1.142 V
     - 1.153 V
     - 1.384 V
   * - lift drain-gate (VDDRF to D)
     - 1.099 V
     - 0.673 V
     - 0.673 V
     - 1.464 V
   * - lift drain-source, drain-bulk (VDDRF to MID)
     - 0.931 V
     - 0.771 V
     - 0.813 V
     - 1.104 V
   * - lift gate-source, gate-bulk (D to MID)
     - 1.135 V
     - 0.909 V
     - 0.920 V
     - 1.455 V
   * - Worst pair (``vds_peak_v``)
     - 1.264 V
     - 1.142 V
     - 1.153 V
     - 1.464 V

The source-bulk pairs of the cascode and the lift, and that of the switch,
are zero by construction and are not listed. The margin at ff_cold is 36 mV,
so a wider switch does not fit: 130u gave 1.52 V there (``doc/notes_output.rst``).
