biedgepulser datasheet
======================

biedgepulser sends one impulse-radio UWB pulse into 50 ohm for each falling
edge of CLK that carries an OOK bit of 1, and nothing for a bit of 0. The
pulse is the impulse response of an on-chip third-order Bessel bandpass filter
for the 3.1 to 10.6 GHz band. A cascoded NMOS driver excites the filter with a
current pulse, and its gate receives a baseband pulse of 75 ps that a
two-transistor gate makes from two delayed copies of the clock edge. You set
the baseband width once in production with the 4-bit TRIM code and read it
back on the WMON pin. The block uses sg13_lv devices of IHP SG13G2 and runs
from 1.08 to 1.32 V over -40 to 85 C.

Every figure on this page names the run that made it and says whether it
comes from the model, the schematic or the extracted layout. The tables are
generated from the sign-off runs by ``make datasheet``, in this revision from
``.ci/run`` in a clean clone of commit 2c439e4, and the curves by ``make
plots`` from the same run.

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
     - Pulse clock, up to 100 MHz. A pulse leaves after a falling edge whose
       bit is 1.
   * - DATA
     - input
     - VDD
     - OOK bit, taken at the rising edge of CLK before the falling edge that it
       enables.
   * - RST_N
     - input
     - VDD
     - Reset, active low, taken at the rising edge of CLK.
   * - PRBS_EN
     - input
     - VDD
     - High to send the internal PRBS9 instead of DATA, taken at the rising
       edge of CLK.
   * - TRIM3 to TRIM0
     - input
     - VDD
     - Static pulse-width code, 0 narrowest and 15 widest.
   * - OUT
     - output
     - VDDRF
     - Pulse into 50 ohm returned to the board ground.
   * - WMON
     - output
     - VDDRF
     - Width monitor, the driver gate voltage averaged over the clock period
       through 10 kohm and 34 pF.
   * - VDD, VSS
     - supply
     -
     - Core supply for the logic, delay cells, gate and DAC, 1.08 to 1.32 V.
   * - VDDRF, VSSRF
     - supply
     -
     - RF supply for the buffer, driver, filter and monitor, 1.08 to 1.32 V.
       VSSRF carries the driver's return current.

Each supply domain has its own decoupling inside the block. Read WMON
against VSSRF at the part.

Operation
---------

Sending OOK data
~~~~~~~~~~~~~~~~

Run CLK at your symbol rate and present one bit on DATA for each clock cycle.
The block takes the bit at the rising edge of CLK, and for a 1 the pulse
leaves after the falling edge that ends the same cycle. A 0 leaves OUT quiet.
The symbol rate is therefore the clock rate, up to 100 MHz. The OOK margin
under the mask in the electrical characteristics is given at 16 Mb/s, and the
spectral lines rise with the rate (see `Link budget with the model`_).

Hold PRBS_EN low for normal data. TRIM must stay at the code kept by the
production trim.

Sending PRBS9
~~~~~~~~~~~~~

With PRBS_EN high the block sends its own PRBS9 (x^9 + x^5 + 1) in place of
DATA, one bit per clock cycle, for spectrum and link tests. After a reset the
bits start 1, 0, 0, 0, 0, 0, 0, 0, 0, 1. The register stands still while
PRBS_EN is low and goes on where it stopped when PRBS_EN rises again. PRBS_EN
follows the same timing as DATA.

Input timing
------------

DATA, RST_N and PRBS_EN are taken at the rising edge of CLK. Outside the
window below they may change in either phase of CLK.

.. list-table::
   :header-rows: 1

   * - Requirement
     - Value
   * - CLK period
     - 10 ns or more
   * - CLK high before a falling edge that sends a pulse
     - 2.2 ns or more, the range from 2.2 to 4.9 ns being the one simulated
   * - DATA, PRBS_EN and RST_N set up before the rising edge of CLK
     - 2 ns
   * - DATA, PRBS_EN and RST_N held after the rising edge of CLK
     - 0.5 ns
   * - RST_N low after both supplies are up
     - 1 us or more, and through at least one whole low phase of CLK

