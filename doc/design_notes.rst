Design notes
============

Each note records a failure met while building the first whole circuit, with
its cause and its fix. Figures are from the schematic at the corner named.
The work on corners, mismatch and the drawn core has its own notes: the
output stage in ``notes_output.rst``, the pulse path and trim in
``notes_trim.rst``, the width under mismatch at the slow corners in
``notes_mismatch.rst``, and the layout in ``notes_layout.rst``. Notes on the
benches, the logic in the runs and the decoupling are at the end of this
page.

Departures from the plan
------------------------

The buffer has two stages (100u/60u and 260u/120u, PMOS/NMOS), both on VDDRF
and VSSRF, and the gain ahead of the driver gate sits in the delay cells'
output tapers instead, whose OUTN stage (220u/44u) is skewed for the rising
edge that starts the pulse. In this kit the
fan-out-of-4 delay is about 56 ps at tt and 85 ps at ss_hot, and every tapered
chain of four to ten stages after the edge gate lost a 75 ps pulse. Edges do
not narrow, so the A and B edges are made strong before the gate and the pulse
crosses as few stages as possible after it. The buffer keeps an even number of
stages and a taper under 4, and the driver gate still stays low whenever VDD
is absent, because both stages run from VDDRF.

The edge gate's PMOS has its body on A, in its own well. With the body on VDD,
Y took 77 ps to rise at ss_hot because of body effect, against 47 ps with the
body on A.

The trim, pulse and ook benches are command benches rather than decks with a
post step, because the trim search needs several simulations and each width
is read with the project's tested measurement code. At a corner the trim bench
sweeps all 16 codes in one deck, which proves the trim monotonic and gives the
largest step. A mismatch sample is judged only on its trimmed width, so it
bisects on the WMON reading (at most five short transients) as the pulse and
ook benches do. That bisection is valid because the trim is monotonic at the
corners, and the 16 samples gave the same widths as a full sweep of each
(74.15 to 76.49 ps, schematic, tt).

The ook bench runs 481 ns, so it takes steps of up to 100 ps between pulses
and adds breakpoints every 1.6 ps from 0.5 to 1.7 ns after each falling clock
edge. ngspice halves its step after each breakpoint, so the step stays under
0.86 ps around every pulse. The first version held a 5 ps step over the whole
run, which missed the 1 ps rule and still took about 8.5 core-minutes for each
corner in CI; the ook bench now takes 6.1 to 8.4 core-minutes, bisection
included.

The whole CI run took 207 core-minutes (35 minutes on 8 cores) before these
two changes, over the 120 core-minute budget, because CI's ngspice is about
2.7 times slower than the one used while designing. It now takes 106
core-minutes (16 minutes on 8 cores): trim 29 at the corners and 27 for the 16
samples, pulse 22 and ook 27.

The mask below 0.96 GHz is taken as -41.3 dBm/MHz, the FCC indoor figure cited
in "Ultra-Wideband Pulse Generator with Simultaneous Optimization of Sidelobe
Suppression and Essential Bandwidth" (Mahmood et al., Section I), because the
specification's mask starts at 0.96 GHz while the spectrum is checked from
0.5 GHz.

The pulse_core has no dummy edge gate on the delay cells' unused outputs. The
cells buffer both latch outputs through their own tapers, so the latch sees
equal loads whatever hangs on OUTP and OUTN, and a dummy gate would only have
doubled the energy of the A and B edges.

The RF droop is read as the rail VDDRF - VSSRF at the block, against its mean
just before the pulse.

A test pin WMON was added for the production trim. It carries the driver gate
through an rppd and cap_cmim low-pass (values in ``architecture.rst``), so it
settles to the gate voltage averaged over the clock period. The trim bench keeps the code whose reading is nearest
75 ps, as a tester must, and the pulse and ook benches bisect on the same
reading. The block bench ``width_monitor`` drives the monitor with 75 ps pulses
at 100 MHz from the reading predicted by the pulse area and shows that it holds
(8.99 mV predicted, 9.04 mV after 200 ns at tt, ripple 0.21 mV).

Failures and fixes
------------------

Delay path
~~~~~~~~~~

