biedgepulser datasheet
======================

biedgepulser sends one UWB pulse into 50 ohm for each falling edge of CLK that
carries an OOK bit of 1. The pulse is the impulse response of an on-chip
third-order Bessel bandpass filter, excited by a cascoded NMOS driver whose
gate receives a baseband pulse of about 75 ps made from two delayed clock edges.
You set the baseband width with the 4-bit TRIM code during production test and
read it back on the WMON pin. The block is built from sg13_lv devices of IHP
SG13G2 and runs from 1.08 to 1.32 V over -40 to 85 C.

Every figure on this page comes from transistor schematics with estimated wire
loads; nothing is drawn or extracted yet. The figures in the results table come
from the sign-off run of this revision (``make signoff``, which runs
``signoff run signoff/biedgepulser.toml``), and each names its bench and corner.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Supply
     - Function
   * - CLK
     - input
     - VDD
     - Pulse clock, up to 100 MHz. A pulse leaves about 0.8 ns after a falling
       edge whose bit is 1 (tt).
   * - DATA
     - input
     - VDD
     - OOK bit, taken on the rising edge of CLK before the falling edge it
       enables.
   * - RST_N
     - input
     - VDD
     - Reset, active low. While it is low no new bit is taken, and a 1 already
       taken still leaves on its falling edge.
   * - PRBS_EN
     - input
     - VDD
     - High to send an internal PRBS9 (x^9 + x^5 + 1) instead of DATA.
   * - TRIM3 to TRIM0
     - input
     - VDD
     - Static pulse-width code, 0 narrowest, 15 widest.
   * - OUT
     - output
     - VDDRF
     - Pulse into 50 ohm returned to the board ground.
   * - WMON
     - output
     - VDDRF
     - Width monitor: the driver gate voltage averaged over the clock period,
       through 10 kohm.
   * - VDD, VSS
     - supply
     -
     - Core supply, 1.08 to 1.32 V.
   * - VDDRF, VSSRF
     - supply
     -
     - RF supply, 1.08 to 1.32 V. VSSRF carries the driver's return current.

DATA, RST_N and PRBS_EN are synchronous inputs: each must be stable around the
rising edge of CLK, with the same setup and hold. After power-up, hold RST_N low
through at least one low phase of CLK, so that the clock gate takes a known
bit before the first falling edge. Bring VDDRF up in either order with VDD; with
VDD at 0 the driver gate stays low (under 0.35 V during a 1 ns VDDRF ramp) and
VDDRF draws tens of uA (bench ``supply_order``, tt and ff_cold, run once).

Trim procedure
--------------

Trim each part once, at the test temperature:

1. Apply VDD and VDDRF, run CLK at 100 MHz with DATA at 1, and release RST_N.
2. For each code from 0 to 15, set TRIM, wait at least 5 x 10 kohm x (34 pF
   plus the capacitance of your meter and cable), and read WMON with a meter of
   10 Mohm or more.
3. Keep the code whose reading is nearest 75 ps x f_CLK x VDDRF (9.0 mV at
   100 MHz and 1.2 V).

A pulse at full height reads its FWHM this way, because the area of a
trapezoid is its height times its width at half height. A pulse below full
height reads short, which is why the width after trim is above 81 ps at ss_hot
and ss_cold today (see the results). The error after trim is given in the
results as the FWHM at the driver gate at the kept code, against 75 ps.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench
   * - Pulse width after trim (FWHM at the driver gate)
     - 75 +/- 6 ps
     - 76.6 ps (+1.6)
     - 83.7 ps (+8.7), open
     - 84.1 ps (+9.1), open
     - 76.1 ps (+1.1)
     - trim
   * - Kept code (WMON reading)
     -
     - 8 (9.15 mV)
     - 14 (8.11 mV)
     - 5 (8.22 mV)
     - 7 (10.00 mV)
     - trim
   * - Pulse width after trim, 16 mismatch samples
     - 75 +/- 6 ps
     - 74.2 to 76.5 ps
     -
     -
     -
     - trim
   * - Largest step between codes
     - 10 ps
     - 3.2 ps
     - 30.8 ps, open
     - 7.5 ps
     - 3.1 ps
     - trim
   * - Monotonic over 16 codes
     - yes
     - yes
     - yes
     - yes
     - yes
     - trim
   * - Output amplitude
     - 0.8 Vpp
     - 1.047 V
     - 0.810 V
     - 0.856 V
     - 1.211 V
     - pulse
   * - -10 dB bandwidth
     - 4 GHz
     - 6.14 GHz
     - 6.02 GHz
     - 6.52 GHz
     - 3.93 GHz, open
     - pulse
   * - OOK margin under the mask, 16 Mb/s
     - 2 dB
     - 6.94 dB
     - 9.39 dB
     - 9.68 dB
     - 5.13 dB
     - pulse
   * - Energy per pulse at 100 MHz
     - 20 pJ (tt)
     - 11.8 pJ
     - 8.5 pJ
     - 7.7 pJ
     - 15.8 pJ
     - pulse
   * - Largest voltage across a driver device
     - 1.5 V
     - 1.30 V
     - 1.14 V
     - 1.23 V
     - 1.58 V, open
     - pulse
   * - VDDRF droop during a pulse
     -
     - 2.7%
     - 2.3%
     - 2.0%
     - 3.1%
     - pulse
   * - OOK symbols sent wrongly (10110010)
     - 0
     - 0
     - 0
     - 0
     - 0
     - ook
   * - Weakest 1 and strongest 0
     - 0.4 V, 0.04 V
     - 1.039 V, 0.7 mV
     - 0.802 V, 0.5 mV
     - 0.854 V, 0.5 mV
     - 1.202 V, 0.9 mV
     - ook

The stretch goals are missed: 1.047 Vpp at tt against 1.2 V, and 11.8 pJ
against 10 pJ. Open rows are on the pending list with their reasons.

The spectrum is the model's OOK power spectral density for independent
equiprobable symbols in a 1 MHz resolution bandwidth, lines and continuous
part both, as in "A 9-pJ/Pulse 1.42-Vpp OOK CMOS UWB Pulse Generator for the
3.1-10.6-GHz FCC Band" (Bourdel et al., Section II.B), computed from one whole
10 ns period of the transistor pulse at each corner and checked from 0.5 to
30 GHz.

Curves
------

.. figure:: plots/pulse_tt.png

   Output and driver gate at the kept code, tt, schematic (``make plots`` from
   the sign-off run's pulse bench).

.. figure:: plots/spectrum_tt.png

   OOK spectrum at 16 Mb/s against the mask, tt, schematic (same run).

.. figure:: plots/trim_corners.png

   FWHM at the driver gate against code at the four corners, schematic
   (same run, trim bench).

Area
----

The block is not drawn yet, so its area is not known. The MIM capacitors of
the schematics add up to 0.593 mm2 (``make area``), of which the decoupling
takes 0.568 mm2 and WMON's averaging capacitor 0.023 mm2. The five filter
inductors are lumped models and not counted.