The values hold at the pins and are the input delays that the routed logic
meets at its slow and fast corners.

After RST_N rises, the first bit is taken at the second rising edge of CLK,
and its pulse leaves on the falling edge after that. This is the fourth edge
of CLK after RST_N rises when RST_N rises while CLK is low, and the fifth when
it rises while CLK is high. While RST_N is low no new bit is taken, and a 1
already taken still leaves on its falling edge, so a reset never cuts a pulse
short or sends one off the clock grid. The delay from the falling edge of CLK
to the pulse at the driver gate is given in the electrical characteristics.

Power-up and supply order
-------------------------

Bring VDD up before VDDRF. After both supplies are up, hold RST_N low for at
least 1 us, and until CLK has been low for one whole low phase, before you
send data. A fast VDD ramp lifts VTUNE through the DAC's capacitors, and
VTUNE settles slowly, so pulses sent sooner are far too wide and fail the
width row. In a run at ss_hot with VDD up in 1 ns and VDDRF 29 ns later, and
RST_N released 35 ns after that, the first pulses were 604 ps wide at the
driver gate (0.62 Vpp on OUT) and came within 75 +/- 6 ps only 0.64 us after
both supplies were up, as VTUNE fell from 1.02 V to 0.315 V (code 2,
extracted core, ``benches/supply_order_core_first.sp`` lengthened to 1 us
with CLK at 100 MHz and DATA at 1, run once by hand). Start CLK low. If CLK
is parked high at power-up, the clock gate may hold an unknown bit until the
first falling edge of CLK, and that edge can send one pulse.

With VDD first, VDDRF rising moves the driver gate by at most 0.46 V and OUT
by at most 44 mV. With VDDRF first, the driver gate stays under 0.49 V while
VDD is at 0 and VDDRF draws 7 to 105 uA, most of it the gate leakage of the
MOS decoupling, but at the fast corners one full pulse leaves as VDD rises
(1.39 V on OUT at ff_cold). These figures come from the supply-order
testbenches on the extracted core at the four corners and the five crossings
(``make block BENCH=supply_order_core_first CORNER=...`` and
``BENCH=supply_order``, run once and recorded in the Corner crossings note,
section Blocks).

Trim procedure
--------------

Trim each part once, at your test temperature and supply, with the clock that
your system uses:

1. Apply VDD, then VDDRF. Run CLK at your clock frequency and duty cycle with
   DATA at 1 and PRBS_EN low, and release RST_N.
2. For each code from 0 to 15, set TRIM, wait at least 5 x 10 kohm x (34 pF
   plus the capacitance of your meter and cable), and read WMON against VSSRF
   with a meter of 10 Mohm or more.
3. Keep the code whose reading is nearest 75 ps x f_CLK x VDDRF (9.0 mV at
   100 MHz and 1.2 V).

WMON settles to the driver gate's baseline plus the pulse area times f_CLK.
A pulse at full height reads its FWHM this way, because the area of a
trapezoid is its height times its width at half height. The buffer brings
every code to full height at the driver gate, so the reading tracks the FWHM.
At 100 MHz and 1.2 V, WMON moves by 0.12 mV for each ps of width.

Your meter's error, its offset and the drop between VSSRF and your meter's
ground must together stay under half the smaller WMON step beside the kept
code, which the electrical characteristics give at each corner. A larger
error can keep a neighbour of the best code.

The electrical characteristics give the pulse width as its error after this
trim, the FWHM at the driver gate at the kept code less 75 ps, at each corner
and over 16 mismatch samples. The trim testbench sweeps the 16 codes and keeps
the code as step 3 does.

The code holds the width at the temperature and supply of the trim. A part
trimmed at tt, 27 C and 1.2 V (code 6) gives 82.8 ps at 85 C and 1.08 V, and
64.3 ps at -40 C and 1.32 V (trim testbench on the extracted core, ``make
block BENCH=trim CORNER=tt_hot_low`` and ``CORNER=tt_cold_high``, recorded in
the Corner crossings note, section Whole circuit). If your part must hold
75 +/- 6 ps over the whole range, trim it again at its operating point, for
example from a stored table of WMON readings.