Spurious pulse on the rising clock edge
   Each internal node of the cell was sensed by a plain inverter, so the
   falling node was timed by the tail current and the weaker tuned cell fell
   first. A NAND set-reset latch now times every output edge from the rising,
   load-timed node, and B falls after A at every code and corner.

Corner scale of 1.20 to 1.27 at ss_cold
   The tuned load PMOS had L = 0.5 um, whose current rises with mobility at
   cold. L is now 0.35 um, a compromise with mismatch (0.25 um gave 1.16 to
   1.25 with more mismatch).

Corner scale of 0.85 to 1.52 with taps at fixed voltages below the replica
   With fixed offsets the mobility and R corners add. The tap offsets are now
   set by the string current through the same replica, which gives 0.94 to
   1.25 at the A and B edges.

Static current up to 97 uA at ff_cold
   A 36 uA reference current. The reference is now 78 kohm into a 16:1 mirror,
   giving 62 uA at tt and 86 uA at ff_cold.

Splitter skew of 5.4 ps at tt and 8.9 ps at ss with the real loads
   The first inverter was too weak for its PMOS-heavy load. Its PMOS is now
   1.6 um (skew at most 1.65 ps).

Mismatch sigma of 8.9 ps in the pulse width
   1 um latch devices and short loads. The latch is now 2 um and the loads
   0.7/0.35 um, which gave 6.9 ps with the stand-in gate.

Delay cell could not drive the real edge gate
   A 4u/2u output stage against a 120u/60u gate. The cell now ends in a
   tapered output stage.

Timestep too small at t = 0 on the core supply with the decoupling block
   The large decoupling with package inductance gave ngspice no settled start.
   The block benches set ``rshunt=1e12``.

Output and driver
~~~~~~~~~~~~~~~~~

Tapered buffer loses the pulse
   See the departure above. Two stages on VDDRF, gain moved onto the A and B
   edges.

Current spread between ss_hot and ff_cold
   The kit's on-current ratio between those corners is about 2.9, against the
   plan's 1.8, and the first filter fit gave a Vpp spread of 3.6 and 1.8 V on
   the cascode. The filter was refitted at both corners together with
   Lp1 = 1.11 nH, so that the ff_cold drain bottoms out and compresses
   (spread 1.63, 1.49 V peak).

Supply bounce in the 0.96 to 1.61 GHz band
   An unconstrained fit chose C3 = 1.5 pF, which let supply bounce reach OUT,
   and the 1.6 GHz line came within 1.7 dB of the -75.3 dBm/MHz mask at
   ff_cold. C3 is now held under 0.5 pF.

Core domain ringing near 20 GHz
   The core domain rang on its two 0.5 nH feeds (VSS to -0.41 V, VDD to 1.88 V)
   and put 1.7 V across the first buffer stage at ff_cold. 17 pF from VSS to
   VSSRF and a larger core decoupling damp it.

VDDRF droop of 3.3% at ff_cold
   101 pF of undamped RF decoupling. It is now 127 pF undamped with a 355 pF
   bulk section behind 2 ohm of rppd (loop Q 0.84 at 0.43 GHz).

Timestep too small at a PWL corner at ss_hot
   The edge gate bench stepped a 50 ohm source with nothing to damp it. The
   transient benches set ``rshunt=1e12``.

Clock gate and measurements
~~~~~~~~~~~~~~~~~~~~~~~~~~~

PWL repeat time not among the listed points
   ngspice stopped. The point ``0.05n 0`` was added.

Supply not readable in the control block
   ``{vdd}`` is a netlist parameter. The ook_gate bench reads the supply from
   ``v(vdd_source)[0]``.

Fractional error count
   Counts built from a mean times a length gave 6.4e-15 instead of 0. Every
   count is rounded.

Test tolerances that hid errors
   ``pytest.approx`` adds an absolute tolerance of 1e-12, which is 1 ps on a
   time or 1 pJ on an energy, and a wrong FWHM passed. Every comparison of
   times and energies sets ``abs=0``.

Whole circuit
~~~~~~~~~~~~~

