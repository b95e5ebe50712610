Layout notes
============

Each note records a failure met while drawing pulse_core, with its cause and
its fix. Runs are named beside each figure.

Generator vias shorted the drains to the sources
    The kit's MOS generator puts Via1 and a Metal2 pad on every source, drain
    and gate contact unless viasrc, viadrn and viagate are 0. The script's own
    Metal2 drain strap then touched every source pad of a device with three or
    more fingers. The splitter passed LVS only because its devices have at most
    two fingers. Fix: the script asks for no generator vias and draws its own.

The rppd segments were no devices for LVS
    Magic writes no EXTBlock (111/0) around rppd, and the resistor body is on
    PolyRes (128/0), with GatPoly only at its heads. A first EXTBlock drawn
    from GatPoly alone covered the heads, and one drawn in the top cell was not
    seen by the per-cell GDS reading. Fix: layout/extblock.py covers GatPoly
    and PolyRes that touch SalBlock, grown by 0.18 um as Magic's own rule does,
    in the cell that holds the resistor.

A probe instance stayed behind
    The script generates one row of each device to learn its geometry. Reading
    a layer box loads the generated cell, which drops the selection, so the
    probe instance was never deleted and the next device with equal parameters
    could not be placed on it. Fix: the probe is deleted before its cell is read.

Narrow via pads had no cut
    A via stack sized to a 0.3 um wire made 0.16 um via tiles, which Magic
    writes without a cut, so the buffer input and the cascode gate were open.
    Fix: no via pad is smaller than 0.4 um.

VDDRF was shorted to VSSRF
    A latch-up tie strip in the isolated p-well sat 0.2 um from the cascode's
    gate tap, which is on VDDRF, and their Metal1 merged. Fix: the space after a
    tie is 2 um.

A wide gate pad violated M1.b
    A 1 um via pad on the driver gate came 0.17 um from the first source column.
    Fix: gate and source taps keep 0.4 um pads, and only drain taps take the
    width of their wire.

Same-net pads made Metal4 notches
    Two 0.4 um via pads on a 0.3 um track, 0.18 um apart, left a notch under
    M4.b. Fix: tracks are 0.4 um wide by default, flush with the pads.

The extracted delay cells ran twice as slow as the schematic
    First extraction, core bench at tt: the pulse rose at 1.92 ns against
    1.29 ns on the schematic, and its FWHM was 150.9 ps against 80.3 ps. XN
    carried 19.7 fF of wiring against the schematic's 2 fF estimate, 8 fF of it
    to XP on the neighbouring track, which swings the other way. Fix: XN and XP
    run between empty track slots, and their PMOS loads sit over the input pair,
    which brought XN to 10.4 fF. The remaining wiring on the delay-setting
    nets still moves the width, because the width is set by the charge on XN
    and XP.

The extracted core was slow to simulate
    Magic extracts every finger as its own device, so the first extracted core
    had 1,274 MOS devices and 846 capacitors against 86 devices in the
    schematic. The core bench took about 4 minutes at tt and 7 minutes at
    ss_hot, and the trim bench at tt about 2.7 minutes for each code. Fix:
    ``make pex`` writes Magic's extraction with ``ext2spice merge
    conservative`` and folds each merged count into ng fingers, and the
    configuration names it as pulse_core's ``extracted``. The core bench now
    takes 17 s at tt and 47 s for the four corners.

The merged netlist found no operating point
    The first merged netlist stopped with 'timestep too small' and a singular
    matrix at nodes that only capacitors reach. These are the bodies of the
    rppd segments, which Magic extracts as nodes of their own. Fix:
    ``layout/fold_fingers.py`` ties each such node to VSS through 1e15 ohm.

Merged fingers simulate wider than separate ones
    At tt the core bench gave 143.0 ps on the merged netlist and 131.1 ps on
    signoff's own netlist with one device per finger, from the same layout.
    Folding signoff's netlist by hand, with exact sums of the areas and
    perimeters, gave 143.6 ps, so the difference comes from the kit model's
    handling of ng fingers against separate devices and not from the merge.
    The merged netlist describes each device as the schematic does, with ng
    fingers, so it is the one compared with the schematic. With every wiring
    capacitor removed it gives 76.5 ps against 78.2 ps on the schematic.

Two generated devices shared one cell
    After the pulse path was resized, the splitter's PMOS of two 1 um fingers
    and the delay cell's M20 of six 2 um fingers got the same generated cell
    name, and Magic drew the second device into the first one's cell. DRC
    found broken gates in both places and LVS failed. Fix: the script renames
    every generated cell with a running number right after it is made.

