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
     - 0, 33.0
     - 24.5 x 15.9
   * - Delay cell, tuned (VTUNE, B)
     - delay_cell
     - 36.5, 0
     - 133.1 x 39.9
   * - Delay cell, fixed (VFIX, A)
     - delay_cell
     - 36.5, 42.0
     - 133.1 x 39.9
   * - Edge gate
     - edge_gate
     - 179.6, 26.2
     - 23.2 x 33.0
   * - Pulse buffer and driver
     - output_stage
     - 215.8, 3.0
     - 88.2 x 64.5

Origins are those of each cell's own coordinates in the top cell. The core
measures 303.0 by 83.0 um.

.. image:: plots/pulse_core_layout.png
   :width: 100%

Every block is built the same way. NMOS devices stand in a row over a ptap
rail at the bottom and PMOS devices in a row under an ntap rail at the top,
with a routing channel between them. A device's gate leaves at its left end,
its sources join on a Metal1 bus beside the row (or on the rail itself when
the source is the rail), and its drains join on a Metal2 strap across the
fingers. Each net of the block runs horizontally on one Metal4 track in the
channel, 0.4 um wide unless the script gives it a width of its own. NMOS
terminals rise to their track on Metal3 and PMOS terminals come down on
Metal5, so the two rows never share a vertical layer. The script stops with an
error if two wires of different nets would come closer than the rule allows.
Blocks are joined in the gaps between them on Metal4 and Metal5, and VDD and
VSS reach the rails of the splitter, the delay cells and the edge gate through
Metal2 straps in those gaps.

Each device is one line of the script with its W, L and fingers as in its
leaf schematic, so a size change is a one-line edit, for example::

   #   name type  W    L    ng  rows  d    g     s
   mos M26  p     440  0.13 220 4     OUTN DN2   VDD  -dstep 5 -sstep 5

``rows`` splits the fingers into stacked rows of the same device, and the
options choose how often the drain and source straps are tapped. Each
generated device gets a cell name of its own, because Magic names generated
cells by a short hash of their parameters and draws a second device into a
cell whose name is taken.

Delay cells
-----------

The delay cell is laid out so that XN and XP, whose charge sets the delay,
stay short. Its channel is packed: nets whose tracks do not overlap share a
level, which brings the channel down from 27 slots to nine levels. XN, XP and
OUTN keep the levels on either side free along their length, and the tracks of
XN, XP, TAIL and the latch nodes are 0.2 um wide. The NMOS devices
hang from the channel instead of standing on the rail, because the 10 um
segments of R1 make the row about 12 um high, and their rail sources join the
rail through Metal1. The XN devices (M7, M3, with M8, M31 and M5 above them) and
the XP devices (M4, M9, with M6, M32 and M10 above them) stand side by side
in the middle of the cell, between the tail source and the latch.

The fixed and the tuned delay cells are the same Magic cell in the same
orientation, so every device and every wire of one is repeated in the other.
R1 (150 um) is one array of 15 segments of 10 um with a dummy segment tied to
VSS at each end.

The A and B routes to the edge gate are mirror images about the line half way
between the two cell outputs. Both are 1 um wide and 28.74 um long (printed by
``make layout``), one vertical Metal5 run in a shared column and two Metal4
stubs.

Driver straps and current loop
------------------------------

The driver's switch M1 (116u, 58 fingers) stands in one row on the VSSRF
rail, and the cascode M2 (560u, 280 fingers) in five rows of 56 right above
it on the same column grid, shifted by one finger. Each MID riser therefore
goes straight up from switch drains to cascode sources, and each D riser from
cascode drains to the D trunk, without leaving the device. The lift M3 (40u,
20 fingers) stands in one row on top of the cascode rows, with its sources on
the MID risers and its drains between the D risers. The pulse current runs
from the VSSRF rail up through the switch and the cascode into the D trunk,
and the D and VSSRF ports are both taken at the driver's end of the block, so
the loop is about 30 um high and 30 um wide.

