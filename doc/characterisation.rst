Characterisation
================

The Liberty and Verilog views of the library are made by scripts/characterise.tcl, which runs ngspice 45 on the netlists that ``signoff extract`` writes from the layouts, with the kit's ``cornerMOSlv.lib`` models. These are the netlists that signoff itself simulates, so the tables and the re-simulation in signoff see the same devices and wiring capacitance.

You run it with ``make characterise``. It writes one library a corner to build/lib/ and one Verilog model a cell to build/verilog/. ``make update`` copies them over the committed views in lib/ and verilog/, and the ``rebuilt`` check of signoff compares the committed views with the ones just built.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - Supply (V)
     - Temperature (C)
     - Library
   * - tt
     - mos_tt
     - 1.20
     - 25
     - ugant_tt_1p20V_25C
   * - ss
     - mos_ss
     - 1.08
     - 125
     - ugant_ss_1p08V_125C
   * - ss_cold
     - mos_ss
     - 1.08
     - -40
     - ugant_ss_1p08V_m40C

The fourth corner of the specification, ff_hot, is run by the benches only and has no library.

Measurements
------------

The libraries use the kit's units and thresholds: ns, pF, pJ for internal energy and pW for leakage, delays at 50% of the supply and slews from 20% to 80% with a slew derate of 1. Every static table, of ugant's cells and of the kit partners (section Kit reference) alike, has one index of 8 input slews (0.0186 to 2.5074 ns) by 11 loads (0.001 to 0.6 pF). It is the kit's index of 7 by 7 with the slew 0.0576 ns and the loads 0.0035, 0.0067, 0.0117 and 0.0234 pF added, because the delay bends at light loads and a timing tool interpolates straight between the points. The input is a straight ramp whose 20% to 80% time is the table's slew, so the full ramp lasts the slew divided by 0.6.

The added points were first found for the kit partners, and a trial on 2026-12-23, not part of the project, showed the same for ugant's own tables. It simulated CKINV2 at the centre of every grid cell, where bilinear interpolation lies furthest from the grid points, and judged cell_rise, cell_fall, rise_transition and fall_transition by signoff's allowance of 5% or 2 ps. On the kit's index, in the committed libraries before the change, 6 of the 36 centres missed at each of tt, ss and ss_cold, every one of them between the loads 0.001 and 0.0468 pF, and 23, 20 and 19 of the 144 entries (four tables at 36 centres) lay outside the allowance. The worst was a cell_fall 17.4% short of ngspice at ss (17.2% at tt), at a slew of 1.8852 ns and a load of 0.0239 pF. On the finer index, from ``tclsh scripts/characterise.tcl -workers 2 -cells "CKINV2 CKBUF16" -out build/gridtrial`` on the same day, none of the 70 centres missed at any of the three corners, and the worst entry, a rise_transition between the two smallest slews, used 0.73 of the allowance at ss. Note that signoff's arcs check of a cell library simulates a table at one grid point and at its sharp bends only, so it does not show such an error between the points.

Each grid point is one transient whose step and largest step are a thousandth of its run, or 10 ps where that is less, with ngspice's truncation-error control tightened to ``trtol=0.2`` and ``reltol=1e-4``. With a thousandth of the run alone, ngspice takes 63 ps steps across the 0.18 ns output edge of CKBUF16 at an input slew of 2.5074 ns and 0.6 pF, and its rise_transition comes out 6.4% long. The run holds a whole number of steps and a half, because ngspice stops with "timestep too small" at the very end of a run whose last full step ends a hair before it. In a trial of 2026-12-23, not kept in the project, every static cell and kit partner ran at each of its corners again with a largest step of 5 ps, ``trtol=0.1`` and ``reltol=1e-5``. Against that finer run no delay or slew of the committed settings moved by more than 0.50 ps, a quarter of the specification's 2 ps floor, or by more than 2.3% on an edge shorter than 10 ps, 1.3% on one shorter than 50 ps and 1.0% on a longer one, and no energy by more than 0.2 fJ.

Each cell and corner is one ngspice process in its own run folder under build/characterise/, with the kit's .spiceinit copied in and one thread. The 88 grid points of an arc share that process through ``alterparam`` and ``reset``. The number of processes at once is set by ``WORKERS`` (2 by default, the CI machine's cores), never by a time.

Each grid point holds a rising and a falling input edge, each followed by a settling time that allows for the slowest output at ss. The figures are taken as follows:

* Delay and slew tables come from the two output edges at every grid point.
* Input capacitance is the charge drawn through the input source over the rising edge (``rise_capacitance``) and over the falling edge (``fall_capacitance``), divided by the supply, at the smallest slew and load. ``capacitance`` is their mean.
* Leakage is the static power from the supply of a separate instance for each input state, and ``cell_leakage_power`` is the mean over the states. The instances form a circuit of their own (leak.sp in the run folder), which the deck sources for one operating point and removes before the transients. Solved at every time step they tripled the run time of sg13g2_buf_16 (72 s against 23 s for 49 points at tt on 2026-12-23).
* Internal energy of an edge is the energy drawn from VDD in that edge's window, less the mean leakage over the window, and less the load's CV2 when the output rises.

Note that the falling-output energy of CKINV2 is negative at short input slews (about -1 fJ at tt). The rising input couples charge through the gate-to-drain capacitance into the output, which pushes current back into VDD through the PMOS before it turns off. The value is left as measured, because the sum of the rising and falling energies is the energy of a full output cycle, and that sum is what a power tool adds up over a clock period.

The Verilog models give the function of each cell with a ``specify`` block whose delays are ``cell_rise`` and ``cell_fall`` of the tt library at an input slew of 0.0966 ns and a load of 0.0468 pF. Icarus reads the delays only with ``-gspecify``.

A run that fails stops the characterisation, and no library is written. That is the case for a missing netlist, an ngspice process that exits with an error, a measure that did not trigger, a log line that the parser does not know, a missing grid point or leakage state, and a delay or slew that is not positive.

ANT stages
----------

