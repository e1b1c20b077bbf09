Design review findings
======================

This table follows the findings of the design review of the ugant plan and the
cases found in a second reading of the plan. Each row gives the fix and the test
or run that covers it, or the part of the library that must be built before that
test or run can exist. The numbers in the failing cases come from trial device
sizes, and each covering run therefore repeats its case on the drawn and extracted cell.

You can read the Status column as follows.

covered
   The named test or run exists in this project and passes.

open
   The fix is in the ugant architecture, but the covering test or run does not
   exist yet. The status names the part of the library that brings it. Where
   part of the test already runs, the test column says which part.

paper
   The point is shown on paper only.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 13 6 26 22 22 10

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - 1
     - ANTN is slowest cold, but only a hot slow corner was locked.
     - high
     - ANTN_AO21 in its slowest pass state into 10 fF evaluates in 0.54 ns at
       ss 125 C, 1.15 ns at ss 25 C and 2.51 ns at ss -40 C (ANTN_BUF 1.78 ns
       at -40 C against 0.41 ns at 125 C). A period taken from the hot corner
       leaves Y between the rails at the next edge on a cold slow die.
     - The corner ss_cold (ss, 1.08 V, -40 C) is locked with its own Liberty.
       The ANT cells are sized against it, and the CLA period is taken from the
       worse of ss and ss_cold.
     - An ANTN evaluation bench with a ``[[spec]]`` row at each corner, and the
       ngspice run of the CLA at ss_cold.
     - covered for the cells: bench/ant_eval.sp with the spec rows
       ``antp_clk_to_x`` and ``antn_clk_to_y`` at every corner, and the
       ss_cold Liberty of both cells (figures in Cells, section ANTP_BUF and
       ANTN_BUF); open for the CLA run, which comes with the CLA
   * - 2
     - OpenSTA passes data launched on the evaluating edge of the capturing
       cell.
     - high
     - Input ``a`` with ``set_input_delay 0.2`` on the rising edge into the p/g
       ANTP shows hold met by 0.74 ns against the falling edge before the
       launch, yet at ss the rising ``a`` flips X of the pair being evaluated.
       ANTP into ANTP passes in the same way, and Icarus misses it because it
       samples at the edge.
     - Inputs of an ANTP are launched on the falling edge and inputs of an ANTN
       on the rising edge. The CLA ports use ``-clock_fall``, the phase script
       fails any same-edge launch, and the Verilog model drives x when data
       moves during evaluation.
     - tcltest cases in which a rising-edge SDC and an ANTP-to-ANTP netlist
       both fail the phase script while the CLA's SDC passes, and an Icarus
       case in which a late input gives x.
     - covered for the Verilog models: the tcltest case
       ``ant-verilog-late-input`` gives x in Icarus when A moves while ANTP_BUF
       or ANTN_BUF evaluates; and covered for the phase script: ``make phase``
       passes the central block's 40 checks, and tests/phase.test fails an SDC
       that launches an ANTP input on the rising edge and a netlist with
       ANTP_BUF feeding ANTP_BUF; open for the CLA's SDC, which comes with the
       CLA
   * - 3
     - The central block had no filler, so its NWell broke at placement gaps.
     - high
     - The only central cell able to close a gap was a two-site TAP. A one-site
       gap leaves a 0.48 um NWell notch against NW.b (0.62 um), an odd gap
       cannot be filled, and the split NWell leaves PMOS bulks untied and fails
       NW.b1 beside it.
     - TAP is one site wide with full-width tie strips that merge when abutted,
       and it fills each gap of the central block.
     - The signoff drc and abutment checks pass on TAP and CKINV2 now, with
       both cells placed in every pair and flip, TAP beside TAP included. The
       remaining run is ``signoff run signoff/central.toml --only routed`` on a
       placement with one-, two- and three-site gaps before filling.
     - covered: TAP fills every gap of the central block, which passes
       signoff's routed check in CI; FILL fills the gaps of the gap placement,
       which holds every row cell and gaps of one, two and three sites, and
       CI runs the library configuration with it as the routed block, which
       ends SIGNOFF PASS (Central block, section Gap placement)
   * - 4
     - Characterisation took about 31 minutes instead of 15.
     - high
     - Ten data pins, setup and hold, two data senses, a 3-by-3 slew grid and
       two corners give 720 bisections of about 10 runs at 0.45 s, which is
       3,240 core-seconds for the constraints alone.
     - Constraints are scalars at the middle data and clock slews, the
       characterisation line is 10 minutes for three corners, and the
       characteriser has a dry-run run count.
     - The tcltest case budget-dry-run of the characteriser tests holds the
       dry-run count times the measured run time to the characterisation
       line, and CI prints the step's wall time.
     - covered for the five central cells: 126 runs, about 403 s on two
       workers against 600 s (Characterisation, section Run time)
   * - 5
     - The budget lines already added up to 60 minutes.
     - medium
     - Lines of 15, 5, 5, 5, 5 and 25 minutes left nothing for builds, own
       checks, benches, Icarus and tests. A six-case hold-time deck alone took
       75 s at ss.
     - Each CI step has a budget line, with a 7-minute margin, and a step over
       its line becomes a pending row.
     - CI prints the wall time of each step against its line, and this runs
       now. The test of the characterisation line is the one of finding 4.
     - covered; every CI step, characterisation included, is printed
       against its line
   * - 6
     - The Metal2 tracks of the block sat half a pitch off every pin.
     - medium
     - With the Metal2 offset of 0 from the tech LEF, OpenROAD put tracks at
       4.80 and 5.28 um and the pins at 5.04 and 5.52 um. Routing still passed,
       but each off-track Via1 blocks two tracks (0.04 um to each neighbour
       against 0.21 um), and the cell-level access check cannot see it.
     - The block puts its core origin on a multiple of 0.48 um and runs
       ``make_tracks Metal2 -x_offset`` 0.24 um past it.
     - A block-level access check that maps the access points of each pin to
       die coordinates and requires them on Metal2 tracks. The CKBUF16 fault
       must fail it as well.
     - covered in the central block: scripts/block_access.tcl finds all 348
       access points on track, fails the same block with a Metal2 offset of 0
       (which the router and its pin-access log pass), and holds its cases in
       tests/block_access.test; open for the CKBUF16 fault, which comes with
       CKBUF16
   * - 7
     - The 70% rule of the constraint bench rejected correct ANT constraints.
     - medium
     - The rising-A setup of ANTP_BUF at ss is about -12 to -16 ps. At 70% of
       it the data arrives earlier and the cell works, and a correct value is
       then reported wrong. Closing-edge holds are negative too, and values near
       zero fall inside the 1 ps bisection step.
     - The cell must fail once the value moves toward its violating side by
       the larger of 30% of its magnitude and 5 ps. A closing-edge hold is
       stated with the phase width it was measured at.
     - tcltest cases at -45 ps, 0 and +30 ps. The bench must pass on ANTP_BUF
       and ANTN_BUF at ss, and must report a Liberty value made 30 ps
       optimistic.
     - covered: the constraint bench (``make constraints``) passes on
       ANTP_BUF and ANTN_BUF at tt, ss and ss_cold, and tests/constraints.test
       holds the cases at -45 ps, 0 and +30 ps and the case of a value made
       30 ps optimistic, which is reported
   * - 8
     - A half-swing glitch limit over the whole phase rejected every ANTN.
     - medium
     - An ANTN output that stays low rises through PM4N at each evaluating
       edge, to 0.48 V at ss with PM2N 0.3 um wide (44% to 59% of the swing).
       The next ANTP is precharging then and keeps AP above 1.05 V.
     - Glitches count only after the closing edge. The closing-edge skew of
       the clock tree is budgeted against the earliest output movement of the
       launching stage.
     - The glitch window of the constraint bench in tcltest, and the ngspice
       run of the CLA.
     - covered for the constraint bench: tests/constraints.test holds a glitch
       after the closing edge, which fails, and one before it, which does not;
       open for the CLA run, which comes with the CLA
   * - 9
     - Hold times of floating nodes were measured at the least leaky corners.
     - medium
     - At ss 125 C a low X moves 10% in 163 ns, which allowed a 33 ns
       half-period. It moves in 33 ns at tt 125 C and 11 ns at ff 125 C, and
       the AN of a stopping ANTN flips to pass within 2 us at tt 125 C. Clock
       feedthrough of about 0.2 V alone exceeds the 10% band when the level
       before the edge is the start point.
     - The bench corner ff_hot (ff, 1.32 V, 125 C) is added, and the least
       value across corners sets the clock rule. The measurement starts from
       the level settled after the closing edge and runs toward the opposite
       rail.
     - The hold-time bench at each corner, with tcltest cases of unequal
       values in both orders, and one figure checked against a hand
       calculation of C·ΔV/I.
     - covered: bench/ant_hold.sp with four spec rows at every corner, ff_hot
       included, tests/hold_time.test, and the hand check of AP at ff_hot in
       Hold time of the floating nodes
   * - 10
     - Two planted faults did not isolate the check they name.
     - medium
     - A 1.18 um horizontal input bar shifted 0.24 um in x still has two access
       points, so the CKBUF16 patch could pass. Exchanging g and G' in the
       .mag alone is caught by LVS first, while the error it stands for
       (schematic and layout agreeing) passes LVS.
     - The CKBUF16 shift goes across the tracks of the pin (0.24 um in x for a
       vertical strip, 0.21 um in y for a bar). The g/G' patch edits both the
       .mag and the CDL, and a second g/G' entry in the CLA netlist is caught
       by the Icarus sums.
     - The tcltest cases of the Metal2 access check run now and pass (the bar
       shifted 0.24 um in x keeps two points, shifted 0.21 um in y it has
       none). The fault entries follow, and the g/G' copy must pass
       ``--only lvs`` and fail logic.
     - covered for ANTP_AO21: the g/G' patch edits both views, a patched copy
       passes ``--only lvs``, and signoff's faults check finds it caught by
       logic; covered for the cell part of CKBUF16: its A strip, a vertical
       strip on a track, moves 0.24 um in x, the patched cell passes drc and
       lvs, and signoff's faults check finds it caught by ``make access``;
       open for the block part, which comes with the CLA
   * - 11
     - The double-height budget of the next release missed the generated
       nBuLay.
     - low
     - Two rows sharing VDD make a 5.04 um NWell band, in which the deck of the
       kit generates nBuLay ending 1.0 um inside. The drawn isolated nBuLay
       would stop 0.15 um short of it, against NBL.b (1.50 um).
     - The drawn nBuLay runs through to overlap the generated strip, and the
       height row of the template no longer claims a single-row isolated
       block.
     - The budget on paper in Row template, section The double-height
       isolated ANTN. A DRC trial with full rows above and below comes with
       the switched-bulk ANTN.
     - paper
   * - 12
     - PM2N of ANTN serves two cases that pull its size in opposite directions.
     - medium
     - With PM2N at 0.15 by 0.26 um, weak so that NM3N wins the pass case, the
       stop-case rise of Y through PM2N and PM4N into 20 fF took 1.4 ns at ss
       and did not reach 50% within the signoff window at tt.
     - PM2N is sized as a trade between the pass case at ss_cold and the stop
       case at ss, with the largest CLA load.
     - The ANTN evaluation bench reports both cases at each corner.
     - covered: bench/ant_eval.sp gives the pass case 1.69 ns and the stop
       case 0.30 ns at ss_cold, and 0.40 ns and 0.29 ns at ss, with PM2N at
       0.22 um (Cells, section ANTP_BUF and ANTN_BUF); the CLA load comes
       with the CLA