No pulse at the low codes
   The delay cells and the edge gate were first sized against stand-ins, and
   in the whole circuit the cells' 64u/32u output stage was too weak for the
   gate: at tt codes 0 to 5 gave no pulse at the driver gate and at ss_hot
   every code below 14. A trial with a 160u/80u stage on OUTN brought code 5
   at tt from 0.07 V to 1.07 V.

Inductor model not found by signoff
   bessel_filter uses the project's inductor_q10, which is not a leaf cell.
   The configuration gives bessel_filter both netlists as its schematic.

Wire loads written as plain capacitors
   The kit's cparasitic is a subcircuit, so the top-level wire loads need the
   X prefix.

Pulse cut by the end of the trim transient at ss_cold
   The widest code peaked at 3.46 ns of a 3.5 ns run. The clock edges of the
   single-pulse stimulus now come 0.8 ns earlier.

Y rests below ground
   Y floats while A and B are both low, and B's falling edge pulls it to about
   -0.2 V through the gate's overlap capacitance, so every pulse starts from
   below ground. It sets the 1.49 V across the first buffer stage's PMOS at
   ff_cold. It comes with the two-transistor gate and is left as it is, under
   1.5 V.

WMON reads runt pulses short
   The monitor reads the pulse area over VDDRF, which equals the FWHM only for
   a pulse at full height. At ss_cold and ss_hot the pulses nearest 75 ps are
   only 0.80 to 0.85 of VDDRF high, so the tester keeps a code one or two steps
   wider than
   the code nearest 75 ps (84.1 ps at ss_cold and 83.7 ps at ss_hot, where the
   code nearest 75 ps gave 73.3 and 75.3 ps). No fix yet; the trimmed pulse
   must reach full height at the slow corners.

Output band with a dip at ff_cold
   With the WMON trim, ff_cold lands on code 7 instead of code 6, and its
   output spectrum dips below -10 dB near 7.5 GHz, so the -10 dB band ends at
   7.38 GHz (3.93 GHz wide) where code 6 gave 6.35 GHz. No fix yet.

Attempts on the open rows
-------------------------

trim_step at ss_hot, and pulse_width at the slow corners
   Attempt 1 was the first cut: a window of 38.7 to 121 ps between A and B at
   tt in even 5.5 ps steps, with 64u/32u output stages on the delay cells. In
   the whole circuit codes 0 to 5 gave no pulse at tt and codes 0 to 13 none at
   ss_hot, the widest code at ss_hot was a 51 ps runt (pulse_width failed), and
   the largest step was 21 to 38 ps at every corner.

   Attempt 2 made the OUTN stage 220u/44u and skewed, the gate PMOS 140u and
   the buffer 100u/60u and 260u/120u, and moved the window to 61 to 95 ps with
   finer steps at the bottom codes. tt, ss_cold and ff_cold now step by at most
   7.5 ps, but at ss_hot codes 0 to 4 still give no pulse (30.8 ps step). With
   the code nearest 75 ps by FWHM every corner trimmed to 73.5 to 76.4 ps; with
   the WMON trim ss_hot and ss_cold land at 83.7 and 84.1 ps. Tried and dropped
   within this attempt: weak trailing-edge devices in the buffer (pulses appear
   abruptly and stretch by 30 to 100 ps), a four-stage buffer (the pulse
   appears later at ss_hot), the gate PMOS body on VDD (later at ss_hot), and
   larger A and B stages alone (about 2 ps gained).

   The cause that remains is the DAC bias. Its string current is VDD minus the
   replica's source-gate voltage over the string resistance, so it falls at
   cold and the window scales by 1.29 at ss_cold but not at ss_hot, while the
   gate and buffer need about 72 ps between A and B at both slow corners.

driver_voltage at ff_cold
   Attempt 1 refitted the filter at ss_hot and ff_cold together (Lp1 1.11 nH),
   which gave 1.49 V in the block bench of the driver and filter and 1.52 to
   1.58 V in the whole circuit. A 40 um PMOS that precharges the cascode
   source while the gate is low gave 1.456 V in the block bench at a cost of
   3% of the ss_hot amplitude, and was not kept.

Corners, mismatch and the drawn core
------------------------------------

Bench loads and feeds
~~~~~~~~~~~~~~~~~~~~~