The width also depends on how long CLK has been high before its falling edge,
which is why you trim with your own clock (see `Open items`_). The
electrical characteristics give the width at the kept code both in the trim
testbench, which sends a single pulse after a reset, and at 100 MHz.

Electrical characteristics
--------------------------

.. include:: results.rst
   :start-after: .. begin runs
   :end-before: .. end runs

At every corner OUT drives 100 fF of pad and 50 ohm, VDD, VSS and VDDRF are
fed through 0.2 ohm and 0.5 nH, VSSRF through 0.05 ohm and 0.1 nH, and CLK
and DATA are driven through 50 ohm with 100 ps edges. The corners are:

.. include:: results.rst
   :start-after: .. begin corners
   :end-before: .. end corners

Min and max are taken over the four corners, with the corner in parentheses,
and typ is the figure at tt. TRIM is at the code that the trim keeps at each
corner. Unless a row says otherwise, CLK runs at 100 MHz, while a single pulse
is the trim testbench's pulse after a reset.

.. include:: results.rst
   :start-after: .. begin characteristics
   :end-before: .. end characteristics

The OOK margin is the model's power spectral density for independent
equiprobable symbols in a 1 MHz resolution bandwidth, lines and continuous
part both, as in "A 9-pJ/Pulse 1.42-Vpp OOK CMOS UWB Pulse Generator for the
3.1-10.6-GHz FCC Band" (Bourdel et al., Section II.B), computed from one whole
10 ns period of the transistor pulse at each corner. The jitter is an estimate
from ``.noise`` of the delay cells, because ngspice has no periodic noise
analysis and its devices are silent in a transient.

Results against the specification
---------------------------------

Each row below is a row of the specification or of the project, judged by
``signoff`` at the corners that it names. A stretch row is a goal and gates
nothing. A row marked open was on the pending list when the run was made.

.. include:: results.rst
   :start-after: .. begin results
   :end-before: .. end results

.. include:: results.rst
   :start-after: .. begin checks
   :end-before: .. end checks

Open items
----------

These cases fall outside the rows above and are still open:

- At ss MOS with bcs passives, 1.08 V and -40 C, a corner that the
  specification's ranges allow but its corners do not name, codes 0 and 1
  give no pulse, codes 2 to 4 give runts under 0.6 V, and the largest step
  between codes is 22.4 ps against 10 ps. The kept code (7) gives 80.3 ps in
  the trim testbench and 81.4 ps at 100 MHz, against 81 ps (extracted core,
  ``make block BENCH=trim CORNER=ss_bcs_cold`` and ``BENCH=pulse``, recorded
  in the Corner crossings note, section Whole circuit). These runs predate the
  routed logic and were not repeated with it.
- With VDDRF up before VDD, one full pulse leaves as VDD rises at the fast
  corners (see `Power-up and supply order`_). Bring VDD up first.
- The width at the driver gate depends on the time since the rising edge of
  CLK. With the core alone at ss_hot and code 0 it was 54 ps after 1.0 ns
  high, 67 ps after 2.2 ns and 83.5 ps from a settled start (extracted core,
  the model testbench's core sweep, recorded in the Pulse model note, section
  Block figures). The cause is not found yet, so trim with your own clock.
- The driver's risers, their vias and the cascode source buses carry up to
  4.7 times the kit's DC current-density limit at the 59.1 mA peak of
  ff_cold. They meet the rule as an average only, because the pulse lasts
  75 ps in every 10 ns (pulse_core layout note, section Driver straps and
  current loop).
- Under mismatch the trim does not hold the width row at every corner. The
  row ``pulse_width_mismatch_corners`` (8 samples at each corner, WMON trim,
  extracted core) misses 75 +/- 6 ps in 4 of the 24 samples outside tt: at
  ss_hot and ss_cold a sample wider than nominal by more than about 16 ps of
  A-to-B separation is still 83 to 107 ps at code 0, and at ff_cold a
  narrow sample is still under 69 ps at code 15 (the results above give the
  figures of the last sign-off run). It stays open after three attempts,
  described in the design note ``notes_mismatch.rst``. The model takes the
  spread before trim from 8 mismatch samples of the core alone at each
  corner, 11.8 ps at tt and 22.3 ps at ss_hot, and keeps 96.4 % of its draws
  within the row at tt and 72.3 % at ss_hot (model testbench, recorded in the
  Pulse model note, section Mismatch samples). Expect some parts to trim
  outside the row at the slow corners and at ff_cold.