Findings of the review of the central landing
---------------------------------------------

After the five central cells were signed off, the landed views and the next
steps were read again, and the failing cases were run on the committed
extracted netlists. Finding 13 replaces the phase clause of the fix of
finding 7.

.. list-table::
   :header-rows: 1
   :widths: 3 13 6 26 22 22 10

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - 13
     - The holds of falling data on the closing edge were true at one phase
       only.
     - high
     - ANTP_AO21 A1 at tt stated ``$hold(negedge CLK, negedge A1, -3.833)``,
       measured with 4 ns phases, so the central block ran at 8 ns. A falling
       A disturbs X only within 0.170 ns of the evaluating edge (ANTP_BUF at
       tt), which is -0.101 ns from the closing edge at the 0.271 ns minimum
       phase and -8.87 ns at 9.04 ns.
     - The hold of falling data is stated on the evaluating edge
       (``hold_rising`` on an ANTP, ``hold_falling`` on an ANTN, fall
       constraint only), and every constraint must hold from the minimum pulse
       width to the longest allowed half-period. The hold of rising data and
       the precharge pulse width are searched again at the minimum pulse
       width, and the worse value is stated.
     - ``make constraints`` runs every value at the shortest evaluating phase
       and at 9.038 ns; tests/constraints.test holds the phase ends, a value
       just past each limit at each end on the schematic, and a missing
       half-period file, which fails.
     - covered: all 201 rows pass at tt, ss and ss_cold (Characterisation,
       section Checking the constraints)
   * - 14
     - The evaluating pulse width and the setup failed together.
     - high
     - ANTN_BUF at ss_cold stated ``min_pulse_width_low`` 2.183 ns and a
       rising-A setup of -0.186 ns. With both at their limits Y stood at
       0.610 V at the closing edge (limit 0.108 V), and OpenSTA passed both at
       zero slack.
     - Each evaluating pulse width is searched at each data slew with every
       moving pin at the setups stated there.
     - The pulse-width rows of ``make constraints``, which run with the data
       at the stated setups.
     - covered: ANTN_BUF ``min_pulse_width_low`` at ss_cold is now 2.387 ns
       and passes the check at both ends and both data slews
   * - 15
     - The rate rule left out the pulse width.
     - high
     - Central block at ss_cold: 4.94 ns from the paths, while the ANTN_BUF
       low phase needs 2.183 ns (2.836 ns at 0.0312 pF within 5%).
     - The stated period is the largest of the path figure and the shortest
       periods at which OpenSTA's pulse-width, max slew, opposite-edge hold
       and port checks pass; port delays are shares of the half-period.
     - scripts/rate.tcl in ``make block`` with tests/rate.test.
     - covered for the central block: 4.98 ns, bound by its output port path
       at ss_cold, with the pulse width at 4.84 ns (Central block, section
       Clock rate); open for the CLA, which comes with it
   * - 16
     - The data constraints assumed a 0.174 ns data slew.
     - medium
     - ANTN outputs fall in 0.806 to 1.474 ns at ss_cold. ANTP_BUF's rising-A
       setup at ss_cold was -0.010 ns as stated but +0.475 ns with a 0.98 ns
       data slew, and OpenSTA reported 15 max-slew violations on the central
       block at ss_cold.
     - Every setup and hold is a table over the constrained pin's transition
       at the least and greatest ANT output slew of the corner, and the data
       pins' max_transition is that greatest slew.
     - ``make constraints`` at both data slews and at the middle of each
       table; max slew in the rate proof.
     - covered: the check passes, and max slew passes on the central block
       at ss and ss_cold
   * - 17
     - Twelve cells overran the characterisation line.
     - medium
     - The dry-run model gave 870 core-seconds for the five central cells, and
       the next seven cells add 1,000 to 1,300.
     - Per-run figures measured on 2 workers; a test holds the dry-run count
       to the line; a step that cannot hold it becomes a pending row.
     - The tcltest case ``budget-dry-run`` and CI's step times.
     - covered for the five central cells (Characterisation, section Run
       time); open for twelve cells, whose count is given there
   * - 18
     - Cell facts and file readers were written twice.
     - medium
     - ANT ports and edges stood in two scripts, Liberty readers in four,
       LEF and DEF statement readers in two.
     - One cell table (scripts/cells.tcl), one Liberty reader
       (scripts/liberty.tcl) and one LEF and DEF reader (scripts/lef.tcl);
       the phase check and the rate proof read OpenSTA's loaded database.
     - tests/liberty.test, tests/lef.test, and the existing cases moved onto
       the shared code.
     - covered
   * - 19
     - Clock balance was measured on an unrepresentative bench.
     - medium
     - CKINV2 rise against fall 1.1% on its sign-off bench but 8.6% in the
       fanout-of-four chain of the kit comparison.
     - One fanout-of-four bench in which every load drives its own fanout of
       four gives every clock cell's balance and drive.
     - Balance spec rows of every clock cell.
     - covered: bench/clock_fo4.sp gives the balance and drive of CKINV2,
       CKINV8, CKBUF4 and CKBUF16 (spec rows at tt, 5% and 10%); CKINV2 gave
       8.4% on it and was resized to 3.7% (Cells, section CKINV2)
   * - 20
     - Tied data pins failed the phase check.
     - low
     - The p/g generator ties B1 of eight ANTP_AO21 to TIEHL LO, and OpenSTA
       finds no path to such a pin.
     - A data pin whose only driver is a constant output passes and is
       listed; an undriven pin still fails.
     - tcltest cases of a tied and an undriven pin.
     - open, comes with TIEHL and the CLA
   * - 21
     - A leakage cross-check would have repeated signoff's.
     - low
     - Signoff compares ANT leakage in the states its DC operating point
       keeps; at tt it did not compare ANTP_BUF ``!CLK&!A`` and ``!CLK&A``
       and ANTN_BUF ``CLK&!A``.
     - The cross-check takes only states that signoff does not compare.
     - ``make crosscheck`` on ANTP_BUF ``!CLK&A`` and ANTN_BUF ``CLK&!A`` at
       tt, limit 3%.
     - covered for those two states (Characterisation, section
       Cross-checks); ANTP_BUF ``!CLK&!A`` is compared by nothing