Tester meter straight on WMON
   The 10 pF and 10 Mohm of the meter sat on the pin, and WMON's 34 pF
   returns to VSSRF, so the RF domain reached the bench ground with no
   inductance and both RF rails rang near 3.3 GHz for several ns after each
   pulse. Every pin of every bench now reaches its load through a package
   feed: 0.5 nH on the logic, TRIM, PRBS_EN and WMON pins, and 0.2 nH from the
   pad to the 50 ohm load on OUT, which ``v(out)`` reads.

Corner parameters overridden by a deck's defaults
   ``board.spice`` keeps defaults for its feeds (``lwmon``, ``lout``) so that a
   deck runs by hand, and a command bench composed its deck with the corner
   header first, so the defaults won and ``--at lwmon=1n`` changed nothing.
   ``bench.compose`` now repeats the header's ``.param`` lines after the body.

Logic in the runs
~~~~~~~~~~~~~~~~~

Idle PRBS9 register in every whole-circuit run
   Nine idle flip-flops tripled the run time of each whole-circuit transient.
   The register is now its own leaf (``prbs9``), and the benches that hold
   PRBS_EN low include ``spice/prbs9_idle.spice`` in its place, which ties its
   output to the level it holds after reset. The top level is the same for
   every bench. The ``prbs`` bench keeps the register as transistors, sends
   its first 20 bits at 100 MHz and checks them on OUT against the reference
   sequence. The stand-in first tied Q9 with the kit's sg13g2_tiehi, which
   ngspice could not find, because the cell netlists hold only the kit cells
   that a listed block uses; it is now a PMOS with its gate on VSS. The bench
   holds 1 ps steps only around the clocks that should send a pulse, which
   cut its run from 10.9 to 6.5 core-minutes on the first circuit; on the
   final one it takes 8.9 core-minutes. The whole CI took 93
   core-minutes (26 minutes on 8 cores) in a clean clone, of which the
   benches took 81. With the extracted core in every whole-circuit bench it
   takes 117 core-minutes (27 minutes), of which the benches take 106, close
   to the 120 core-minute budget.

Decoupling
~~~~~~~~~~

MIM decoupling larger than a whole die
   The four decoupling sections were 99 cap_cmim units of 75 x 75 um. They are
   now thin-oxide MOS capacitors of the same values, NMOS on the RF domain and
   PMOS in their own n-well on the core domain, with the damping resistors
   kept. The 17 pF between VSS and VSSRF stays MIM, because nothing biases a
   MOS capacitor between two grounds.

Merged circuit
~~~~~~~~~~~~~~

Amplitude margin at ss_hot after the pulse path met the new driver
   The output stage was sized with the first pulse path, which kept code 13
   at ss_hot with slow gate edges, and gave 0.96 Vpp there. The stronger
   pulse path trims ss_hot to code 2 with a sharper gate pulse of the same
   width, and the merged circuit gives 0.817 Vpp at ss_hot (pulse, schematic)
   for 24.8 mA of drive, against 24.2 mA before. The row is met with 2% of
   margin, which the extracted core's extra load will not leave. A wider
   switch raises it but pushes the cascode past 1.5 V at ff_cold (1.52 V with
   130u, ``notes_output.rst``), so the next step is a drive whose current
   spreads less over the corners.

Crossing runs refused for a missing core supply
   The block configuration refuses a deck that never uses ``{vdd}`` when one
   ``signoff sim`` run covers corners of different VDD. The whole-circuit
   supply-order bench held VDD at 0 for the whole run, so it now brings VDD up
   at 30 ns. The width monitor's bench has no core supply at all, so it runs
   one corner at a time, which signoff accepts.

Whole circuit on the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Trim window wider on the drawn core
   The extracted core gave 89.0 ps at code 0 at tt. The delay cells' load
   currents are 1.5 times stronger, the buffer is lighter and part of the DAC
   offset is rhigh (``notes_trim.rst``, attempts 4a to 4h).