ANTP_BUF, ANTN_BUF, ANTP_AO21, ANTN_AO21 and ANTP_XOR2 are modelled as edge-triggered flip-flops. An ANTP cell is an ``ff`` with ``clocked_on : "CLK"`` and an ANTN cell one with ``clocked_on : "!CLK"``, and ``next_state`` is the function of the N-block (the Y of an ANTN cell is IQN). Each has a clock-to-output arc on its evaluating edge (``rising_edge`` or ``falling_edge``). Each data pin has its setup on the evaluating edge, the hold of a rising input on the closing edge and the hold of a falling input on the evaluating edge, and CLK has the minimum pulse widths of both phases. The cells, their pins, evaluating edges and passing states are rows of the cell table in scripts/cells.tcl, which the characteriser, the constraint bench, the hold-time script and the phase check all read.

The clock-to-output tables have 7 clock slews (0.0186 to 0.6408 ns) by 5 loads (0.001 to 0.0312 pF). The slews hold two points more than the kit's at 0.2517 and 0.4851 ns, because signoff's check between grid points found the stop case of ANTP_BUF bending by up to 7.6% between the kit's points. The largest load is 0.0312 pF, because the ANTN pass case does not end inside a 4 ns phase at ss_cold with 0.0468 pF and a slow clock. The ``max_capacitance`` of an ANT output is lower, 0.019 pF, the largest load that the CLA gives it (Cells, section ANT output load), so the tables reach past it. Each grid point runs three evaluating phases of 4 ns in one transient, with a largest step of 10 ps: the first settles the output, the second gives the rising output edge and the third the falling one, so each edge starts from the other rail. The output must lie within 10% of its rail at the closing edge, or the run fails.

Data moves after each closing edge where a stage of the other phase launches it. Its 50% point lies one clock-to-output of that stage after the clock's 50% point, and its 20% to 80% time is that stage's output transition. Each grid point runs twice, with the earliest and with the latest launch at its clock slew, and each edge takes the slower run. Its delay and transition must also re-simulate at both starts, because a stop after an early launch can have a faster edge than the slowest run. An entry of the arc without a condition that lies more than 5% or 2 ps from the slowest run at either start is therefore moved to the middle of the values that lie within that allowance of both, and the characteriser prints every entry that it moves. The characterisation fails where no such value exists. The earliest launch is the fastest clock-to-output of any cell of the other phase at its least load, and the latest the slowest at its ``max_capacitance``, over their passing states and both output edges. A start is kept inside the precharge phase, so that its ramp begins no earlier than the closing clock ramp and ends a quarter phase before the next evaluating edge. The start matters for a stop that follows a pass, because the internal nodes of the N-block empty through the footer only while the passing data still holds. ANTN_AO21 at ss_cold, with a clock slew of 0.0186 ns and 0.0156 pF, stops in 0.644 ns when the data moves 0.16 ns after the closing edge and in 0.684 ns when it moves 0.45 ns or later, in a trial of 2026-12-23 not kept in the project, while no delay or slew of the ANTP cells moved by more than 1.3% with the start.

The launch windows come from a launch run of every ANT cell at each corner, at its least load and its ``max_capacitance``, which runs before the tables with its data 1 ns after the closing edge, where every stop is slowest. The characteriser prints the starts of each cell and clock slew. ``make resim`` simulates the stop of ANTN_AO21 at tt, ss and ss_cold again with its own deck, in each of its three stopping states and with the launch window that it reads from the library (section Cross-checks). The largest step of 10 ps halves the run time against a thousandth of a phase (4 ps). Both steps were run on the ANTN_BUF deck at ss_cold on 2026-12-23 (31.0 s against 14.5 s), and every delay, slew and charge of its 35 points agreed within 0.32%. A step of 25 ps took 9.1 s but moved the clock charges of the fastest clock slew by up to 15%, so it was not taken.

ANTP_AO21 has more than one passing state. The characteriser runs three of them in the same ngspice process: the series pass (A1 and A2 high, B1 low), the pass through B1 with MID joined to AP (A1 high, A2 low, B1 high), and the pass through both branches (all three high). At each grid point and for each output edge, the arc without a condition takes the state with the longer delay. signoff found the second 5.2% slower than the first at ss_cold with a fast clock, and the slowest state its ``when`` allows is the one it compares with. The stopping state is A1 high with A2 and B1 low, in which MID shares its charge with the floating AP. ANTN_AO21 runs the same three kinds of pass (A1 and A2 high with B1 low, B1 with A1 low and A2 high, which joins MID and NA2 to AN, and all three high). Each pass is followed by the stop with A1 alone high, and the series pass also by the stop with A2 alone high and by the stop with every input low, five runs in all. After an early launch the stop with A2 alone high that follows the series pass is the slowest at most points of ``make resim`` of 2026-12-24, by up to 6.2 ps, and its rise slew is up to 3.3% faster than that of the slowest stop with A1 alone, so each entry is fitted over all five runs. ANTP_XOR2 runs both of its passing states (A high with B low, and A low with B high) and stops with both inputs low.

A cell of several passing states also has one clock-to-output arc a passing state, with that state as its ``when`` (for example ``A1&A2&B1``) and only the passing edge's tables (``cell_rise`` and ``rise_transition`` of an ANTP cell, ``cell_fall`` and ``fall_transition`` of an ANTN cell). Each takes the slower of its state's two starts, without moving an entry. OpenSTA uses every arc unless a case analysis rules one out, so a late (setup) path takes the slowest state and an early (hold) path the fastest, which is the earliest output movement that the skew race at the closing edge is checked against. In a trial on 2026-12-23, not kept in the project, OpenSTA 3.1.0 read a copy of the tt library with one conditional arc of ANTP_AO21 at half the delay of the arc without a condition, and ``report_checks -rise_to`` gave the halved delay (0.0335 ns) for the early path and the full one (0.0671 ns) for the late path. The pass through both branches is there for that reason. The passing states of ANTP_AO21 that are not characterised, B1 alone with A1 low and A2 low or high, discharge AP through NB1 without MID or with MID joined to FOOT. Its evaluation testbench measures all five passing states at every corner, and the two lie between the pass through B1 with MID joined to AP and the pass through both branches there. The stopping edge keeps one state, because X falls through NM4P whatever the N-block holds (the three stopping states of the evaluation testbench differ by less than 0.1 ps).

