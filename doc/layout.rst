pulse_core layout
=================

pulse_core is drawn by one Magic script, ``layout/pulse_core.tcl``, from the
kit's device generators (``sg13g2::sg13_lv_nmos``, ``sg13g2::sg13_lv_pmos``
and ``sg13g2::rppd``). It contains the splitter, both delay cells, the edge
gate, the pulse buffer and the driver of ``spice/pulse_core.spice``, and
labels the nine ports of pulse_core on metal in the top cell.

Floorplan
---------

The blocks sit in signal order from left to right. The two delay cells are one
drawn cell placed twice, one above the other, in the same orientation. The
edge gate sits half way between their outputs, and the buffer and the driver
share one block on the right.

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - Origin (um)
     - Size (um)
   * - Splitter
     - splitter
     - 0, 39.3
     - 24.5 x 15.9
   * - Delay cell, tuned (VTUNE, B)
     - delay_cell
     - 36.5, 0
     - 123.3 x 46.3
   * - Delay cell, fixed (VFIX, A)
     - delay_cell
     - 36.5, 48.3
     - 123.3 x 46.3
   * - Edge gate
     - edge_gate
     - 169.8, 49.2
     - 23.2 x 21.7
   * - Pulse buffer and driver
     - output_stage
     - 206.0, 3.0
     - 72.9 x 74.6

Origins are those of each cell's own coordinates in the top cell. The core
measures 277.9 by 95.7 um.

.. image:: plots/pulse_core_layout.png
   :width: 100%

Every block is built the same way. NMOS devices stand in a row on a ptap rail
at the bottom and PMOS devices in a row under an ntap rail at the top, with a
routing channel between them that holds one Metal4 track for each net of the
block. A device's gate leaves at its left end, its sources join on a Metal1
bus beside the row (or on the rail itself when the source is the rail), and
its drains join on a Metal2 strap across the fingers. NMOS terminals rise to
their track on Metal3 and PMOS terminals come down on Metal5, so the two rows
never share a vertical layer and each net can keep its own track. The script
stops with an error if two wires of different nets would come closer than the
rule allows. Blocks are joined in the gaps between them on Metal4 and Metal5,
and VDD and VSS reach the rails of the splitter, the delay cells and the edge
gate through Metal2 straps in those gaps.

Each device is one line of the script with its W, L and fingers as in its
leaf schematic, so a size change is a one-line edit, for example::

   #   name type  W    L    ng rows  d    g    s
   mos M26  p     220  0.13 110 2    OUTN DN2  VDD  -dstep 5 -sstep 5

``rows`` splits the fingers into stacked rows of the same device, and the
options choose how often the drain and source straps are tapped.

Matching
--------

The fixed and the tuned delay cells are the same Magic cell in the same
orientation, so every device and every wire of one is repeated in the other.
Each cell's rppd resistors (R1 of 150 um, R2 and R3 of 80 um) are one array of
33 segments of 10 um, with R2 and R3 side by side and a dummy segment tied to
VSS at each end of the array. XN and XP swing in opposite directions and set
the delay through their charge, so each runs between empty track slots, and
their PMOS loads sit over the input pair.

The A and B routes to the edge gate are mirror images about the line half way
between the two cell outputs. Both are 1 um wide and 31.91 um long (printed by
``make layout``), one vertical Metal5 run in a shared column and two Metal4
stubs.

Driver straps and current loop
------------------------------

The driver's switch (280u, 140 fingers) stands in four rows of 35 fingers, and
the cascode (560u, 280 fingers) in eight rows right above it on the same column
grid, shifted by one finger. Each MID riser therefore goes straight up from
switch drains to cascode sources, and each D riser from cascode drains to the
D trunk, without leaving the device. The pulse current runs from the VSSRF
rail up through the switch and the cascode into the D trunk, and the D and
VSSRF ports are both taken at the driver's end of the block, so the loop is
about 50 um high and 20 um wide.

The peak drain current is about 57 mA at ff_cold (driver schematic). The kit's
limits ("SG13G2 Process Specification", Section 2.15, 11 years at 105 C) are
1 mA/um for Metal1, 2 mA/um for Metal2 to Metal5, 15 mA/um for TopMetal1,
0.3 mA per contact and 0.4 mA per via.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn, with its limit
     - Current at 57 mA peak
   * - D trunk
     - TopMetal1, 6 um, 90 mA
     - 57 mA
   * - VSSRF and VDDRF rails
     - TopMetal1, 6 um, over Metal1 to Metal5 of 1.9 um, 90 mA
     - 57 mA
   * - Contacts of a switch finger
     - about 5, 0.3 mA each
     - 0.41 mA
   * - Drain straps, between taps
     - Metal2, 1.4 um, 2.8 mA
     - 1.2 mA
   * - MID and D risers, six of each
     - Metal3, 1 um, 2 mA
     - 9.5 mA
   * - Via stacks from the D risers to the trunk
     - four Via3 and Via4 cuts and one TopVia1, 1.4 mA
     - 9.5 mA
   * - VSSRF risers of the upper switch rows
     - Metal3, 1 um, 2 mA
     - 7.1 mA
   * - Source buses of the upper rows, between taps
     - Metal1, 0.4 um, 0.4 mA
     - 0.6 to 1.2 mA