Schematic estimates do not predict the extraction
   The leaf schematics now carry the extraction's wiring per net as
   estimates to ground (6 fF on XN, 130 fF on Y, 110 fF on INB, 120 fF on G,
   210 and 180 fF on A and B). With them the schematic trims within the row at
   every corner but misses the step row at ss_hot (11.3 ps) and ss_cold
   (23.8 ps) and gives 0.654 Vpp at ss_hot, where the extracted core gives
   7.1 ps, 7.0 ps and 0.850 V. Much of the drawn wiring is between a net and
   its neighbours or supplies, which a lumped estimate cannot hold. The
   whole-circuit rows are judged on the extracted core.

A pulse at power-up with VDDRF first
   With VDDRF up and VDD rising, both delay cells settle as they do after a
   falling clock edge, the fixed cell first, so the edge gate makes a pulse
   and at ff_cold it leaves at full height (1.39 V on OUT). With VDD first the
   buffer and driver are still off while the cells settle. The datasheet asks
   for VDD before VDDRF, and bench ``supply_order_core_first`` shows no pulse
   at the four corners and five crossings.

Bench probes inside the extracted core
   signoff renames a probe of an inner net of an extracted cell only in deck
   benches, and the whole-circuit benches build their own decks. The bench
   library now renames such probes itself, and the layout labels MID so that
   the pulse bench reaches it (``notes_layout.rst``).

Logic and its flow
~~~~~~~~~~~~~~~~~~

PRBS9 restarted one bit late after a short reset
   With the register's shift clock gated by its own latch and its clear on
   RST_N, a reset pulse inside a high phase that had taken a PRBS9 bit
   cleared the register, and the falling edge that ended the phase then
   shifted it once (210 failures in the RTL testbench). The clear now comes
   from the synchroniser's first stage, which holds it until the next rising
   edge.

Icarus could not read the kit's cell Verilog
   Icarus stops on the cells' ``ifnone`` edge paths ("ifnone with an
   edge-sensitive path is not supported"), even with ``-gno-specify``. The
   logic bench compiles a run-time copy with the 68 ``ifnone`` paths removed.

Module names from the slang reader
   With ``SYNTH_HDL_FRONTEND = slang``, Yosys named the register
   ``prbs9$ook_gate.prbs`` and ``SYNTH_KEEP_MODULES = prbs9`` found no module.
   The flow reads the RTL with Yosys's own reader.

Disconnected hierarchical netlist
   With ``OPENROAD_HIERARCHICAL = 1``, the clock inverters that CTS clones for
   the PRBS9's falling-edge flip-flops were put in the parent, and
   ``6_final.v`` left the flip-flops' clock pins on unconnected wires inside
   ``prbs9``, whose ports CTS had renamed after its nets. OpenROAD now runs
   flat, and ``flow/spice.py`` splits ``prbs9`` out of the flat netlist.

PRBS9 ports on several nets
   In the flat netlist the clock reached the register's flip-flops from two
   leaves of the tree, and a fanout buffer drove five of its clear pins
   together with the synchroniser, so a port of ``prbs9`` arrived on two nets.
   The register now takes CLK through its own latch clock gate, one pin, and
   its clear through one buffer that the flow keeps (``flow/keep.tcl``).

Delay chain in front of GCLK
   CTS balanced the two clock gates against the registers with eight buf_4
   delay buffers, about 1 ns more from CLK to GCLK, and the resizer then put
   hold buffers on DATA. The clock tree is now built with
   ``-no_insertion_delay``, and GCLK fell 271.5 ps after CLK at tt (routed
   cells without their wire capacitance, into 10 fF).

Crash in the flow's report
   ``sta::max_fanout_violation_count`` crashed OpenROAD when nothing had yet
   run the check report. ``flow/report.tcl`` runs ``report_check_types``
   first.

The routed logic in the whole-circuit benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Idle PRBS9 stand-in ignored
   With ``prbs9`` instantiated inside the routed ``ook_gate``, signoff put the
   routed register into every bench that listed ``ook_gate``, ahead of the
   deck's ``spice/prbs9_idle.spice``, and ngspice kept that first definition.
   One single-pulse transient at tt took 69 s against 28 s with the stand-in.
   The netlist writer now brings the register's four nets out as ports of
   ``ook_gate``, and the top level places the two side by side as before, so
   only the prbs bench lists the routed register.