The peak drive current is 59.1 mA at ff_cold (``pulse`` bench, extracted
core, from ``doc/drain_budget.rst``). The kit's limits ("SG13G2 Process
Specification", Section 2.15, 11 years at 105 C) are 1 mA/um for Metal1,
2 mA/um for Metal2 to Metal5, 15 mA/um for TopMetal1, 0.3 mA per contact and
0.4 mA per via.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn, with its limit
     - Current at 59.1 mA peak
   * - D trunk
     - TopMetal1, 6 um, 90 mA
     - 59.1 mA
   * - VSSRF and VDDRF rails
     - TopMetal1, 6 um, over Metal1 to Metal5 of 1.9 um, 90 mA
     - 59.1 mA
   * - Switch sources to the VSSRF rail
     - Metal1 over the whole row, 29 um, 29 mA
     - 59.1 mA over 58 columns
   * - Contacts of a switch finger
     - about 5, 1.5 mA
     - 1.02 mA
   * - Switch drain strap, between taps
     - Metal2, 1.4 um, 2.8 mA
     - 2.1 mA
   * - MID risers, ten
     - Metal3, 1 um, 2 mA
     - 5.9 mA
   * - D risers, nine
     - Metal3, 1 um, 2 mA
     - 6.6 mA
   * - Via stacks from the D risers to the trunk
     - four Via3 and Via4 cuts and one TopVia1, 1.4 mA
     - 6.6 mA
   * - Cascode source buses, between taps
     - Metal1, 0.65 um, 0.65 mA
     - up to 0.9 mA

The trunks, rails, switch sources, contacts and drain straps carry the peak
current within the kit's limit. The risers, their vias to the trunk and the
cascode source buses carry up to 4.7 times their limit at the peak. The pulse
lasts 75 ps in every 10 ns at 100 MHz, so each carries on average at most a
twentieth of its limit, and the limits are stated for DC. They therefore meet
the kit's rule as an average only. A driver meant to meet it at the peak needs
wider risers on Metal3 to Metal5 in parallel, which the column pitch of
3.06 um between taps does not allow.

Isolated wells
--------------

The NMOS of the buffer and the switch stand in an isolated p-well on VSSRF: a
deep n-well (nBuLay) closed by an n-well ring on three sides and by the buffer
PMOS n-well on the fourth, all on VDDRF. The VSS and VSSRF grounds therefore
meet nowhere in the substrate. Latch-up ties stand between the devices of that
well.

The cascode and the lift stand in a second p-well of their own over the same
nBuLay, tied to MID. An n-well strip 0.8 um wide runs between the switch row
and the lowest cascode row, a second one runs up their left side to the PMOS
n-well, and the outer ring closes the right side, so no terminal pair of M2
or M3 sees more than its drain-source voltage. The MID and D risers cross the
strip on Metal3. Each cascode and lift row has a ptap hung from its MID
source bus, 0.3 um clear of the gates (pSD.j), which ties the well to MID
along every row.

Build and checks
----------------

You draw the core with::

   make layout

which runs Magic in batch with the kit's rc file and writes
``build/layout/pulse_core.mag`` and ``build/layout/pulse_core.gds``.
Magic writes no EXTBlock around rppd, so ``layout/extblock.py`` adds it to the
GDS. ``build/layout.log`` lists the track of every net. ``make layout-plot``
draws ``doc/plots/pulse_core_layout.png``.

You extract the core for simulation with::

   make pex

