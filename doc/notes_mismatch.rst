Pulse width under mismatch at the slow corners
==============================================

The row ``pulse_width_mismatch_corners`` trims eight mismatch samples at each
corner by WMON, as the datasheet's procedure does, and judges the width at
the driver gate at the kept code. At tt it reads the 16 samples of the row
``pulse_width_mismatch``. Four of the 24 samples at the other corners miss
75 +/- 6 ps (sign-off run of commit 2c439e4 by ``.ci/run`` in a clean
clone, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Kept widths, samples 1 to 8 (kept code)
     - Outside 69 to 81 ps
   * - ss_hot
     - 75.9 (11), 78.7 (8), 76.6 (2), 76.7 (9), 79.3 (10), 82.9 (0),
       107.2 (0), 80.6 (9)
     - 2
   * - ss_cold
     - 71.6 (10), 76.6 (7), 75.5 (0), 77.7 (9), 80.5 (9), 74.2 (1),
       107.0 (0), 77.9 (9)
     - 1
   * - ff_cold
     - 70.6 (15), 75.7 (15), 75.8 (12), 76.8 (15), 68.9 (15), 75.8 (11),
       73.6 (9), 73.7 (14)
     - 1

The samples that miss at ss keep code 0 and are still too wide, and the one
at ff_cold keeps code 15 and is still too narrow. The row stays on the
pending list, and the results in ``datasheet.rst`` give the figures of the
last sign-off run.

Cause
-----

The width is the difference of the delays of the fixed and the tuned cell.
At ss_hot each cell takes 1.43 ns from GCLK to its output edge, and most of
that delay is the ramp of XN into the detectors, which trip at about 0.79 V,
in the slow tail of the ramp (about 1.1 mV/ps), and the NAND latch (about
420 ps). The runs below took the core alone (the model bench's deck
``benches/model/core_codes.sp``, extracted core, schematic DAC, ss_hot,
code 2, seeds 1 to 12) and turned the kit's mismatch off (``mm_ok=0``) on
every device but one group.

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Spread of the fixed cell's A edge
   * - Detectors M7 to M10
     - 7.8 ps
   * - Latch M11 to M18
     - 6.9 ps
   * - Loads M31, M32, M5, M6
     - 5.1 ps
   * - Output taper
     - 2.6 ps
   * - Input pair M3, M4
     - 1.2 ps
   * - Tail bias R1, M1, M2
     - 0.5 ps

With every device drawn, the A-to-B separation spreads by 15.2 ps about its
nominal 90.6 ps. Mismatch in the gate and buffer alone spreads the width by
1.3 ps, and in the DAC alone by 2.5 ps.

The trim cannot take that spread up at ss_hot. The edge gate and buffer form
a full pulse at the driver gate only above about 86 ps of separation (79.4 ps
FWHM). At 78 ps of separation the pulse is a 0.50 V runt and at 70 ps it is
under 0.1 V. The row ``trim_step`` holds only while code 0 still forms a
pulse at every corner, so code 0 can sit no lower than about 70 ps of
separation at ss_hot. A sample is then trimmed down to 75 ps only if its
separation lies at most about 16 ps above nominal, about one standard
deviation.

At ff_cold the window ends at 84.6 ps at code 15 (trim bench, sign-off run
of commit b07eca5, kept code 12), so a sample whose pulse is more than about
10 ps narrower than nominal is still short at code 15. Moving the window up
there moves it up at ss as well, where the room is already too small.

Attempts
--------

Each attempt was run on the core alone as above, at ss_hot, with the device
sizes changed in the extracted netlist and the drawn wiring kept. None was
drawn.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Detectors skewed for a lower trip point (NMOS 2 um, PMOS 1 um, L
       0.3 um)
     - Separation at code 2 fell from 90.6 to 64.8 ps (no pulse at the gate)
       and its spread to 9.3 ps. The two ramps part only in their slow tail
       above about 0.6 V, so the trip point must stay there. With the latch
       of attempt 2 as well, the separation was 2 to 14 ps over all codes.
   * - 2
     - Latch M11 to M18 at 8 um, loads at four times the area with the same
       W/L (M31, M32 2.4/2.84 um, M5, M6 2.1/0.7 um, DAC replica 6.3/0.7 um),
       detectors 2/4 um, VFIX re-centred (R17 0.84 kohm)
     - Spread of one cell's A edge 8.3 ps (detectors 6.8, loads 3.8, latch
       2.9 ps) against 12.0 ps, separation spread 13.3 ps against 15.2 ps.
       Trimmed by WMON bisection on the core alone, 7 of seeds 1 to 8 kept
       69 to 81 ps, against 6 of 8 with the drawn sizes, and steps of 17 to 20 ps
       appeared near the knee. Code 0 of the nominal part is a 0.61 V runt.
   * - 3
     - Faster ramps: loads 2.5 times stronger (M31, M32 3 um, M5, M6
       2.6 um) with the tail as drawn
     - The tuned cell switched first at every code (separation -23 to
       -71 ps at tt, ss_hot and ff_cold), with XN still reset to 0.10 to
       0.14 V. The cause was not found. Keeping the drawn ratio of tail to
       load current would take a tail 2.5 times stronger. The two tails now
       draw 2 x 225 uA at 1.2 V, 5.4 pJ per pulse at 100 MHz, so that adds
       about 8 pJ at tt by hand calculation, where the energy row has 4.5 pJ
       left (15.5 against 20 pJ).
   * - Pulse path
     - Wiring on Y, on A, or on INB and G cut to 0.3 of its drawn value;
       buffer first stage 100u/56u; edge gate PMOS 420u; edge gate NMOS 60u
     - The separation at which the runt passes 0.1 V moved by at most 8 ps.
       The weaker NMOS stretches every pulse by about 20 ps, which moves
       the 75 ps point down as far as the knee, so the room is unchanged.

The spread of a cell is set by the detectors tripping on the slow tail of
the ramp, and a steeper ramp needs more tail current than the energy row
leaves. The room below nominal is set by the speed of the edge gate and
buffer at ss_hot, which sizing moved by a few ps only. Meeting the row needs
either a pulse path that forms a full pulse from about 45 ps of separation
at ss_hot, or a cell spread under about 6 ps of separation, and neither was
reached with the present architecture's sizes. The drawn circuit is
unchanged, and the row stays open with its measured figures.
