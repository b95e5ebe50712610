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
sets the peak after the pulse. The spread of peak drive current from ss_hot to
ff_cold is 2.54 and the spread of Vpp is 2.10. The compression leaves the
band (7.02 GHz) and the spectrum (5.39 dB under the mask) inside their rows
at ff_cold, and it keeps the stress under 1.5 V.

Every figure comes from the extracted core with the schematic filter, in the
``pulse`` bench at the trimmed code, in the sign-off run of this revision
(``signoff run signoff/biedgepulser.toml``). The drive is the current in the
drain strap into the filter (``XRw_drain``), which also carries the charge of
the drain capacitance, so it peaks about 40 ps after the cascode's channel
current and about 13% above it (43.5 against 38.6 mA at tt on the schematic
core, runs ``build/sim/pulse_sch`` and ``build/sim/pulse_sch0``).

.. list-table:: Drive, drain and amplitude (extracted core, pulse)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Trimmed code, width at the gate
     - 6, 73.9 ps
     - 2, 77.8 ps
     - 2, 77.0 ps
     - 12, 74.2 ps
   * - Peak drive current
     - 42.9 mA
     - 23.3 mA
     - 25.0 mA
     - 59.1 mA
   * - Drain minimum
     - 0.328 V
     - 0.465 V
     - 0.393 V
     - 0.263 V
   * - Drain maximum
     - 2.162 V
     - 1.623 V
     - 1.674 V
     - 2.643 V
   * - Vpp into 50 ohm
     - 1.408 V
     - 0.850 V
     - 0.933 V
     - 1.789 V
   * - -10 dB band
     - 7.61 GHz
     - 8.05 GHz
     - 8.19 GHz
     - 7.02 GHz
   * - Margin under the mask
     - 7.51 dB
     - 10.70 dB
     - 9.46 dB
     - 5.39 dB

.. list-table:: Largest voltage across each terminal pair (extracted core, pulse)
   :header-rows: 1

   * - Device, pair
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - cascode drain-gate
     - 1.001 V
     - 0.606 V
     - 0.680 V
     - 1.365 V
   * - cascode drain-source, drain-bulk
     - 1.007 V
     - 0.774 V
     - 0.846 V
     - 1.327 V
   * - cascode gate-source, gate-bulk
     - 0.934 V
     - 0.769 V
     - 0.823 V
     - 1.102 V
   * - switch drain-gate
     - 1.251 V
     - 1.149 V
     - 1.147 V
     - 1.361 V
   * - switch drain-source, drain-bulk
     - 1.219 V
     - 1.099 V
     - 1.069 V
     - 1.351 V
   * - switch gate-source, gate-bulk
     - 1.281 V
     - 1.133 V
     - 1.166 V
     - 1.405 V
   * - lift drain-gate (VDDRF to D)
     - 1.001 V
     - 0.606 V
     - 0.680 V
     - 1.365 V
   * - lift drain-source, drain-bulk (VDDRF to MID)
     - 0.934 V
     - 0.769 V
     - 0.823 V
     - 1.102 V
   * - lift gate-source, gate-bulk (D to MID)
     - 1.007 V
     - 0.774 V
     - 0.846 V
     - 1.327 V
   * - Worst pair (``vds_peak_v``)
     - 1.281 V
     - 1.149 V
     - 1.166 V
     - 1.405 V

The source-bulk pairs of the cascode and the lift, and that of the switch,
are zero by construction and are not listed. The margin at ff_cold is 95 mV,
so a wider switch does not fit: 130u gave 1.52 V there (``doc/notes_output.rst``).