which runs ``layout/extract.tcl``: Magic flattens the core, extracts
capacitance only, and writes it with ``ext2spice merge conservative``, which
joins parallel fingers into one device with a count. ``layout/fold_fingers.py``
turns each count into the kit's ng fingers (W, areas and perimeters become
totals) and ties each node that only capacitors reach, the rppd bodies, to VSS
through 1e15 ohm so that ngspice finds an operating point. The netlist,
``build/pex/pulse_core.spice``, is the ``extracted`` key of pulse_core in
``signoff/pulse_core.toml``. It holds 85 MOS devices and the full 1,570 fF of
wiring that Magic finds, against 1,972 MOS fingers as separate devices in
Magic's unmerged netlist.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - DRC, kit KLayout deck, one thread
     - 0 errors
     - ``signoff run signoff/pulse_core.toml``
   * - LVS, Magic and netgen
     - match, in port order
     - same run
   * - pex, the merged netlist against the schematic
     - match, with all of Magic's wiring capacitance
     - same run
   * - Area (pulse_core.area_um2)
     - 24,260 um2
     - same run
   * - core_width, extracted, every corner
     - 62.6 to 119.9 ps, within 45 to 320 ps
     - same run
   * - fault_layout
     - caught by LVS
     - same run

That run ended ``SIGNOFF PASS``.

Extracted core
--------------

The core bench (``benches/core.sp``) drives IN with one falling edge through
50 ohm, takes VFIX and VTUNE from the DAC's schematic at code 8 (the middle of
the window) with its code pins through the package, feeds the supplies through
the package, and loads D with the first filter section into 50 ohm. It prints
the FWHM of the pulse at G. The row core_width holds that width between 45 and
320 ps on the extracted core at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, no wire loads
     - Extracted core
     - Ratio
   * - tt
     - 52.7 ps
     - 83.6 ps
     - 1.59
   * - ss_hot
     - 56.8 ps
     - 114.8 ps
     - 2.02
   * - ss_cold
     - not converged
     - 119.9 ps
     -
   * - ff_cold
     - 41.9 ps
     - 62.6 ps
     - 1.49

Both columns come from ``signoff sim signoff/pulse_core.toml core --corner
tt,ss_hot,ss_cold,ff_cold`` (with ``--schematic`` for the first). The
schematic view of this configuration is the LVS view, with no wire loads, and
at ss_cold it stopped with "timestep too small" at the last time point. The
models configuration's schematics carry wire-load estimates taken from this
extraction instead.

The width is set by the charge on XN and XP. On the core before the load
currents were raised (attempt 9 in ``notes_layout.rst``), taking the
capacitors of XN and XP out of the extracted netlist took the width at tt from
118.3 to 78.9 ps, so their wiring accounts for most of the difference. The latch nodes
(SN, SP, LN, LP, NA, NB) add about 10 ps and the input pair and tail about
8 ps. A and B carry 211 and 177 fF, most of it between the fingers of the
large devices that drive and take them (M25 and M26, and the edge gate's M1),
but they move the width by only 2 ps.

.. list-table:: Wiring capacitance, extracted, fixed cell
   :header-rows: 1

   * - Net
     - First layout
     - Now
   * - XN
     - 11.4 fF
     - 5.9 fF
   * - XP
     - 10.9 fF
     - 6.0 fF
   * - SN
     - 12.1 fF
     - 7.3 fF
   * - SP
     - 12.9 fF
     - 5.9 fF
   * - LN
     - 23.3 fF
     - 12.3 fF
   * - LP
     - 23.6 fF
     - 12.6 fF
   * - TAIL
     - 12.8 fF
     - 10.0 fF
   * - A
     - 117.6 fF
     - 210.6 fF
   * - B
     - 99.5 fF
     - 177.0 fF

The first layout's column is from the core before the pulse path was resized
(A and B then drove devices of half the present size). The extracted width is
1.55 times the schematic's at tt, against a goal of 1.25.
``doc/notes_layout.rst`` gives every attempt.

The whole circuit in ``signoff/biedgepulser.toml`` simulates this extraction.
The first trim on it gave 89.0 ps at code 0 at tt, so the delay cells' load
currents were raised 1.5 times and the DAC re-centred (``notes_trim.rst``).