Findings while the clock cells were built
-----------------------------------------

These points came up while the clock, tie and fill cells were drawn and characterised.

.. list-table::
   :header-rows: 1
   :widths: 3 13 6 26 22 22 10

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Status
   * - 22
     - The static tables were too coarse between grid points.
     - medium
     - On the kit's 7 by 7 index, CKINV2 simulated at the centre of every
       grid cell missed signoff's 5% or 2 ps at 6 of 36 centres at each of
       tt, ss and ss_cold, worst cell_fall -17.2% between loads of 0.001 and
       0.0468 pF. The kit partners failed signoff's between-points check of
       the kit reference the same way. Signoff's arcs check of a cell library
       tests grid points only, so it did not see this.
     - Every static table, ugant's and the kit partners', uses one index of
       8 slews and 11 loads, with one more slew and four more light loads.
     - A probe of CKINV2 at every grid-cell centre on the new index, run on
       2026-12-23 and not kept in the project, and the kit reference's
       between-points check.
     - covered for the static cells: no centre misses (worst 0.73 of the
       allowance); the ANT tables (7 slews by 5 loads) are not probed
   * - 23
     - The kit's shipped tables and ugant's are not on one scale.
     - medium
     - The kit's typical table of sg13g2_inv_2 is slower than ngspice on its
       extracted layout with straight ramps: at 0.174 ns and 0.078 pF,
       cell_fall 171.8 ps against the table's 195.6 ps (-12.1%).
     - The project's characteriser runs on the four kit partners of the clock
       cells, extracted, and signoff's reference check compares its tables
       with the kit's at tt and ss. The cause of the gap is the input edge:
       the kit's cells were characterised behind an active driver. The
       extracted sg13g2_inv_2 driven through the kit's sg13g2_buf_1 at the
       same 0.174 ns slew gave 194.9 ps, within 0.5% of the kit's table, in
       a trial of 2026-12-23 that is not kept in the project.
     - ``signoff run signoff/kit_reference.toml`` in CI.
     - covered: SIGNOFF PASS, median error 8.34% at tt and 7.33% at ss
       against the limit of 10% (``make signoff-kit``, 2026-12-23)
   * - 24
     - Two tables missed re-simulation at their own points.
     - medium
     - ANTN_AO21 stop slew +11% at ss_cold, CKBUF16 rise_transition +6.4% at tt.
     - Data launched at the other phase's clock-to-output; static steps bounded.
     - ``make resim``
     - covered
   * - 25
     - ANTN_AO21's stop slews held the late launch and one stopping state only.
     - low
     - rise_transition up to 7.4% above the early launch's slowest stop, A2 alone high.
     - All three stopping states run, and entries lie within 5% or 2 ps of both starts.
     - ``make resim``, both starts, three stops
     - covered