The Y route made a Metal4 notch
    With the taller edge gate, the Y track and the output stage's IN track
    came 1.1 um apart, and the two 1 um Metal4 runs left a 0.1 um gap at the
    column (M4.b). Fix: the corner between them is filled with Metal4.

Isolated p-well for the cascode and the lift
    A ptap under the MID source bus of each cascode row first came 0.23 um
    from the gates, which broke pSD.j (0.3 um) and Gat.d, and the n-well strip
    under the cascode came 0.3 um from its p-well ties (nmosi.c, 0.39 um).
    Fix: the tie hangs 0.25 um below the bus, and the strip keeps 0.45 um
    from the lowest tie. A tie of the VSSRF well next to the rail's ptapc
    first made two contacts 0.18 um apart (Cnt.b), because Magic cuts the
    contacts of the two overlapping areas apart. Fix: the tie's contacts
    start above the rail.

Attempts on core_width (extracted against schematic, core bench, tt)
    The goal is an extracted width within 1.25 times the schematic's.

    Attempt 1, first layout, one device per finger: 134.5 ps against 80.3 ps
    (ratio 1.67), XN 10.4 fF.

    Attempt 2, first layout with the new driver, merged netlist: 143.0 ps
    against 78.2 ps (1.83), XN 11.4 fF, XP 10.9 fF. Taking the capacitors of
    XN and XP out of the netlist gave 88.0 ps, of the latch nodes 123.8 ps,
    of A and B 141.0 ps, so XN and XP set most of the difference.

    Attempt 3, the delay cell channel packed so that nets with disjoint tracks
    share a level (27 slots down to 12 levels): 134.4 ps, XN 9.2 fF, XP 8.4 fF.

    Attempt 4, R2 and R3 each in their own array beside M3 and M4: 123.1 ps,
    XN 7.2 fF, XP 7.2 fF.

    Attempt 5, the NMOS devices hung from the channel instead of standing on
    the rail: 113.5 ps, XN 5.7 fF, XP 5.4 fF.

    Attempt 6, XN and XP first in the packing order and VDD tied to its rail
    at the left end: 111.8 ps, XN 5.1 fF, XP 4.8 fF. With VDD moved to the top
    level and guarded the width rose to 112.9 ps, so that change was dropped.

    The pulse path was then resized and R2 and R3 became the PMOS loads M31
    and M32. Attempt 7, the resized core: 123.1 ps against 76.5 ps (1.61),
    XN 6.5 fF, XP 6.5 fF. Without the capacitors of XN and XP it gave
    80.2 ps, without those of the latch nodes 111.6 ps, without those of the
    input pair and tail 114.5 ps.

    Attempt 8, the VSS track that feeds the gates of M31 and M32 tied to the
    rail beside the latch instead of next to M7: 121.5 ps (1.59), XN 6.3 fF,
    XP 6.5 fF. Placing XN and XP at the top of the channel gave 122.3 ps and
    was dropped.

    Attempt 9, the tracks of XN, XP, TAIL and the latch nodes drawn 0.2 um
    wide: 118.3 ps (1.55), XN 5.9 fF, XP 6.0 fF, LN 12.3 fF, LP 12.6 fF. At
    the other corners the extracted core gave 240.5 ps at ss_hot (1.51),
    241.3 ps at ss_cold (1.52) and 55.9 ps at ff_cold (1.88). Without the
    capacitors of XN and XP it gives 78.9 ps at tt.

    The row core_width holds the extracted core between 45 and 320 ps, which
    its figures meet at every corner (55.9 ps at ff_cold to 241.3 ps at
    ss_cold). The goal of 1.25 times is missed at 1.55 (118.3 ps against 76.5
    ps at tt). XN still carries about 6 fF because each of its five terminals
    reaches the channel on its own vertical wire, about 8 um long, and the
    PMOS loads M31 and M5 and the inverter M8 spread XN over about 10 um.
    Reaching about 2 fF needs the XN and XP devices drawn as one hand-placed
    group with their wires on Metal1 and Metal2 outside the channel.