The data pin capacitance is taken from two data edges in a settled precharge phase at the end of the run, and the clock pin's from the charge of its evaluating and closing edges. Energies are taken over the evaluating phase of each output edge, and the closing edge's energy is a ``fall_power`` (ANTP) or ``rise_power`` (ANTN) table on the clock pin. Leakage is given for the three states that a cell holds by itself. The fourth, a stopping N-block while the cell evaluates, only floats, and at ss_cold its DC operating point is a crowbar through the half-way internal node (0.5 uA in signoff's run of ANTP_BUF). The hold-time testbench bounds how long a cell may stay in that state.

The Verilog models of the ANT stages store their N-block's function on the evaluating edge and drive the output to x when a data pin moves while the stage evaluates, because the stage is monotonic there rather than edge-triggered. The tcltest case ``ant-verilog-late-input`` shows this in Icarus. Their ``specify`` blocks give each setup and hold at its larger table value. signoff's logic check runs each ANT cell on its own input sequence (``vectors`` in signoff/central.toml), which moves data only while the stage precharges and gives both output edges from both levels. With ``vectors`` signoff does not simulate the constraints, which is why the constraint bench does.

Constraints of the ANT stages
-----------------------------

The constraints are searched by the constraint bench (scripts/constraints.tcl), by bisection to 1 ps inside an ngspice control loop, at a clock slew of 0.174 ns and a load of 0.0156 pF. A trial fails when the output ends more than 10% of the supply from the right level at the closing edge, when the clock-to-output is pushed out by more than 10% against the same run with the data far on its safe side, or when the output moves more than half the swing after the closing edge. A glitch before the closing edge does not count, because the next stage is precharging then.

The evaluating pulse width is searched and checked at the output's ``max_capacitance`` instead, 0.019 pF for an ANTP output and 0.016 pF for an ANTN output (Cells, section ANT output load), and its output must end within 5% of its rail at the closing edge. After that edge nothing drives the output, so a level short of its rail stays short, and the next stage's setup was measured with a full-rail ramp. The output must still start within 10% of the other rail, because it floats through the precharge phase before the evaluating edge. The setups are searched to the same 5%, because the pulse width runs with the data at its stated setup, and a setup found at 10% left X of ANTP_BUF 7% from ground after any phase. The holds and the precharge pulse width keep 0.0156 pF and 10%.

A data pin of ANTP_XOR2 is binate: with the other input low its rising edge moves the N-block toward a pass, and with it high toward a stop. The constraint bench runs every sensitive state of the other pins, and in a state whose edge moves the other way than in the first state its evaluations end at the other level.

Each constraint is stated on the clock edge at which the effect it guards happens, so that its value does not move with the length of the phase.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Timing type of an ANTP, of an ANTN
     - What fails when it is violated
   * - Setup of rising and of falling data
     - ``setup_rising``, ``setup_falling``
     - A late pass is pushed out, or a late stop leaves the N-block conducting after the evaluating edge and the latch keeps a wrong pass.
   * - Hold of rising data (``rise_constraint``)
     - ``hold_falling``, ``hold_rising``
     - The N-block of a stop starts to pass while the footer still conducts, so the floating AP falls (ANTP) or AN rises (ANTN) and the output flips.
   * - Hold of falling data (``fall_constraint``)
     - ``hold_rising``, ``hold_falling``
     - A pass is cut short before NM3P (ANTP) or PM3N (ANTN) has latched it.
   * - Minimum pulse width of the evaluating phase
     - ``min_pulse_width_high``, ``min_pulse_width_low``
     - The output is not within 5% of its rail at the closing edge, at its ``max_capacitance`` and with the data at its stated setup.
   * - Minimum pulse width of the precharge phase
     - ``min_pulse_width_low``, ``min_pulse_width_high``
     - AP and BP (ANTP) or AN and BN (ANTN) are not restored in time for a stop.

A pass latches at a fixed time after the evaluating edge, so the hold of a falling input is stated from that edge. Measured from the closing edge it would be a different number for every phase length (it was -3.83 ns with the 4 ns phases of the first libraries), and a block would be tied to the period it was measured at. OpenSTA checks it against the next launch of the stage before, half a period later, so it sets a least half-period, which the rate proof of a block takes into account (Central block, section Clock rate).

Data slews
~~~~~~~~~~

Every setup and hold is a table over the constrained pin's transition with two points, the least and the greatest output transition in the ANT cells' own clock-to-output tables at that corner, and the max_transition of every ANT data pin is that greatest slew. A data edge under test is a straight ramp whose 20% to 80% time is the slew, and the edges that only prepare the state keep the clock's slew, so that a slow data edge still fits the phases. Each point is the worst over the states of the other data pins in which the pin alone sets the output. OpenSTA interpolates between the two points, and the check below runs the middle of the table too.

.. list-table:: Data slews of the tables in ns, from ``make characterise`` on 2026-12-24
   :header-rows: 1

   * - Corner
     - Least
     - Greatest, the data pins' max_transition
   * - tt
     - 0.0132424
     - 0.933
   * - ss
     - 0.0216327
     - 1.539
   * - ss_cold
     - 0.019604
     - 1.598

Phases and order of the searches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The characteriser runs four stages, each in parallel over the cells and corners: the clock-to-output tables, from which the data slews follow; every setup and hold at both data slews with 4 ns phases; the evaluating pulse width once at each data slew, with each moving pin at the setups stated for that slew, and the precharge pulse width; and then the hold of rising data and the precharge pulse width again with the evaluating phase at the pulse width just found. The worse of the two searches is stated, because a stop that has only just ended is disturbed sooner than one that ended long ago, and a stop after a short precharge must end inside a short phase. The precharge pulse width runs at the least data slew only, because a slow falling edge centred on a short evaluating phase would already move before that phase begins. Each searched value is moved 3 ps to its safe side before it is written. A search ends within 1 ps of a failing value, and at the other end of the phase range the push-out of a value found with 4 ns phases differs by a fraction of a ps.

ANTP_AO21 has setup and hold on each data pin. A pin is searched with the other data pins held so that it alone sets X: A1 with A2 high and B1 low, A2 with A1 high and B1 low, and B1 in each of the three states in which A1 and A2 are not both high. The pulse widths start from the slowest pass, and the stop is made once by A1 and once by A2. The stop by A2 needs the longer precharge phase, because MID stays joined to AP and must be charged again with it.

Checking the constraints
~~~~~~~~~~~~~~~~~~~~~~~~

``make constraints`` simulates every stated value of each library again on the extracted netlists, at both ends of the phase range. The short end is the shortest evaluating phase, the stated minimum pulse width, after a 4 ns precharge phase. The long end is the longest half-period the library allows, on both phases (a fifth of the least floating-node hold time, read from lib/ugant_phase.txt, which scripts/hold_time.tcl writes). It was 9.038 ns in the run below, and it is 3.433 ns since the hold-time testbenches drive AP and AN from floating inputs (``make hold-time`` of 2026-12-23), shorter than the 4 ns phases of the searches. A table runs at each of its two data slews and at the middle between them, where its interpolated value must work. An evaluating pulse width runs at each data slew with the setups stated there. The value must work in every state at both ends. Moved toward its violating side by the larger of 30% of its size and 5 ps, it must fail at one end at least, because one value true over a range of phases is tight only at the end that sets it. The violating side is later data for setup, an earlier change for either hold and a shorter phase for a pulse width, so negative values are judged correctly. A library without a data pin's max_transition, without ANT output transitions, or without the half-period file fails every row it touches. A failing row whose key stands in signoff/pending as ``library:constraints:CELL/CORNER/PIN/KIND/EDGE/POINT`` (POINT being ``mid``, a data slew, or ``both`` for a scalar) is printed as open and does not fail the check, which then ends CONSTRAINTS OPEN instead of CONSTRAINTS PASS, and a listed row that passes fails it until its row goes. The rows listed now are the interpolated setups of falling A and B of ANTP_XOR2 at every corner, whose internal inverters make the setup grow faster than linearly with the data slew, the setups of rising inputs of ANTP_AO21 and ANTP_XOR2 at the greatest data slew and ANTP_AO21's evaluating pulse width at ss and ss_cold, which do not work at the long end of 3.433 ns, and the holds of falling inputs of ANTN_AO21 at ss_cold, which do not work at the short end (2, 8 and 13 rows at tt, ss and ss_cold).

In the run of ``make constraints`` on 2026-12-22 all 201 rows passed at tt, ss and ss_cold. Every moved value failed at both ends, except ANTN_BUF's hold of rising A at tt and ss, which binds at the short end only (-0.072 ns at tt and the least data slew, which moved to -0.094 ns still works at the long end). The tcltest cases ``ngspice-end-short``, ``ngspice-end-long`` and ``ngspice-end-phase`` show that phase dependence on the schematic: each end's own value works there and fails 2 ps past it, and the long end's value fails at the short end.

The values below are those of the committed libraries, each given at the least and at the greatest data slew. Negative setups mean that a late pass still evaluates in time. The ANTN evaluating-phase width at ss_cold (CLK low) is the longest, because it holds the slow pass case.

.. list-table:: ANTP_BUF constraints in ns, least and greatest data slew, from ``make characterise`` on 2026-12-22
   :header-rows: 1

   * - Constraint
     - tt
     - ss
     - ss_cold
   * - Setup, A rising
     - -0.046, 0.267
     - -0.069, 0.504
     - -0.088, 0.781
   * - Setup, A falling
     - -0.04, -0.102
     - -0.057, -0.171
     - -0.073, -0.383
   * - Hold, A rising (closing edge)
     - -0.078, -0.142
     - -0.112, -0.249
     - -0.125, -0.483
   * - Hold, A falling (evaluating edge)
     - 0.1, 0.441
     - 0.142, 0.742
     - 0.157, 1.049
   * - Pulse width, CLK high
     - 0.385
     - 0.508
     - 0.508
   * - Pulse width, CLK low
     - 0.233
     - 0.305
     - 0.332

.. list-table:: ANTN_BUF constraints in ns, least and greatest data slew, from ``make characterise`` on 2026-12-22
   :header-rows: 1

   * - Constraint
     - tt
     - ss
     - ss_cold
   * - Setup, A rising
     - -0.093, 0.391
     - -0.132, 0.63
     - -0.275, 0.761
   * - Setup, A falling
     - -0.062, 0.053
     - -0.083, 0.155
     - -0.097, 0.027
   * - Hold, A rising (closing edge)
     - -0.072, -0.139
     - -0.117, -0.128
     - -0.678, -1.624
   * - Hold, A falling (evaluating edge)
     - 0.25, 0.726
     - 0.424, 1.159
     - 1.928, 2.837
   * - Pulse width, CLK high
     - 0.244
     - 0.36
     - 0.38
   * - Pulse width, CLK low
     - 0.704
     - 1.073
     - 2.387

The table above and the one below are those of the run of 2026-12-22. The committed libraries hold the values of ``make characterise`` of 2026-12-24, with the setups and the evaluating pulse widths searched to 5% of the rail, and their pulse widths follow in section Evaluating pulse width at the largest load.

.. list-table:: ANTP_AO21 constraints in ns, least and greatest data slew, from ``make characterise`` on 2026-12-22
   :header-rows: 1

   * - Constraint
     - tt
     - ss
     - ss_cold
   * - Setup, A1 rising
     - -0.05, 0.22
     - -0.072, 0.433
     - -0.089, 0.709
   * - Setup, A1 falling
     - -0.044, -0.089
     - -0.065, -0.141
     - -0.079, -0.337
   * - Hold, A1 rising (closing edge)
     - -0.069, -0.117
     - -0.105, -0.21
     - -0.116, -0.444
   * - Hold, A1 falling (evaluating edge)
     - 0.096, 0.436
     - 0.141, 0.722
     - 0.156, 1.02
   * - Setup, A2 rising
     - -0.039, 0.239
     - -0.06, 0.449
     - -0.079, 0.729
   * - Setup, A2 falling
     - -0.036, -0.091
     - -0.055, -0.166
     - -0.071, -0.389
   * - Hold, A2 rising (closing edge)
     - -0.076, -0.143
     - -0.112, -0.26
     - -0.122, -0.494
   * - Hold, A2 falling (evaluating edge)
     - 0.096, 0.403
     - 0.141, 0.685
     - 0.156, 0.978
   * - Setup, B1 rising
     - -0.04, 0.338
     - -0.06, 0.595
     - -0.08, 0.882
   * - Setup, B1 falling
     - -0.039, -0.134
     - -0.057, -0.226
     - -0.074, -0.438
   * - Hold, B1 rising (closing edge)
     - -0.069, -0.181
     - -0.107, -0.325
     - -0.117, -0.575
   * - Hold, B1 falling (evaluating edge)
     - 0.107, 0.52
     - 0.161, 0.85
     - 0.175, 1.166
   * - Pulse width, CLK high
     - 0.413
     - 0.555
     - 0.649
   * - Pulse width, CLK low
     - 0.272
     - 0.357
     - 0.38

Evaluating pulse width at the largest load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The evaluating pulse widths of the committed libraries are searched at the largest load of each output within 5% of the rail, with the setups searched to 5% as well (``make characterise`` of 2026-12-24). The first column holds the widths once searched at 0.0156 pF within 10%.

.. list-table:: Evaluating pulse width in ns, before and after
   :header-rows: 1

   * - Cell
     - tt
     - ss
     - ss_cold
   * - ANTP_BUF (0.019 pF)
     - 0.385, now 0.471
     - 0.508, now 0.731
     - 0.508, now 0.903
   * - ANTP_AO21 (0.019 pF)
     - 0.413, now 0.499
     - 0.555, now 0.804
     - 0.651, now 1.386
   * - ANTP_XOR2 (0.019 pF)
     - 0.324
     - 0.454
     - 0.456
   * - ANTN_BUF (0.016 pF)
     - 0.704, now 0.826
     - 1.073, now 1.263
     - 2.388, now 2.426
   * - ANTN_AO21 (0.016 pF)
     - 1.222
     - 1.975
     - 2.832

At the greatest data slew the ANTP widths grow most, because a falling input at its stated setup still conducts early in the evaluation. AP is left part-way down, and X then falls slowly through NM2P against PM2P. With the setups found at 10%, X of ANTP_BUF at tt and of ANTP_AO21 at tt and ss stayed 7.0% to 8.0% of the supply from ground after a 4 ns phase, so no width existed. At an ANTP load of 0.0312 pF, the tables' last load, the searches of ANTP_BUF and ANTP_AO21 at ss found no width within 4 ns at the greatest data slew even with the setups at 5%, which is why ANTP outputs stop at 0.019 pF (signoff/pending, library:case:cut_off_transition).

Cross-checks
------------

Figures of the tt library are compared in ``make check`` with sources that share no code with the characteriser. bench/crosscheck_ckinv2.sp is a second ngspice deck, written for one grid point (input slew 0.174 ns, load 0.078 pF) with a ``pulse`` source, a plain load capacitor and its own measures. The pin capacitance of A is calculated by hand in scripts/crosscheck.tcl from the kit's PSP model parameters of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` and the wiring capacitance of A in the extracted netlist. The limits are 5% for delays and slews and 15% for capacitance, tight enough to catch a factor of 2 or a swapped edge.

.. list-table:: ``make crosscheck`` (``tclsh scripts/crosscheck.tcl lib/ugant_tt_1p20V_25C.lib build/extracted/CKINV2.spice build/extracted/ANTP_BUF.spice build/extracted/ANTN_BUF.spice``), 2026-12-23
   :header-rows: 1

   * - Figure
     - Liberty
     - Cross-check
     - Difference
   * - cell_rise (ns)
     - 0.204381
     - 0.204403
     - -0.01%
   * - rise_transition (ns)
     - 0.182366
     - 0.182223
     - +0.08%
   * - cell_fall (ns)
     - 0.161786
     - 0.161807
     - -0.01%
   * - fall_transition (ns)
     - 0.114713
     - 0.114513
     - +0.17%
   * - capacitance of A (pF)
     - 0.006374
     - 0.006060
     - +5.17%
   * - ANTP_BUF CLK fall_power at 0.0186 ns (pJ)
     - 0.006599
     - 0.006830
     - -3.39%

The hand calculation adds, for each device type, the intrinsic gate capacitance from the oxide capacitance and the model's effective channel size, the gate overlap capacitance on both sides and the fringe capacitance, and then the extracted wiring on A:

.. list-table::
   :header-rows: 1

   * - Term
     - fF
   * - PMOS intrinsic, 2 fingers
     - 0.8590
   * - PMOS overlap, 2 fingers, both sides
     - 1.1327
   * - PMOS fringe
     - 0.4060
   * - NMOS intrinsic, 2 fingers
     - 0.9577
   * - NMOS overlap, 2 fingers, both sides
     - 1.0451
   * - NMOS fringe
     - 0.6480
   * - Wiring on A, extracted
     - 1.0119
   * - Total
     - 6.060

Note that the model's effective channel length for gate charge is 25 nm (PMOS) and 37 nm (NMOS) rather than the drawn 0.13 um. The drawn gate area would give 12.1 fF, about twice the charge-over-swing figure. The Miller charge of the output and the bias dependence of the overlap are left out of the hand figure, which is why it lies below the Liberty value. The cross-check runs at tt only.

The closing-edge energy of ANTP_BUF is checked with bench/crosscheck_antp_closing.sp, a second deck at tt (clock slew 0.0186 ns, 0.001 pF, 4 ns phases, limit 10%). It gives 11.70 fJ after a pass, when PM1P recharges AP, and 1.96 fJ after a stop. Its data rises again after the stop, which charges FOOT through NA and adds 0.68 fJ (0.34 fJ to the mean), while the characteriser holds A low there. The table's mean lies 3.39% (0.23 fJ) below the deck's. The hand estimate C_AP·VDD²/2 of 3.11 fJ, from 4.32 fF on AP, leaves out the short-circuit and coupled charge and is printed only.

The leakage of ANTP_BUF in ``!CLK&A`` and of ANTN_BUF in ``CLK&!A``, which signoff does not compare at tt, is checked with bench/crosscheck_ant_leakage.sp. The deck brings each cell into its state as a pipeline does. It runs one evaluating phase of 4 ns, once passing and once stopping, moves A to the state's level as the closing edge ends, and then holds the clock in the precharge phase. After 10 ms of settling it averages the power drawn from VDD and from the pin held at VDD (A of ANTP_BUF, CLK of ANTN_BUF) over 20 ms. A run fails when the output did not evaluate or when the two halves of the window differ by more than 1%. The limit is 3%. A factor of 2 and every other state of each cell lie outside it, the nearest being ANTN_BUF ``!CLK&A`` at 6.36% below ``CLK&!A``, which is why the limit is tighter than the 5% of the delays. ANTP_BUF ``!CLK&!A``, which signoff does not compare either, is not part of this check.

.. list-table:: ANT leakage in pW, from the ``make crosscheck`` run of 2026-12-23 above
   :header-rows: 1

   * - State
     - Liberty
     - Cross-check after a pass
     - Cross-check after a stop
     - Difference
     - Other states in the Liberty, against the cross-check
   * - ANTP_BUF ``!CLK&A``
     - 93.3069
     - 93.3067
     - 93.3067
     - +0.00%
     - 74.5936 (-20.06%), 139.673 (+49.69%)
   * - ANTN_BUF ``CLK&!A``
     - 189.296
     - 189.296
     - 189.296
     - +0.00%
     - 177.262 (-6.36%), 306.634 (+61.99%)

The output floats in both states. Its operating point is where the leakage of its pull-up and pull-down balances, 1.026 V for X of ANTP_BUF and 1.135 V for Y of ANTN_BUF. In the deck the output starts at the rail that it evaluated to and leaks toward that balance. After the settling time it stands at the operating point's level to five digits from either rail, so the settled figure and the Liberty's agree, and the history of the stage does not change the figure. ANTN_BUF's TOP floats as well, and the check of the window's halves covers its settling too. A clocked stage is different, because its half-period is held below a fifth of the output's hold time (Hold time of the floating nodes, section Hold time by node), so the output stays near its rail. The deck prints the leakage with the output held at each rail by an ideal source, which is what such a stage draws:

.. list-table:: Leakage in pW with the output held at a rail, printed only, same run
   :header-rows: 1

   * - State
     - Output high
     - Output low
   * - ANTP_BUF ``!CLK&A``
     - 74.63 (-20.02%)
     - 124.66 (+33.60%)
   * - ANTN_BUF ``CLK&!A``
     - 172.24 (-9.01%)
     - 230.15 (+21.58%)

The Liberty values are therefore those of a clock stopped long enough for the output to settle (the deck allows 10 ms), and a running stage leaks up to a third more or a fifth less in these states, depending on its output.

The hold of falling A on ANTP_BUF's evaluating edge and the ``min_pulse_width_low`` of ANTN_BUF, which signoff does not simulate, are run again by bench/crosscheck_antp_hold.sp and bench/crosscheck_antn_pulse.sp at the constraint bench's clock slew of 0.174 ns and load of 0.0156 pF, once at the Liberty value and once at half of it. The value must work and its half must fail, so a value 2 times too large or too small fails the check. A run works when the output is within 10% of its rail at the closing edge and, for the hold, when its clock-to-X is pushed out by no more than 10% against a run in which A falls after the closing edge. The hold is read from the ``fall_constraint`` of the ``hold_rising`` group of pin A at the least data slew, which is what catches a swapped edge, because a library that states it on the closing edge has no such group and fails. The pulse width is run with A rising at its setup and also with A falling at its setup, because Y of the pass reaches ground long before the closing edge, and the stop is what sets the width. Note that the pulse-width deck still runs at 0.0156 pF and 10%, while the constraint bench now searches that width at 0.016 pF and 5%. The committed value at tt, 0.826 ns, works in the deck and half of it fails (``make crosscheck`` of 2026-12-24 on the committed libraries).

.. list-table:: Hold and pulse width at tt, from ``make crosscheck`` on 2026-12-24 with the committed libraries
   :header-rows: 1

   * - Figure
     - Liberty (ns)
     - At the value
     - At half of it
   * - ANTP_BUF A ``hold_rising`` ``fall_constraint``, data slew 0.0132424 ns
     - 0.1
     - works, X at 1.197 V, clock-to-X 0.155 ns, +5.3% against 0.148 ns
     - fails, X at -0.013 V
   * - ANTN_BUF CLK ``min_pulse_width_low``, A at its setups
     - 0.826
     - works, Y at 0.001 V (pass) and 1.162 V (stop)
     - fails, Y at 0.034 V (pass) and 0.677 V (stop)

Re-simulation of chosen points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make resim`` (scripts/resim.tcl) simulates chosen grid points of the committed libraries again with decks of its own and compares each entry with the specification's allowance of 5% or 2 ps. A row listed in signoff/pending as ``library:resim:CELL/CORNER/TABLE/SLEW/LOAD``, with ``/earliest`` or ``/latest`` after an ANT row, is open, as in the constraint check. The points are the stop of ANTN_AO21, which depends on when its data moves, and the fast output edge of CKBUF16 under its slowest input at its largest load.

The stop of ANTN_AO21 runs at tt at clock slews of 0.0186 ns and 0.0156 pF and of 0.0966 ns and 0.0078 and 0.0156 pF, at ss at 0.0966 ns and 0.0156 pF and at 0.174 ns and 0.0078 and 0.0156 pF, and at ss_cold at 0.0186 ns and 0.001, 0.0078 (signoff's point) and 0.0156 pF, at 0.0966 and 0.174 ns and each of 0.001, 0.0078 and 0.0156 pF, and at 0.6408 ns and 0.001 and 0.0156 pF. It reads its launch window from the same library: the least clock-to-output of the ANTP cells at the clock slew and their least load, and the greatest at their ``max_capacitance``, interpolated, each with its transition. Its deck stops, passes and stops again in 4 ns phases. Each of the five passing states, not only the three that the characteriser runs, is followed by the stop with A1 alone high, and the series pass also by the stops with A2 alone high and with every input low, each at both ends of the window. At each end of the window the slowest of these stops gives cell_rise and rise_transition, and each entry is compared with both, so a table that holds the slowest stop of the window but lies too far from the stop of an early launch fails. The output must start at or below 10% of the supply and end within 10% of VDD. CKBUF16 runs at tt at an input slew of 2.5074 ns and 0.6 pF, twice, with largest steps of 1 ps and 0.5 ps, which must agree within 0.1%, and the finer run is compared.

.. list-table:: ``make resim`` of 2026-12-24 on the committed libraries, ns, with the table's difference from each start's slowest stop
   :header-rows: 1

   * - Row
     - Table
     - Earliest start
     - Latest start
   * - ANTN_AO21 tt rise_transition, 0.0186 ns, 0.0156 pF
     - 0.5058
     - 0.4931 (+2.56%)
     - 0.5197 (-2.67%)
   * - ANTN_AO21 tt rise_transition, 0.0966 ns, 0.0078 pF
     - 0.3000
     - 0.2924 (+2.61%)
     - 0.3083 (-2.70%)
   * - ANTN_AO21 tt rise_transition, 0.0966 ns, 0.0156 pF
     - 0.5070
     - 0.4934 (+2.77%)
     - 0.5221 (-2.89%)
   * - ANTN_AO21 ss rise_transition, 0.0966 ns, 0.0156 pF
     - 0.8398
     - 0.8100 (+3.69%)
     - 0.8731 (-3.80%)
   * - ANTN_AO21 ss rise_transition, 0.174 ns, 0.0078 pF
     - 0.4971
     - 0.4833 (+2.86%)
     - 0.5124 (-2.99%)
   * - ANTN_AO21 ss rise_transition, 0.174 ns, 0.0156 pF
     - 0.8382
     - 0.8135 (+3.03%)
     - 0.8656 (-3.16%)
   * - ANTN_AO21 ss_cold rise_transition, 0.0186 ns, 0.0156 pF
     - 0.8045
     - 0.7759 (+3.69%)
     - 0.8364 (-3.81%)
   * - ANTN_AO21 ss_cold rise_transition, 0.0186 ns, 0.0078 pF
     - 0.4764
     - 0.4594 (+3.69%)
     - 0.4951 (-3.79%)
   * - ANTN_AO21 ss_cold rise_transition, 0.0186 ns, 0.001 pF
     - 0.1818
     - 0.1816 (+0.07%)
     - 0.1833 (-0.80%)
   * - ANTN_AO21 ss_cold rise_transition, 0.0966 ns, 0.001 pF
     - 0.1923
     - 0.1846 (+4.20%)
     - 0.2008 (-4.23%)
   * - ANTN_AO21 ss_cold rise_transition, 0.0966 ns, 0.0078 pF
     - 0.4847
     - 0.4655 (+4.13%)
     - 0.5062 (-4.24%)
   * - ANTN_AO21 ss_cold rise_transition, 0.0966 ns, 0.0156 pF
     - 0.8175
     - 0.7855 (+4.07%)
     - 0.8534 (-4.21%)
   * - ANTN_AO21 ss_cold rise_transition, 0.174 ns, 0.001 pF
     - 0.1918
     - 0.1852 (+3.58%)
     - 0.1989 (-3.57%)
   * - ANTN_AO21 ss_cold rise_transition, 0.174 ns, 0.0078 pF
     - 0.4837
     - 0.4677 (+3.42%)
     - 0.5013 (-3.52%)
   * - ANTN_AO21 ss_cold rise_transition, 0.174 ns, 0.0156 pF
     - 0.8159
     - 0.7893 (+3.37%)
     - 0.8455 (-3.50%)
   * - ANTN_AO21 ss_cold rise_transition, 0.6408 ns, 0.001 pF
     - 0.2146
     - 0.2210 (-2.88%)
     - 0.2143 (+0.15%)
   * - ANTN_AO21 ss_cold rise_transition, 0.6408 ns, 0.0156 pF
     - 0.8264
     - 0.7953 (+3.92%)
     - 0.8266 (-0.02%)
   * - CKBUF16 tt rise_transition, 2.5074 ns, 0.6 pF
     - 0.1779
     - 0.1776 (+0.14%)
     - no data start
   * - CKBUF16 tt fall_transition, 2.5074 ns, 0.6 pF
     - 0.1598
     - 0.1595 (+0.18%)
     - no data start

All 72 rows pass. Every cell_rise entry lies within 2.5% of both starts, and the largest difference is -4.24%, in the rise_transition at ss_cold, 0.0966 ns and 0.0078 pF against the latest start. At the clock slews of 0.0186 to 0.2517 ns the slowest stop's slew after a late launch lies up to 8.8% above that after an early one (ss_cold, 0.0966 ns, 0.001 pF), so ``make characterise`` of 2026-12-24 moved 40 of ANTN_AO21's rise_transition entries between the two, 8 at tt, 13 at ss and 19 at ss_cold, and the rule moved no entry of another cell (section ANT stages). At 0.0186 ns and 0.0078 pF, signoff's point at ss_cold, the table's 0.4764 ns lies 3.69% above the earliest start and 3.79% below the latest.

Run time
--------

``tclsh scripts/characterise.tcl -dry`` prints the number of ngspice runs of each cell and corner and an estimate of the wall time, stage by stage, because each stage waits for the one before. A static cell runs once at each corner. An ANT cell runs its launch run, its tables and its constraint searches, 8 runs at each corner for ANTP_BUF and ANTN_BUF and 16 for the others. The four kit partners of section Kit reference add one run each at tt and ss, 287 runs in all. The first stage holds the launch runs and the static tables, the second the ANT tables, and the table jobs of a stage start longest first, so that a long run cannot be the last to start.

The dry run counts, for a run with two at once, 54.86 s for a static cell's 88 points, 0.45 s for a cell without arcs, 37.27 s for each run of a passing and a stopping state at each data start of an ANT cell's tables, 15.76 s for each such run of a launch run, 4.63 s for each case of a search (one state at one data slew) and 75.14 s for a kit partner's run. These are the means of the characterisation of the CI run of 2026-12-23 on a clean clone with 2 workers, which took 3406 s for the 287 runs and writes each run's time to seconds.txt in its characterise folder. The estimate is 3620 s, over the 10 minutes of the characterisation line of the CI budget. The tcltest case ``budget-dry-run`` fails and is a listed miss, and the line is open in signoff/pending. The bounded static step costs 1.9 times the step of a thousandth of the run alone on CKBUF16 and 1.7 times on CKINV2 (tt, in the step trial of section Measurements), and the two data starts double the ANT tables. Note that this machine ran the static deck before the bounded step 2.1 times slower than the per-run figures that the dry run held before (CKBUF16 at tt in 73.9 s alone, against at most 35.1 s at any corner with two at once). ``bash .ci/run`` runs one ngspice process a core.

Loading the kit's models and the netlist takes 0.12 s of a search of 28 trials that runs 2.5 s (ANTP_BUF's rising-A setup at tt, three runs of each on 2026-12-22), so the searches of a cell and corner are left in processes of their own. Joining them would save about 13 of the 802 core-seconds. The time goes to the transient trials, 0.09 s each.

Results
-------

``signoff run signoff/central.toml`` simulates the tables again at one grid point and at the sharpest bends of each table, but not between grid points, and compares pin capacitance, leakage and energy. In the run of 2026-12-22 every one of its 149 arcs items, 85 liberty items, 30 logic items and 14 rebuilt items passed for CKINV2, TAP, ANTP_BUF, ANTN_BUF and ANTP_AO21 at tt, ss and ss_cold. It notes that it does not simulate ``min_pulse_width`` or the constraints of cells run on ``vectors``, nor the energy of the ANT clock pins, which no allowed input sequence shows alone. The constraint bench covers the first two. The closing-edge energy of ANTP_BUF's clock pin is compared in ``make crosscheck`` (section Cross-checks), and those of ANTN_BUF and ANTP_AO21 with nothing else yet.

.. list-table:: CKINV2 at tt against the kit's sg13g2_inv_2 Liberty, input slew 0.0966 ns, load 0.0468 pF
   :header-rows: 1

   * - Figure
     - CKINV2
     - sg13g2_inv_2
   * - cell_rise (ns)
     - 0.1224
     - 0.1267
   * - cell_fall (ns)
     - 0.0957
     - 0.1172
   * - rise_transition (ns)
     - 0.1111
     - 0.1093
   * - fall_transition (ns)
     - 0.0688
     - 0.0883
   * - rise_power plus fall_power (pJ)
     - 0.00560
     - 0.00610
   * - Input capacitance (pF)
     - 0.00637
     - 0.00567
   * - Leakage, A low and A high (pW)
     - 76.1, 154.1
     - 87.1, 164.8

The CKINV2 figures are from lib/ugant_tt_1p20V_25C.lib as written by ``make characterise`` on 2026-12-23, and the kit's from its typical library. A comparison of both cells after extraction, in the same benches, is in CKINV2 against the kit inverter.

Kit reference
-------------

The characteriser also runs on the kit partners of the clock cells, so that its tables can be judged against the kit's own Liberty. The partners are rows of the cell table marked ``library kit``, which ``::cells::names`` and the Makefile's cell list leave out:

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports in netlist order
     - Function
     - Area (um2), from the kit's LEF
   * - sg13g2_inv_2
     - Y A VDD VSS
     - !A
     - 7.2576
   * - sg13g2_inv_8
     - Y A VDD VSS
     - !A
     - 18.144
   * - sg13g2_buf_4
     - X A VDD VSS
     - A
     - 14.5152
   * - sg13g2_buf_16
     - X A VDD VSS
     - A
     - 45.36

``signoff extract signoff/kit_reference.toml`` extracts them from the kit's layouts with their wiring capacitance (``parasitics = "c"``) into build/extracted/, and ``make characterise`` does so when the netlists are missing. The same ``make characterise`` then runs them among ugant's cells, on the same workers, at tt and ss only, the corners of the kit reference. Their libraries, kit_reference_tt and kit_reference_ss, are written to build/kit_reference/lib/ and never to build/lib/ or lib/.

The decks are those of ugant's static cells, with the same straight ramp, thresholds, settling and index of 88 points (section Measurements). On the kit's own index, signoff's check between grid points found sg13g2_inv_2 and sg13g2_inv_8 at ss up to 15.6% off ngspice, at loads below 0.0468 pF where the delay bends. A trial on 2026-12-23 that simulated the centre of every cell of the finer grid, for all four cells at tt and ss, put the worst interpolation at 0.68 of the allowance of 5% or 2 ps.

You run the comparison with ``make signoff-kit``, which runs ``signoff run signoff/kit_reference.toml`` and is a step of the CI's signoff line. Its reference check compares every delay and slew entry with the kit's table of the same corner, interpolated where the grids differ, and the specification's limit on the median error is 10%.

.. list-table:: Kit reference, from ``make characterise`` and ``make signoff-kit`` on 2026-12-23
   :header-rows: 1

   * - Corner
     - Median error
     - Entries
     - Cell with the largest median
   * - tt
     - 8.34%
     - 1408
     - sg13g2_buf_16, 9.73%
   * - ss
     - 7.33%
     - 1408
     - sg13g2_buf_16, 9.71%

The logic, liberty and arcs checks of the same run passed as well. The 784 entries on the kit's 7 by 7 points have a median error of 6.77% (tt) and 5.81% (ss), the 624 at the added points 10.7% and 9.4%. At the added points the kit's table is interpolated across the light-load interval where it bends, which is the error the added points take out of the characteriser's own tables.

The characteriser's delays are shorter than the kit's. At 0.174 ns and 0.078 pF at tt, sg13g2_inv_2 has a cell_fall of 0.1718 ns against the kit's 0.1956 ns (-12.1%) and a cell_rise of 0.1912 ns against 0.2105 ns (-9.2%). The cause is the input edge. The release notes of the kit's standard cells (revision 0.1.0) state that they were characterised with an active driver, sg13g2_buf_1, on every input pin, and the edge of such a driver has a long tail above 80% of the swing. A trial deck on 2026-12-23, not part of the project, drove the extracted sg13g2_inv_2 from the kit's sg13g2_buf_1 with a capacitor on its output that made the 20% to 80% time 0.174 ns. It gave a cell_fall of 0.1949 ns and a cell_rise of 0.2095 ns, within 0.5% of the kit's. The straight ramp is kept, because it is the edge of ugant's libraries, which this reference is there to judge. Should the median ever miss, signoff's ``[models] waveform`` key can give both the decks and the check the driver's edge, provided that the decks take it up too.