The stock flow broke under make -j
   ``make -j 4 netlist logic-netlist ...`` passed its jobserver to the flow's
   own make through MAKEFLAGS, which then ran floorplan steps before their
   inputs existed ("No rule to make target 2_1_floorplan.sdc"). ``flow/run.sh``
   clears MAKEFLAGS before it starts the flow.

Breakpoints denser than the step they stand for
   A first pulse bench with the reset preamble held its step under 1 ps with
   breakpoints every 1.6 ps over its last 31 ns. After each breakpoint ngspice
   restarts with a small step, so the run averaged 0.36 ps a time point and
   took twice as long as before (6.8 against 3.4 core-minutes at tt, both
   runs on a loaded machine). The pulse bench now gives its preamble 2.2 ns
   phases and runs at a 1 ps maximum step (4.6 core-minutes at tt), and
   breakpoints stay only where the dense window is short against the run.

Pulse cut by the end of the single-pulse run
   In the first clean run with the routed logic the gate pulse came 2.05 ns
   after the falling clock edge at ss_hot, against 1.32 ns at tt and 0.89 ns
   at ff_cold, and the widest codes ran past the run's 2.1 ns tail, so the
   trim, pulse and ook benches stopped at ss_hot and ss_cold ("the pulse is
   cut by the end of the record"). The routed logic's buffers and wires make
   GCLK later than the schematic clock gate did, most of all at ss. The
   single-pulse run now ends 3 ns after the edge, and the ook and prbs
   benches place their dense windows around the gate pulse, the ook bench
   from the trim search at its kept code, instead of at fixed times after
   the edge.

Sign-off over 30 minutes
   The first clean run with every part in and the ss pulses inside their
   runs took 30 minutes 43 seconds on 8 cores and 152 core-minutes, even
   with the pulse bench at 1 ps steps only around its three pulses (3.5
   against 4.8 core-minutes at tt, the figures within 0.2%) and the
   single-pulse runs dense only where the gate pulse can lie. The sign-off
   starts the prbs bench last, and it gives each of the three planted faults
   a share of the cores, so the model fault reran its bench two corners at a
   time (6.4 minutes). The prbs bench now checks 10 bits instead of 15 (4.0
   against 6.2 core-minutes), and the next clean run took 28 minutes
   3 seconds and 147 core-minutes.

Sign-off over 30 minutes with the mismatch row at every corner
   The row ``pulse_width_mismatch_corners`` adds 24 whole-circuit samples
   (about 38 core-minutes) and the model bench's own mismatch samples about
   one core-minute a corner. With the fine steps placed only around the
   pulse that a coarse run finds, and OOK and PRBS9 bits judged with 4 ps
   breakpoints, the clean run of commit 0534cba still took 31 minutes
   24 seconds: the benches 19.6 minutes with every core busy, and the planted
   faults 8.4 minutes, because the model fault reran its bench two corners
   at a time, each corner one ngspice run after another. The model bench
   now runs its 16 core codes and its 8 mismatch samples four at a time,
   each run on one thread in its own folder, and the clean run of commit
   2c439e4 took 24 minutes 53 seconds (faults 4.0 minutes). The next clean
   run, of commit 25eec5c with the same benches, took 31 minutes 25 seconds
   on a slower host (166 core-minutes of benches against 140), so the
   sign-off still has no margin for a slow machine.

Pulses too wide after power-up
   VTUNE and VFIX each carry 0.94 pF returned to VDD, so a fast VDD ramp
   lifts VTUNE to about 1 V, and the NMOS tree pulls it down slowly. At
   ss_hot and code 2 the first pulses were 604 ps wide and came within
   75 +/- 6 ps 0.64 us after both supplies were up (lengthened
   ``supply_order_core_first.sp``, run once). The datasheet now asks for
   RST_N low at least 1 us after both supplies are up.

A dead code's WMON reading below zero
   With the reading taken against VSSRF, idle level included, a code whose
   pulse dies reads slightly below zero because G idles a little under
   VSSRF (code 7 read -0.1 ps at ss_hot, sample 1). The bisection and the
   kept-code search refused negative widths and stopped. They now take
   signed readings, while FWHM widths must still be positive.