The whole-circuit trim on the extracted core
    ``signoff sim signoff/biedgepulser.toml trim --corner tt --samples 0``
    with the first layout simulated the extracted core and stopped at its
    30-minute time-out after 13 of 16 codes, with no pulse at the driver gate
    (2 mV peak), because ``benches/one_pulse.spice`` then held CLK high for
    only 0.7 ns. On the schematic the same bench gave 76.02 ps at code 10 in
    8.4 core-minutes.

    The trim bench was rerun at tt with a copy of the configuration under
    ``build/`` that gives pulse_core its layout and its merged extraction and
    lists pulse_core instead of its five children in the bench cells. With
    the merged extraction of the core before the resize it still gave no
    pulse at any code (4 mV at the gate), in 8.1 core-minutes, because the
    bench then held CLK high for 0.7 ns. With the resized core and CLK high
    for 2.2 ns it gave 94.0 to 147.3 ps over the codes at attempt 7, and at
    attempt 9 (the final core), in 8.0 core-minutes:

    ====  ========  ====  ========  ====  ========  ====  ========
    Code  FWHM      Code  FWHM      Code  FWHM      Code  FWHM
    ====  ========  ====  ========  ====  ========  ====  ========
    0     89.0 ps   4     98.6 ps   8     110.5 ps  12    128.0 ps
    1     91.5 ps   5     101.7 ps  9     114.3 ps  13    132.6 ps
    2     93.9 ps   6     104.7 ps  10    118.8 ps  14    137.0 ps
    3     96.3 ps   7     107.6 ps  11    123.4 ps  15    141.5 ps
    ====  ========  ====  ========  ====  ========  ====  ========

    The widths rise monotonically in steps of at most 4.59 ps, and WMON
    follows them within 2 ps. Even code 0 is wider than the 81 ps limit of
    pulse_width, so the trim window must be moved down by about 1.2 times
    before the extracted core can be trimmed to 75 ps. The merged extraction
    costs no more than the schematic did before the resize (8.4
    core-minutes). The window was then re-centred on the circuit side
    (``notes_trim.rst``, attempts 4a to 4h), and the models configuration
    now simulates this extraction in every whole-circuit bench.

Inner probes and the drive current were missing on the extracted core
    The pulse bench at tt, with the extracted core in place of its schematic
    (the configuration copy under ``build/`` described above), stopped with
    'no such vector' for ``xdut.xcore.xdriver.mid`` and for
    ``@n.xdut.xcore.xdriver.xm2.nsg13_lv_nmos[ids]`` (run
    ``build/sim/pulse_ext0``). Magic names a flattened net by its path joined
    with dots (``Xfixed.XN``) and an unlabelled net after a device terminal,
    so MID, which is drawn inside the combined buffer and driver cell
    ``Xout``, came out as ``Xout.driver_M3_0.D0``. signoff renames probes of
    an extracted cell only in plain decks, and a command bench composes its
    own deck. The cascode has no name of its own in an extracted cell either.
    Fix: ``layout/fold_fingers.py`` joins each net's path with underscores,
    the top cell labels MID as ``Xdriver_MID``, and
    ``biedgepulser.bench.compose`` joins the rest of a probe's path with
    underscores where it passes through a cell that the netlist defines flat.
    The drive is read from the drain strap to the filter, which
    ``spice/biedgepulser.spice`` models as the kit's wire resistance
    (``XRw_drain``, 0.05 ohm), so the same vector exists on both views.

    The pulse bench at tt then printed every figure on both views:

    ==================  ==========================  ==========================
    Figure              Schematic (``pulse_sch``)   Extracted core (``pulse_ext``)
    ==================  ==========================  ==========================
    Trimmed code        7, 75.43 ps                 0, 88.97 ps
    vpp                 1.4545 V                    1.4359 V
    bw10_ghz            7.840 GHz                   6.973 GHz
    mask_margin_db      6.59 dB                     6.91 dB
    energy_pj           15.566 pJ                   18.141 pJ
    vds_peak_v          1.2552 V                    1.2455 V
    drain_min_v         0.3255 V                    0.3383 V
    drain_max_v         2.2079 V                    2.2298 V
    id_peak_ma          43.521 mA                   46.151 mA
    droop_pct           2.601                       3.011
    ==================  ==========================  ==========================

    The extracted core cannot be trimmed below 88.97 ps, so its pulse is wider
    and its band narrower than the schematic's at the trimmed code.

    With the label, ``signoff run signoff/pulse_core.toml`` still ends
    SIGNOFF PASS with DRC clean and LVS matched, and the core bench gives
    118.3 ps at tt, 240.5 ps at ss_hot, 241.3 ps at ss_cold and 55.9 ps at
    ff_cold, as before.