The trunks, rails, contacts and drain straps carry the peak current within
the kit's limit. The risers, their vias to the trunk and the source buses
carry up to 6.8 times their limit at the peak. The pulse lasts 75 ps in every 10 ns at 100 MHz, so each
carries on average at most a twentieth of its limit, and the limits are
stated for DC. The risers and buses therefore meet the kit's rule as an
average only, and a driver meant to meet it at the peak needs wider risers on
Metal3 to Metal5 in parallel, which the column pitch of 3.06 um between taps
does not allow.

The NMOS of the buffer and the driver stand in one isolated p-well on VSSRF: a
deep n-well (nBuLay) closed by an n-well ring on three sides and by the buffer
PMOS n-well on the fourth, all on VDDRF. The VSS and VSSRF grounds therefore
meet nowhere in the substrate. Latch-up ties (LU.b) stand between the devices
of that well.

Build and checks
----------------

You draw the core with::

   make layout

which runs Magic in batch with the kit's rc file and writes
``build/layout/pulse_core.mag`` and ``build/layout/pulse_core.gds``.
Magic writes no EXTBlock around rppd, so ``layout/extblock.py`` adds it to the
GDS. ``make layout-plot`` draws ``doc/plots/pulse_core_layout.png``.

The core is checked alone by ``signoff run signoff/pulse_core.toml``, and
``signoff extract signoff/pulse_core.toml pulse_core`` writes the extracted
netlist to ``build/extracted/pulse_core.spice`` (capacitance only).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - DRC, kit KLayout deck, one thread
     - 0 errors
     - ``signoff run signoff/pulse_core.toml``
   * - LVS, Magic and netgen
     - match, 86 devices and 9 ports, in port order
     - same run
   * - Area (pulse_core.area_um2)
     - 26,588 um2
     - same run
   * - Wiring capacitance (pulse_core.wiring_fF)
     - 1,291 fF
     - same run
   * - core_width, extracted, every corner
     - 82.4 to 266.7 ps, within 60 to 350 ps
     - same run
   * - fault_layout
     - caught by LVS
     - same run

That run ended ``SIGNOFF PASS``.

Extracted core
--------------

The core bench (``benches/core.sp``) drives IN with one falling edge through
50 ohm, holds VFIX at 0.30 V and VTUNE at 0.41 V through 1 kohm, feeds the
supplies through the package, and loads D with the first filter section into
50 ohm. It prints the FWHM of the pulse at G. The row core_width holds that
width between 60 and 350 ps on the extracted core at every corner. These
fixed voltages are a middle-of-window setting at tt only, so the width grows
at the slow corners, where the trim DAC would lower VTUNE.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic
     - Extracted core
   * - tt
     - 80.3 ps
     - 134.5 ps
   * - ss_hot
     - 113.8 ps
     - 201.3 ps
   * - ss_cold
     - 153.8 ps
     - 266.7 ps
   * - ff_cold
     - 49.9 ps
     - 82.4 ps

Both columns come from ``signoff sim signoff/pulse_core.toml core`` (with
``--schematic`` for the first), and the schematic has no wire loads. The drawn
wiring makes the pulse 1.65 to 1.73 times wider at a given setting, because
the width is set by the charge on XN and XP. XN carries 10.4 fF of wiring
against the 2 fF of the former estimate. A carries 117 fF against 3 fF, most of
it inside the large output devices, which also delays both edges by about
0.5 ns at tt.

In the whole circuit the extracted core replaces the schematic one, because
``signoff/biedgepulser.toml`` lists pulse_core as a leaf with its layout. The
trim bench at tt gave no pulse on the extracted core, and a pulse of about
140 ps at code 10 once the clock's high phase was made 2 ns long by hand,
against about 79 ps on the schematic. ``doc/notes_layout.rst`` gives the runs.

Isolated cascode
----------------

To give the cascode its own p-well with its body on MID, the script must split
the deep n-well pocket: an n-well strip between the switch rows and the cascode
rows, with its own ring closure and latch-up ties on MID for the cascode rows.
The MID risers cross that strip on Metal3 and need no change. The schematic of
the driver must also put the cascode's body on MID, or LVS will fail.