Cases from a second reading of the plan
---------------------------------------

Each of the four cases below was found as reasoning on the plan. Each has
since been built or simulated on the extracted cells, and its figures follow
it. Each part still open is listed in signoff/pending, and the rule given is
carried by the part named.

**1. Internal-node hold time with the raised low level of real inputs.** The
inputs of an ANTP are ANTN outputs, and these float while the ANTP evaluates.
The rising CLK edge couples a low Y up through PM4N by about 0.2 V, and at
125 C this raises the leakage of the N-block about a hundredfold. The floating
AP then discharges far sooner than a bench with ideal inputs shows, while the
hold-time rule keeps a margin of five only. The AP and AN hold-time bench must
therefore drive each input from a real ANT cell of the opposite phase, floating
after that cell's closing edge, or hold the input at the worst floating level
measured for that cell.

The AP and AN parts of bench/ant_hold.sp and bench/antp_ao21_hold.sp now drive
each input from a real cell of the other phase on the same clock, which floats
at its stopping level from its closing edge on (Hold time of the floating
nodes). In ``make hold-time`` of 2026-12-23 the low input of ANTP_BUF rose
from 2.0% to 8.9% of the supply at ff_hot while AP lost its 10%. The hold
time of ANTP_BUF AP fell from 122.3 ns to 22.29 ns at ff_hot (4188 ns to
1072 ns at ss), that of ANTN_BUF AN from 130.2 ns to 49.73 ns, and that of
ANTP_AO21 AP from 61.57 ns to 17.16 ns. ANTP_AO21 AP now sets the least hold
time of the library, 17.16 ns instead of 45.19 ns (ANTN_BUF Y), so the longest
half-period falls from 9.038 ns to 3.433 ns. Every hold spec row (at least
12.5 ns) still holds at every corner. Status is covered for the cells, and the
CLA's half-period is held to the new limit by its rate proof.

