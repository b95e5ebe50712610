biedgepulser datasheet
======================

biedgepulser sends one UWB pulse into 50 ohm for each falling edge of CLK that
carries an OOK bit of 1. The pulse is the impulse response of an on-chip
third-order Bessel bandpass filter, excited by a cascoded NMOS driver whose
gate receives a baseband pulse of about 75 ps made from two delayed clock edges.
You set the baseband width with the 4-bit TRIM code during production test and
read it back on the WMON pin. The block is built from sg13_lv devices of IHP
SG13G2 and runs from 1.08 to 1.32 V over -40 to 85 C.

The figures on this page come from the drawn core, extracted with its wiring
capacitance, together with the schematic filter, DAC, monitor and
decoupling, unless a figure says otherwise. The results table comes from the
sign-off run of this revision (``make signoff``, which runs ``signoff run`` on
``signoff/biedgepulser.toml`` and ``signoff/pulse_core.toml``), and each
figure names its bench and corner.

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
bit before the first falling edge.

Bring VDD up before VDDRF. VDDRF rising then moves the driver gate by at most
0.46 V and OUT by at most 44 mV (bench ``supply_order_core_first`` at the four
corners and the five crossings of ``crossings.rst``, run once). If VDDRF is
up first, the driver gate stays under 0.49 V and no pulse leaves while VDD is
at 0, and VDDRF draws 7 to 105 uA, most of it the gate leakage of the MOS
decoupling, but at the fast corners one full pulse leaves as VDD rises (1.39 V
on OUT at ff_cold, bench ``supply_order``).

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
height reads short, so the buffer brings every code to full height at the
driver gate. The error after trim is given in the results as the FWHM at the
driver gate at the kept code, against 75 ps.

WMON moves by 0.12 mV for each ps of width at 100 MHz and 1.2 V, and adjacent
codes are 2 to 7 ps apart, so your meter, its offset and the ground drop
between WMON's return and your meter's must together stay within about
0.2 mV; measure WMON against VSSRF at the part.

The code holds the width at the temperature and supply of the trim. A part
trimmed at tt, 27 C and 1.2 V (code 6) gives 82.8 ps at 85 C and 1.08 V and
64.3 ps at -40 C and 1.32 V (trim bench, ``crossings.rst``). If your part
must hold 75 +/- 6 ps over the whole range, trim it again at its operating
point, for example from a stored table of WMON readings.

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
     - 73.9 ps (-1.1)
     - 77.8 ps (+2.8)
     - 77.0 ps (+2.0)
     - 74.2 ps (-0.8)
     - trim
   * - Kept code (WMON reading)
     - 
     - 6 (8.98 mV)
     - 2 (8.25 mV)
     - 2 (8.31 mV)
     - 12 (9.77 mV)
     - trim
   * - Pulse width after trim, 16 mismatch samples
     - 75 +/- 6 ps
     - 72.0 to 79.0 ps
     - 
     - 
     - 
     - trim
   * - Width at code 0 and code 15
     - 
     - 59.4, 113.1 ps
     - 67.7, 156.0 ps
     - 65.4, 153.8 ps
     - 46.1, 85.4 ps
     - trim
   * - Largest step between codes
     - 10 ps
     - 4.9 ps
     - 7.1 ps
     - 7.0 ps
     - 3.8 ps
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
     - 1.408 V
     - 0.850 V
     - 0.933 V
     - 1.789 V
     - pulse
   * - -10 dB bandwidth
     - 4 GHz
     - 7.61 GHz
     - 8.05 GHz
     - 8.19 GHz
     - 7.02 GHz
     - pulse
   * - OOK margin under the mask, 16 Mb/s
     - 2 dB
     - 7.51 dB
     - 10.70 dB
     - 9.46 dB
     - 5.39 dB
     - pulse
   * - Energy per pulse at 100 MHz
     - 20 pJ (tt)
     - 15.2 pJ
     - 10.0 pJ
     - 10.0 pJ
     - 22.2 pJ
     - pulse
   * - Largest voltage across a driver device, bulk included
     - 1.5 V
     - 1.28 V
     - 1.15 V
     - 1.17 V
     - 1.41 V
     - pulse
   * - Peak drive current (drain strap)
     - 
     - 42.9 mA
     - 23.3 mA
     - 25.0 mA
     - 59.1 mA
     - pulse
   * - VDDRF droop during a pulse
     - 
     - 1.9%
     - 1.4%
     - 1.4%
     - 2.2%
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
     - 1.386 V, 2.9 mV
     - 0.816 V, 2.8 mV
     - 0.869 V, 2.8 mV
     - 1.779 V, 3.3 mV
     - ook
   * - PRBS9 bits sent wrongly, first 20 at 100 MHz
     - 0
     - 0
     - 
     - 
     - 
     - prbs

The amplitude stretch goal of 1.2 Vpp is met at tt and the energy stretch goal
of 10 pJ is missed (15.2 pJ). The amplitude at ss_hot has 6% of margin. Under
mismatch three of the 16 samples keep code 0, so the bottom of the window has
about 2 ps of margin at tt. Open items are on the pending list with their
reasons.

The spectrum is the model's OOK power spectral density for independent
equiprobable symbols in a 1 MHz resolution bandwidth, lines and continuous
part both, as in "A 9-pJ/Pulse 1.42-Vpp OOK CMOS UWB Pulse Generator for the
3.1-10.6-GHz FCC Band" (Bourdel et al., Section II.B), computed from one whole
10 ns period of the transistor pulse at each corner and checked from 0.5 to
30 GHz.

Curves
------

.. figure:: plots/pulse_tt.png

   Output and driver gate at the kept code, tt, extracted core (``make plots``
   from the sign-off run's pulse bench).

.. figure:: plots/spectrum_tt.png

   OOK spectrum at 16 Mb/s against the mask, tt, extracted core (same run).

.. figure:: plots/trim_corners.png

   FWHM at the driver gate against code at the four corners, extracted core
   (same run, trim bench).

.. figure:: plots/filter_ac.png

   Transimpedance of the filter with the driver's drain node, schematic
   (``make block BENCH=block_filter_ac CORNER=tt``, ``doc/filter.rst``).

.. figure:: plots/pulse_core_layout.png

   Layout of pulse_core (``make layout-plot``, ``doc/layout.rst``).

Area
----

The drawn core (pulse_core: splitter, both delay cells, edge gate, buffer and
driver) measures 292.3 by 83.0 um, 24,260 um2 (``signoff run
signoff/pulse_core.toml``). The rest is not drawn yet. Its capacitors add up
to 0.067 mm2 of thin-oxide MOS gate for the decoupling and 0.037 mm2 of MIM
(``make area``), of which WMON's averaging capacitor takes 0.023 mm2 and the
capacitor between VSS and VSSRF 0.011 mm2. The five filter inductors are lumped
models and not counted.
