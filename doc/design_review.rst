Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan, and each fault they could show with a failing
case was fixed in the plan (R1 to R10). A second review of the plan added S1
and S2. Once the first whole circuit changed the architecture (a two-stage
buffer, output tapers in the delay cells, the WMON test pin), the changed plan
in ``architecture.rst`` was reviewed again by a reviewer who saw only the
specification and that document, working by hand calculation (C1 to C8). The
first whole circuit was then read as netlists and waveforms from its sign-off
run and its repairs checked by hand calculation against the specification
(V1 to V8). After those repairs the changed plan in ``architecture.rst`` was
reviewed once more by a reviewer who saw only the specification and that
document, working by hand calculation (E1 to E8). Once the whole circuit ran on
the drawn core, with stronger delay-cell loads, a lighter buffer and part of
the DAC offset in rhigh, the changed plan was reviewed again in the same way
(F1 to F8). Once the logic became the routed netlist with a reset
synchroniser, the pulse model was added and the benches changed their
stimulus, the changed plan (``architecture.rst`` with ``logic.rst``) was
reviewed once more in the same way (G1 to G7). The table keeps each case, its severity, what was done, and the bench or run that
covers it now. Where nothing covers a case yet, the entry says so, and the
case is on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Lp1 returns the drain to VDDRF, so the drain rings to about 2 V at tt
       and 2.4 V at ff_cold, above the 1.5 V rating of sg13_lv.
     - Reliability at every corner
     - The switch sits under an lv cascode whose gate is on VDDRF, and the
       filter's input section presents less than 50 ohm.
     - Row ``driver_voltage`` (``pulse.vds_peak_v`` at most 1.5 V) at every
       corner.
   * - R2
     - W is a difference of delays, so a common slow-down scales it. With taps
       at fixed fractions of VDD no code reaches 69 ps at ff_cold, and the
       steps exceed 10 ps at ss_hot.
     - Blocks pulse_width and trim_step
     - The string hangs from a diode-connected replica of the load device, so
       each tap sets an overdrive. The window and step budgets follow the
       measured corner scale.
     - Fixed-VCTRL sweep of the delay pair at the four corners
       (``doc/corner_scale.rst``), then rows ``pulse_width``,
       ``trim_monotonic``, ``trim_step`` and ``pulse_width_mismatch``.
   * - R3
     - 28 mA at ss_hot gives 0.62 to 0.77 Vpp once edges, Rds and droop are
       counted.
     - Blocks amplitude at ss_hot
     - The driver is sized in place at ss_hot for at least 36 mA, with the
       package feeds and decoupling in the bench.
     - Row ``amplitude`` at ss_hot, and ``pulse.droop_pct``.
   * - R4
     - A Gaussian envelope gives 1.82 to 1.91 Vpp per unit of envelope, and
       the continuous part adds to the lines, so 1.6 Vpp with a 4 GHz band at
       ff_cold leaves under 2 dB of margin.
     - Blocks spectrum at ff_cold
     - The ff_cold pulse is held at 1.9 Vpp or less with a band of at least
       5 GHz, and the spectrum adds the continuous part to each line.
     - Row ``spectrum`` at ff_cold, from ``spectrum.mask_margin`` on the
       transistor pulse.
   * - R5
     - 1 nH of feeds and 40 pF of decoupling ring near 0.8 GHz with Q of about
       12, putting lines 19 dB over the 0.96 to 1.61 GHz mask.
     - Blocks spectrum at every corner
     - At least 125 pF of RF decoupling with an rppd-damped bulk section, so
       that the loop resonates below 0.96 GHz with Q at most 1. OUT's load
       returns to the bench ground.
     - Row ``spectrum`` at every corner (the mask is checked from 0.5 GHz, and
       the pulse bench hands over a whole 10 ns period), and
       ``pulse.droop_pct``.
   * - R6
     - With VDD at 0 and VDDRF up, a last buffer stage on VDDRF alone drives
       the driver gate high, so the driver conducts about 40 mA.
     - Reliability, spurious pulse
     - The last two buffer stages run from VDDRF, so the gate stays low
       whenever VDD is absent.
     - Bench ``supply_order`` on the whole circuit (VDD at 0, VDDRF ramped
       up), run once outside CI at tt and ff_cold: the driver gate stays
       under 0.35 V and VDDRF draws 18 uA and 41 uA. The block bench of the
       buffer and driver ran at all corners and crossings.
   * - R7
     - An asynchronous clear of the clock gate during a high phase of CLK sends
       a pulse off the clock grid.
     - Minor
     - RST_N acts on the latch input of the kit's latch clock gate, which is
       taken only while CLK is low.
     - Block bench ``ook_gate`` (reset asserted 2 ns into a high phase), and
       row ``logic_bench``: the RTL testbench asserts RST_N in both phases and
       checks every GCLK edge against CLK (``logic.rst``).
   * - R8
     - No pin selects the PRBS9, and a PRBS9 cleared to zero stays at zero.
     - Minor
     - A PRBS_EN pin, low in every transistor bench, and a reset seed of
       100000000 (one flip-flop stores its bit inverted).
     - Block bench ``ook_gate`` (24 PRBS bits against a reference sequence),
       and row ``logic_bench``, which checks the RTL over 1374 bits without a
       break against ``python/biedgepulser/prbs.py``.
   * - R9
     - At fixed FWHM and peak current, gate edges of 25 to 60 ps move Vpp by up
       to 46%, so FWHM and peak current can't predict Vpp within 10%.
     - Blocks model_agreement
     - The model is to take the gate pulse's FWHM and edge time, the driver's
       Id(Vgs) and the filter's transimpedance from the same corner.
     - Bench ``model``: 0.16 to 7.27 % at the four corners, with the drain
       solved against its own impedance (doc/model.rst).
   * - R10
     - 512 short transients for four benches at four corners and 16 samples
       take the whole 120 core-minute budget on two cores.
     - Degrades CI time
     - The pulse and ook benches, and the trim bench under mismatch, find the
       trimmed code by bisection (at most five short transients), which the
       trim bench's monotonic proof at every corner makes valid.
     - Every bench prints ``transients`` and ``core_minutes``; the CI run
       takes 106 core-minutes (see C8).
   * - S1
     - A tester has only OUT, whose amplitude and spectrum don't give the
       width, so the production trim can't be carried out on a real part.
     - Blocks the production trim
     - The WMON pin carries the driver gate through an rppd and cap_cmim
       low-pass, about 9 mV for 75 ps at 100 MHz. The trim bench
       keeps the code whose WMON reading is nearest 75 ps, and the pulse and
       ook benches bisect on the same reading.
     - Rows ``pulse_width`` and ``pulse_width_mismatch`` (code chosen from
       WMON, ``trim.wmon_mv``), and block bench ``width_monitor`` (the pin
       holds the reading predicted from the pulse area).
   * - S2
     - A 40 ps code 0 at tt shrinks to about 28 ps at a corner scale of 0.7,
       which a fan-out-of-4 buffer can't pass at ff_cold, so the width jumps
       from nothing to tens of ps between two codes.
     - Blocks trim_step at ff_cold
     - The corner scale was measured before the DAC was sized and the window
       chosen so that the narrowest code still passes at ff_cold.
     - Row ``trim_step`` at ff_cold, with ``trim.width_code0_ps``.
   * - C1
     - The drain rings well above VDDRF when the switch opens, and the
       cascode sees more than 1.5 V.
     - Reliability at ff_cold
     - The hand estimate (2.2 to 2.8 V) is far above what the simulation
       shows (1.30 V at tt), but ff_cold does exceed the rating at 1.58 V.
       The fix is open.
     - Row ``driver_voltage`` at every corner, pending at ff_cold.
   * - C2
     - At ss_hot and ss_cold the bottom codes lie under the 72 ps threshold
       of the gate and buffer, so they give no pulse and the first step is
       over 10 ps.
     - Blocks trim_step at ss_hot
     - Confirmed at ss_hot (codes 0 to 4). The DAC bias must scale the
       window up at ss_hot as it does at ss_cold. Open.
     - Row ``trim_step``, pending at ss_hot.
   * - C3
     - The buffer's second stage (380u of gate) is larger than the driver
       gate it drives (280u), so the node between the stages is the slowest
       in the pulse path at ss_cold.
     - Degrades the slow-corner threshold
     - Not changed yet. The driver's gate load includes the Miller charge of
       its drain swing, so the ratio is less wrong than the widths suggest,
       but an even taper from Y to G is to be tried with C2.
     - Rows ``trim_step`` and ``pulse_width`` at the slow corners.
   * - C4
     - WMON reads the pulse area over VDDRF, so a pulse below full height
       reads short and the tester keeps a wider code.
     - Blocks pulse_width at the slow corners
     - Confirmed: 84.2 ps at ss_cold and 83.8 ps at ss_hot. The fix is a
       trimmed pulse at full height at every corner, which is the same work
       as C2.
     - Row ``pulse_width``, pending at ss_hot and ss_cold.
   * - C5
     - With 50 kohm in series and 100 pF of tester on the pin, WMON needs
       far more than 10 us per code.
     - Degrades the trim accuracy
     - The series rppd is now 10 kohm, so 100 pF of tester settles in about
       7 us and a 10 Mohm meter reads 0.1% low. The datasheet gives the wait
       as 5 x 10 kohm x (34 pF + the tester's capacitance).
     - Block bench ``width_monitor``.
   * - C6
     - RST_N and PRBS_EN change the clock gate's latch input near a rising
       CLK edge, and an asynchronous reset release can shift part of the
       PRBS9 into the all-zero state.
     - Minor
     - The datasheet makes RST_N and PRBS_EN synchronous inputs with the
       setup and hold of DATA. RST_N's release passes a rising-edge and then
       a falling-edge stage, and the PRBS9 shifts only after a bit was taken
       (``logic.rst``).
     - Rows ``logic_bench`` and ``slack_slow``, ``slack_fast`` (the flow
       times the inputs' setup and hold and every recovery and removal
       check).
   * - C7
     - With CLK parked high from power-up the clock gate's latch holds an
       unknown bit, which may send one pulse at the first falling edge.
     - Minor
     - The datasheet requires RST_N low through at least one low phase of
       CLK after power-up.
     - Row ``logic_reset``: the Icarus reset test starts with CLK high and
       GCLK unknown, and finds no unknown output after one low phase with
       RST_N low.
   * - C8
     - 368 whole-circuit transients per CI run may not fit the time aim.
     - Degrades CI time
     - Measured instead. The first CI run took 207 core-minutes (35 minutes
       on 8 cores), two thirds of it in the trim bench. The mismatch samples
       now bisect on WMON and the ook run takes large steps between pulses,
       so a CI run takes 106 core-minutes (16 minutes on 8 cores), within the
       120 core-minute budget but with little to spare.
     - Every bench prints ``transients`` and ``core_minutes``.
   * - V1
     - The tester's 10 pF and 10 Mohm sat straight on WMON, whose 34 pF
       returns to VSSRF, so both RF rails rang near 3.3 GHz for several ns
       after each pulse (VDDRF +/-0.15 V, VSSRF +/-0.1 V at tt).
     - Lowers Vpp 6 to 9%, narrows the ff_cold band to 3.93 GHz
     - Every pin of every bench reaches its load through a package feed,
       0.5 nH on WMON (``benches/board.spice``).
     - Bench ``pulse`` at tt with 0.5 nH and 1 nH on WMON (``signoff sim
       signoff/biedgepulser.toml pulse --corner tt --at lwmon=0.5n,1n``,
       schematic): from 4 ns after the pulse the rail VDDRF - VSSRF moves by
       at most 1.5 and 1.7 mV, VSSRF and the driver gate by 6.5 and 8.0 mV,
       and Vpp is 1.457 and 1.454 V.
   * - V2
     - The fitted filter had a 4 GHz hump, a 5 GHz dip at -8 dB and a second
       passband near 18 to 20 GHz only 3 dB down, where the mask margin's
       worst frequency lay.
     - Degrades spectrum and band
     - The filter is the current-driven third-order Bessel prototype in
       modified ladder form inside 0.4 to 1.5 nH, with the drain node taken
       out of Cp1 (``doc/filter.rst``).
     - Block bench ``block_filter_ac`` at the four corners (0 dB ripple, 35 to
       38 dB down at 1.61 GHz, 25 to 28 dB at 20 GHz), and rows ``bandwidth``
       and ``spectrum`` at every corner.
   * - V3
     - The drain bottomed out and rang to 2.05 V at tt and 2.5 V at ff_cold,
       and with the cascode's bulk on VSSRF its drain-bulk voltage exceeded
       the kit's 1.6 V at every corner, which the stress row did not count.
     - Reliability at every corner, and Vpp set by the drain's range
     - The cascode and a 40u lift from VDDRF to MID sit in an isolated p-well
       with their bulk on MID, the switch is 116u, and the stress row counts
       every terminal pair with the bulk. The spread of drive current from
       ss_hot to ff_cold is 2.47, not 2, and the compression at ff_cold is
       shown harmless to band, spectrum and stress (``doc/drain_budget.rst``).
     - Row ``driver_voltage`` at every corner (bulk included), and the
       per-corner table of ``doc/drain_budget.rst`` from bench ``pulse``.
   * - V4
     - The skew window followed the rppd sheet while the gate and buffer
       follow MOS speed, so at ss_hot codes 0 to 4 gave no pulse (30.8 ps
       step) and the tester kept 83.7 ps.
     - Blocks pulse_width and trim_step
     - The delay cells' loads are full-drive PMOS, the OUTN taper, the edge
       gate and the buffer are stronger, the DAC steps are finer at the
       bottom, and the trim stimulus holds CLK high until the cells settle
       (``doc/notes_trim.rst``).
     - Rows ``pulse_width``, ``pulse_width_mismatch``, ``trim_monotonic`` and
       ``trim_step`` at every corner on the extracted core (codes 6, 2, 2
       and 12, 73.9 to 77.8 ps); the crossings in ``doc/crossings.rst``. At
       ss MOS with bcs passives codes 0 and 1 still give no pulse, listed
       under ``corner_crossings``.
   * - V5
     - The idle PRBS9 register tripled every whole-circuit transient, and CI
       took 125 core-minutes against a budget of 120.
     - Degrades CI time
     - The register is its own leaf, left out of every run that holds
       PRBS_EN low (``spice/prbs9_idle.spice``), and bench ``prbs`` keeps it
       as transistors for 10 clocks at tt. Since the logic became the routed
       netlist, the top level places ``ook_gate`` and ``prbs9`` side by side
       so that the stand-in still takes the register's place.
     - Row ``prbs_function`` and each bench's ``core_minutes``; the CI time
       is recorded in the README from a clean clone.
   * - V6
     - The decoupling was 0.57 mm2 of MIM, more than the reference design's
       whole die.
     - Area
     - The four damped and undamped sections are thin-oxide MOS capacitors of
       the same values (0.067 mm2 of gate, ``make area``), sized against the
       charge per pulse of bench ``pulse`` (5.7 pC from VDDRF and 7.3 pC from
       VDD at tt). The 17 pF between the grounds stays MIM.
     - Rows ``spectrum`` (the supply loop's lines) and ``pulse.droop_pct`` at
       every corner.
   * - V7
     - The monitor's series rppd was 50 kohm in one document and 10 kohm in
       the schematic, and a test asserted a wall-clock limit.
     - Minor
     - Each figure is given once, in ``doc/architecture.rst``, and the test
       bounds the slow Fourier sum by a count of frequencies; ``make
       benchmark`` measures the speed.
     - ``tests/test_measure.py``.
   * - V8
     - The block benches had not been rerun at the corner crossings on the
       final sizes.
     - Unknown margin at the crossings
     - Each block bench and the trim and pulse benches ran once at five
       crossings on the final sizes.
     - ``doc/crossings.rst``, with each miss kept on the pending list.
   * - E1
     - A threshold shift of the 0.7/0.35 um tuning PMOS acts as a VTUNE shift
       of 6 to 10 mV against a DAC span of about 37 mV, so the trimmed width
       under mismatch may fall outside the window.
     - Degrades margin under mismatch
     - Confirmed in part: on the extracted core the 16 samples trim to 72.0
       to 79.0 ps and three keep code 0. Tuning devices of four times the
       area at the same W/L made it worse (two samples at 81.5 ps,
       ``notes_trim.rst``, attempt 4h), so the tuning device is not the
       main source, and the spread is kept.
     - Row ``pulse_width_mismatch`` (kept codes printed per sample).
   * - E2
     - The buffer's last stage (680u/300u) drives only the 116u switch, a
       fan-out near 0.2, and the switched capacitance of the pulse path
       puts the energy near the 20 pJ row.
     - Degrades the energy margin
     - The buffer is now 160u/88u and 240u/110u, sized on the drawn core so
       that a 60 ps pulse reaches full height at ss_cold. Energy 15.2 pJ at
       tt on the extracted core (limit 20 pJ); the goal of 10 pJ is missed.
     - Row ``energy`` at tt.
   * - E3
     - The lift conducts from VDDRF into MID at the start of the pulse, which
       takes current from the cascode, and parks MID at VDDRF between pulses.
     - Degrades amplitude at ss
     - Not changed. With the lighter buffer the amplitude at ss_hot is
       0.850 V on the extracted core, 6% over the row.
     - Row ``amplitude`` at ss_hot, and ``doc/drain_budget.rst``.
   * - E4
     - The isolated p-well is not in the driver schematic, so its junction
       capacitance on MID is missing from every schematic run.
     - Degrades margin
     - The schematic carries a 50 fF wire-load estimate from MID to VDDRF
       for the well. The layout draws the well with its ties (n-well and
       nBuLay on VDDRF, p-well on MID), and LVS matches the bulk nets.
     - LVS of ``signoff/pulse_core.toml``, and every whole-circuit row on
       the extracted core. Whether Magic's extraction carries the p-well to
       nBuLay junction was not checked.
   * - E5
     - The 17 pF between VSS and VSSRF with the feeds rings near 2.2 GHz
       with a Q of about 14, in the 1.99 to 3.1 GHz part of the mask.
     - Degrades the spectrum margin
     - Not seen: the spectrum of the whole 10 ns period, supply rings
       included, keeps 5.4 to 9.9 dB under the mask at the four corners, and
       its worst frequency is 10.6 GHz at every corner.
     - Row ``spectrum`` at every corner.
   * - E6
     - The prbs bench runs at tt only, and neither latch clock gate has a
       reset, so power-up with CLK high can send one stray pulse.
     - Minor
     - The register is checked on transistors at tt and against its RTL
       model later, and the datasheet requires RST_N low through one low
       phase of CLK after power-up (C7). The bit order of the reference was
       confirmed by the transistor run and by the planted tap fault of that
       time. The RTL testbench now checks the whole 511-bit period.
     - Row ``prbs_function``, and rows ``logic_bench`` and ``logic_reset`` on
       the RTL with the planted fault ``fault_logic``.
   * - E7
     - The extracted core is never trimmed, so the rows whose source is
       the extracted core are judged on the schematic, and the core bench
       holds VFIX and VTUNE from the bench instead of the DAC.
     - Blocks the extracted rows
     - Confirmed: on the extracted core the trim bench at tt gave 89.0 ps at
       code 0. The delay cells' load currents are 1.5 times stronger and the
       DAC re-centred (``notes_trim.rst``), and the core bench now takes
       VFIX and VTUNE from the DAC at code 8.
     - Rows ``pulse_width``, ``trim_step`` and ``trim_monotonic`` at every
       corner on the extracted core, and row ``core_width``.
   * - E8
     - The plan states no CI time for about 200 transients.
     - Minor
     - Measured: each bench prints ``transients`` and ``core_minutes``, and
       the CI time is recorded in the README.
     - Every bench's ``core_minutes``.
   * - F1
     - A part trimmed once at 27 C and 1.2 V keeps its code, and the width
       drifts with temperature and supply; every bench trims again at its
       own corner.
     - Degrades use over temperature (the rows trim at each corner)
     - Measured: the tt code gives 82.8 ps at 85 C and 1.08 V and 64.3 ps
       at -40 C and 1.32 V. The datasheet states this and asks for a trim
       at the operating point where 75 +/- 6 ps must hold over the range.
     - Trim bench at tt_hot_low and tt_cold_high (``doc/crossings.rst``),
       run once.
   * - F2
     - The window may not reach 75 ps at ss_hot or ff_cold.
     - Blocks pulse_width
     - Not seen: ss_hot trims to code 2 (77.8 ps) and ff_cold to code 12
       (74.2 ps).
     - Rows ``pulse_width`` and ``trim_step`` at every corner.
   * - F3
     - The trim bench holds CLK high 2.2 ns, against 5 ns at 100 MHz, so the
       cells may not have settled as they do in use.
     - Degrades margin
     - The pulse bench now also prints the FWHM at the driver gate in its
       third period at 100 MHz (``gate_width_ps``). At the seven crossings
       it is within 1.3 ps of the trimmed width, and at ss_bcs_cold it is
       81.4 ps against 80.3 ps (``doc/crossings.rst`` runs).
     - Bench ``pulse``, figure ``gate_width_ps``, at every corner.
   * - F4
     - The extraction has capacitance only, so the resistance of the straps
       that carry the drive current, and the well junctions, are missing.
     - Degrades Vpp margin
     - Not done: the core is extracted with capacitance only, and whether
       Magic's extraction carries the p-well to nBuLay and n-well junctions
       was not checked. The amplitude at ss_hot has 6% of margin.
     - None yet.
   * - F5
     - WMON moves by about 0.12 mV per ps, so a tester's offset or ground
       drop can move the kept code.
     - Degrades production margin
     - The datasheet gives the reading's scale and asks for about 0.2 mV of
       total error, read against VSSRF at the part.
     - None (a tester's accuracy is not simulated).
   * - F6
     - The largest step may exceed 10 ps at the slow corners.
     - Could block trim_step
     - Not seen: 7.1 ps at ss_hot and 7.0 ps at ss_cold.
     - Row ``trim_step`` at every corner.
   * - F7
     - The DAC's current sink may leave saturation at 1.08 V.
     - Degrades margin
     - Not applicable: the string ends in rppd to VSS, with no transistor
       sink, so its current follows the replica's gate and the resistors.
     - Rows ``pulse_width`` and ``trim_step`` at ss_hot and ss_cold.
   * - F8
     - The energy at tt may come close to 20 pJ.
     - Could block energy
     - Measured: 15.2 pJ at tt (8.5 pC from VDD, 4.2 pC from VDDRF).
     - Row ``energy`` at tt.
   * - X1
     - With VDDRF up before VDD, the delay cells settle as after a falling
       clock edge when VDD rises, the fixed cell first, and one full pulse
       leaves at the fast corners (found in the supply-order runs).
     - Minor, at power-up
     - The datasheet asks for VDD before VDDRF, which sends no pulse at the
       four corners and the five crossings (at most 44 mV on OUT).
     - Benches ``supply_order`` and ``supply_order_core_first``
       (``doc/crossings.rst``), run once; pending item ``power_up_pulse``.
   * - G1
     - The ook bench's 543.7 ns may not hold eight symbols once the
       synchroniser adds a clock.
     - Would block function
     - Not a fault: the first symbol's falling edge is at 95.95 ns, the
       eighth at 533.45 ns, and its window ends at 542.45 ns. The bench
       fails when a symbol window lies outside the record.
     - Bench ``ook`` (8 symbols judged, 0 errors at tt).
   * - G2
     - The single-pulse preamble clocks the logic with rising edges 4.4 ns
       apart, against the datasheet's 10 ns, and raises RST_N inside the
       first low phase, while the documents said it met every rule.
     - Minor
     - The documents now say where the preamble departs and why. Every
       whole-circuit bench passes with it at the four corners, which shows
       the release path working at 2.2 ns but not timed there. A user's
       clock must follow the datasheet.
     - Benches ``trim``, ``pulse``, ``ook`` and ``model`` at every corner.
   * - G3
     - The sign-off may not fit 30 minutes on 8 cores once the routed logic,
       the model bench and its fault are in.
     - Degrades CI time
     - Measured from a clean clone (README). The mismatch samples run at tt
       only, as signoff runs samples at the typical corner. Passing the
       kept code from one bench to another was not taken, because benches
       share no results.
     - The CI time recorded in the README, and each bench's
       ``core_minutes``.
   * - G4
     - WMON reads the pulse's area, which equals height times FWHM only for
       straight edges, so the tester may keep a code whose FWHM is off.
     - Degrades pulse_width margin
     - The trim bench keeps the code by the reading and judges the FWHM at
       that code, so any difference shows in the row itself. At tt the kept
       code reads 74.3 ps for 73.9 ps of FWHM.
     - Row ``pulse_width`` at every corner, with ``wmon_mv`` printed.
   * - G5
     - The model bench keeps its code from the core alone, which may differ
       from the whole circuit's kept code.
     - Degrades model_agreement
     - Not seen: it keeps codes 6, 2, 2 and 12 at tt, ss_hot, ss_cold and
       ff_cold, the trim bench's codes, and it compares model and
       transistors at its own code in any case.
     - Row ``model_agreement`` at every corner.
   * - G6
     - The routed logic's SPICE had no wire capacitance, and GCLK had only
       10 fF in the flow's constraints.
     - Degrades margin
     - Each routed net now carries its extracted capacitance (103 fF in all,
       from the flow's SPEF), and GCLK is loaded with 17 fF, the splitter
       input and its route. CLK to GCLK is 313.0 ps at tt.
     - ``make logic-netlist`` (its ngspice check) and bench ``flow``.
   * - G7
     - The pins table said PRBS_EN is low in every transistor bench, and the
       seed was written in two bit orders.
     - Minor
     - Corrected in ``architecture.rst``: the prbs bench drives PRBS_EN high,
       and the seed is named from Q9 down to Q1.
     - None needed.
   * - X2
     - Under mismatch at ss_hot and ss_cold some samples are still wider than
       81 ps at code 0.
     - Fails the width row under mismatch
     - None reached after three attempts (``notes_mismatch.rst``).
     - Row ``pulse_width_mismatch_corners``, pending.
   * - X3
     - A fast VDD ramp lifts VTUNE, which settles slowly, so early pulses are
       too wide.
     - Fails the width row for 0.64 us
     - Datasheet: hold RST_N low 1 us after both supplies are up.
     - Lengthened supply-order run at ss_hot.
   * - D1
     - Mismatch takes the whole trim window at the slow corners.
     - Fails the width row under mismatch
     - Partitioned and three resizes tried; not met (``notes_mismatch.rst``).
     - Row ``pulse_width_mismatch_corners`` (8 whole-circuit samples per
       corner, WMON trim), pending.
   * - D2
     - ss MOS with bcs passives at -40 C loses codes 0 and 1.
     - Crossing only
     - None yet; the window was not re-centred.
     - ``make block`` crossing runs; pending ``corner_crossings``.
   * - D3
     - CI over 30 minutes.
     - Process
     - Narrow fine-step windows, 4 ps OOK and PRBS9 steps, model runs four
       at a time: 24 min 53 s, but 31 min 25 s on a slower host.
     - ``.ci/run`` timing in the README; pending ``ci_time``.
   * - D4
     - Idle current read from a window holding a clock edge; no energy split.
     - Datasheet figure
     - Not built.
     - None yet; pending ``energy_split``.
   * - D5
     - The layout script is mostly a general placer and router.
     - Process
     - Not changed.
     - None yet; pending ``layout_script``.
   * - D6
     - No ``make mismatch`` keeping the corner mismatch runs and table.
     - Process
     - Not built; the row's samples are kept in the sign-off run folder.
     - None yet; pending ``make_mismatch``.