**2. An output cut off partway through its transition.** An ANT output is no
longer driven after its closing edge. The flip-flop model checks only its 50%
crossing plus the setup of the next cell, and that setup was measured with a
full-rail ramp. For example, a loaded ANTP output at ss that crosses 50% at
1.0 ns with a 20-80% slew of 0.6 ns stops near 0.76 V when the half-period is
1.2 ns. The minimum pulse width of the evaluating phase must therefore be
measured at the largest load and requires the output within 5% of its rail at
the closing edge. The pulse-width check of OpenSTA becomes part of the clock
rate proof of the CLA.

The constraint bench now searches and checks the evaluating pulse width at the
output's ``max_capacitance`` with the output within 5% of its rail at the
closing edge, and the setups are searched to the same 5%, since a setup found
at 10% left X of ANTP_BUF 7% from ground after any phase. The largest load
depends on the phase (Cells, section ANT output load): 0.016 pF for an ANTN
output (five ANTP_XOR2 inputs and 20 um of Metal2) and 0.019 pF for an ANTP
output (five ANTN_BUF inputs and the wire). Five ANTN_AO21 inputs would make
0.034 pF, past the tables' last load of 0.0312 pF, and at 0.0312 pF the ANTP
search at ss found no width within 4 ns at the greatest data slew, so that part
stays open in signoff/pending. In ``make characterise`` of 2026-12-24 the
evaluating pulse widths at ss_cold are 2.426 ns for ANTN_BUF (2.388 ns
before), 0.903 ns for ANTP_BUF (0.508 ns) and 1.386 ns for ANTP_AO21
(0.651 ns); ANTN_AO21 needs 2.832 ns and ANTP_XOR2 0.456 ns. The central block
states 4.98 ns, bound by its output port path, with the ANTN_BUF low
phase at 4.84 ns (Central block, section Clock rate). Status is covered for the
cells except the ANTP load, and the CLA's pulse-width check comes with the CLA.