- Only the core (pulse_core) is drawn. The filter with its inductors, the
  DAC, the monitor, the decoupling and the placed logic are not assembled
  into one layout yet, and the inductors are lumped models with Q of 10.

Curves
------

Each curve is made by ``make plots`` from the sign-off run named under
`Electrical characteristics`_ (by default ``build/signoff/biedgepulser``).

.. figure:: plots/pulse_corners.png

   Output into 50 ohm and driver gate at the kept code at the four corners,
   extracted core (sign-off run, pulse testbench, measured period).

.. figure:: plots/spectrum_worst.png

   OOK spectrum at 16 Mb/s against the mask at the corner with the least mask
   margin, model fed the extracted core's pulse (sign-off run, pulse
   testbench).

.. figure:: plots/trim_corners.png

   FWHM at the driver gate against code at the four corners, with the kept
   code marked, extracted core (sign-off run, trim testbench).

.. figure:: plots/model.png

   Model against transistors: Vpp at the kept code at each corner, and both
   output pulses at tt, model and extracted core (sign-off run, model
   testbench).

.. figure:: plots/filter_ac.png

   Transimpedance of the filter with the driver's drain node, schematic
   (``make block BENCH=block_filter_ac CORNER=tt``, Output filter note).

.. figure:: plots/pulse_core_layout.png

   Layout of pulse_core (``make layout-plot``, pulse_core layout note).

Area
----

The drawn core takes the area that its sign-off run measures. The rest of
the block is not drawn yet, so its area is the sum of its largest parts: the
logic's die from the flow's floorplan, the capacitors from the schematics that
the sign-off run simulated, and the three filter inductors. The inductors are
lumped models, so each one's area is an estimate from its inductance for a
square spiral of the stated geometry.

.. include:: results.rst
   :start-after: .. begin area
   :end-before: .. end area

Link budget with the model
--------------------------

The pulse model builds each corner's output pulse from block figures of that
corner (the gate pulse of every code, the driver's Id(Vgs, Vds) and the
filter's response), adds trim quantisation, mismatch spread and a jitter
estimate from ``.noise``, and computes the OOK spectrum and a link budget
from it. Its amplitude agrees with the extracted core's within the figure
given in the electrical characteristics. The Pulse model note describes its
equations.

The model reads the block files that the model testbench leaves in a run
folder. The sign-off run holds one, or you can make one with ``make
model-run`` (into ``build/model_run``). Then run, with your own rate, range,
receiver noise figure and bandwidth::

   make model RATE=16e6 RANGE=3 NF=7 BANDWIDTH=7.5e9
   make model MODEL_RUN=build/signoff/biedgepulser RATE=100e6 RANGE=10

For each corner it prints:

.. list-table::
   :header-rows: 1

   * - Record
     - Contents
   * - PRBS9 spectrum
     - Least margin under the mask of a long PRBS9 stream at your rate, with
       its frequency, beside the figure for independent symbols, and a plot in
       ``build/model``
   * - Trim yield
     - Share of 100000 mismatch draws whose kept width lies within
       75 +/- 6 ps, with the mean, sigma, lowest and highest kept width
   * - Link
     - Mask margin at the worst line and the amplitude scale that meets the
       mask, peak power in 50 MHz and its margin to 0 dBm, pulse energy sent,
       path loss, energy received in band, average received power, receiver
       noise in the bandwidth, SNR and Eb/N0

The link is free space with 0 dBi antennas at both ends and a receiver band
centred in 3.1 to 10.6 GHz at 290 K. Where the OOK spectrum at your rate
stands over the mask, the model scales the pulse down until it meets it and
reports the scale, so a high rate shows as a lower Eb/N0 rather than a
spectrum over the mask. The figures are the model's, not the transistors'.