**3. ANTN sized and characterised with full-rail inputs it never gets.** At
ss_cold the high input of an ANTN is a floating ANTP output, coupled down
through NM4P by about 0.2 V. The gate of the N-block then sits near 0.88 V
instead of 1.08 V, which slows the body-affected pull-up of AN. ANTN sizing,
the Liberty, the constraints and the logic vectors must set the high data level
to the worst floating level of an ANTP output at that corner. Status is open,
listed in signoff/pending, and the rule comes with ANTN_BUF.

bench/ant_float_level.sp measures it. ANTP_BUF, ANTP_AO21 and ANTP_XOR2 each
evaluate high and then float from their closing edge into one ANTN_BUF input,
into five ANTN_BUF inputs behind 20 um of Metal2, and, for ANTP_BUF, into the
series pair of an ANTN_AO21 that stops. In ``signoff sim`` of 2026-12-23 the
coupling through NM4P did not pull any output down by 0.2 V. An output whose
loads pass is lifted instead, because each load's NA turns on under its gate
and bootstraps it, by up to 0.45 V above VDD at ss_cold. Into the stopping
ANTN_AO21 the output droops by at most 11 mV (99.17% of VDD at ff_hot, 99.54%
at tt) and stays at or above VDD at ss and ss_cold. The worst floating high
level therefore lies within 1% of the rail, and the full-rail inputs of the
tables, constraints and logic vectors are its low end. Two parts stay open in
signoff/pending: no run drives the ANTN inputs at that level, and the lift
speeds an ANTN pass beyond its fastest arc, which is not simulated.

**4. The skew race checked with the slowest clock-to-output.** The Liberty arc
is taken from the slowest input state. For ANTP_AO21 used as the t cell, that
state is b alone through the series pair, and it hides the earlier output when
both branches conduct. OpenSTA then reports hold slack that the silicon does
not have. Each ANT cell must carry a second clock-to-output arc from its
fastest input state, which OpenSTA uses for hold, and the CLA proofs gain a row
that requires non-negative hold slack at each Liberty corner. Status is open,
listed in signoff/pending, and the rule comes with ANTP_AO21 and the CLA.

Every cell of several passing states now carries one more clock-to-output arc
a passing state, with the state as its ``when`` and the passing edge's tables
only (Characterisation, section ANT stages). ANTP_AO21 and ANTN_AO21 are
characterised in the pass through both branches as well, the fastest state of
their evaluation testbenches at tt, ss and ss_cold, and ANTP_XOR2 in both of
its passing states. OpenSTA takes the slowest arc for a late path and the
fastest for an early one. Status is covered for the cells, and the CLA's row of
non-negative hold slack comes with the CLA.
