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

The libraries use the kit's units and thresholds: ns, pF, pJ for internal energy and pW for leakage, delays at 50% of the supply and slews from 20% to 80% with a slew derate of 1. The tables have the kit's index of 7 input slews (0.0186 to 2.5074 ns) by 7 loads (0.001 to 0.6 pF). The input is a straight ramp whose 20% to 80% time is the table's slew, so the full ramp lasts the slew divided by 0.6.

Each cell and corner is one ngspice process in its own run folder under build/characterise/, with the kit's .spiceinit copied in and one thread. The 49 grid points of an arc share that process through ``alterparam`` and ``reset``, because loading the models takes most of a short run. The number of processes at once is set by ``WORKERS`` (2 by default, the CI machine's cores), never by a time.

Each grid point holds a rising and a falling input edge, each followed by a settling time that allows for the slowest output at ss. The figures are taken as follows:

* Delay and slew tables come from the two output edges at every grid point.
* Input capacitance is the charge drawn through the input source over the rising edge (``rise_capacitance``) and over the falling edge (``fall_capacitance``), divided by the supply, at the smallest slew and load. ``capacitance`` is their mean.
* Leakage is the static power from the supply of a separate instance for each input state, and ``cell_leakage_power`` is the mean over the states.
* Internal energy of an edge is the energy drawn from VDD in that edge's window, less the mean leakage over the window, and less the load's CV2 when the output rises.

Note that the falling-output energy of CKINV2 is negative at short input slews (about -1 fJ at tt). The rising input couples charge through the gate-to-drain capacitance into the output, which pushes current back into VDD through the PMOS before it turns off. The value is left as measured, because the sum of the rising and falling energies is the energy of a full output cycle, and that sum is what a power tool adds up over a clock period.

The Verilog models give the function of each cell with a ``specify`` block whose delays are ``cell_rise`` and ``cell_fall`` of the tt library at an input slew of 0.0966 ns and a load of 0.0468 pF. Icarus reads the delays only with ``-gspecify``.

A run that fails stops the characterisation, and no library is written. That is the case for a missing netlist, an ngspice process that exits with an error, a measure that did not trigger, a log line that the parser does not know, a missing grid point or leakage state, and a delay or slew that is not positive.

ANT stages
----------

ANTP_BUF and ANTN_BUF are modelled as edge-triggered flip-flops. ANTP_BUF is an ``ff`` with ``clocked_on : "CLK"`` and ANTN_BUF one with ``clocked_on : "!CLK"``, and ``next_state`` is A (ANTN_BUF's Y is IQN). Each has a clock-to-output arc on its evaluating edge (``rising_edge`` or ``falling_edge``), setup on the evaluating edge, hold on the closing edge, and minimum pulse widths of both clock phases.

The clock-to-output tables have 7 clock slews (0.0186 to 0.6408 ns) by 5 loads (0.001 to 0.0312 pF). The slews hold two points more than the kit's at 0.2517 and 0.4851 ns, because signoff's check between grid points found the stop case of ANTP_BUF bending by up to 7.6% between the kit's points. The largest load is 0.0312 pF, because the ANTN pass case does not end inside a 4 ns phase at ss_cold with 0.0468 pF and a slow clock. Each grid point runs three evaluating phases of 4 ns in one transient: the first settles the output, the second gives the rising output edge and the third the falling one, so each edge starts from the other rail. Data moves right after each closing edge, as the stage of the other phase launches it. The output must lie within 10% of its rail at the closing edge, or the run fails.

ANTP_AO21 has more than one passing state. The characteriser runs each candidate in the same ngspice process and writes, at each grid point and for each output edge, the state with the longer delay: the series pass (A1 and A2 high, B1 low) and the pass through B1 with MID joined to AP (A1 high, A2 low, B1 high). signoff found the second 5.2% slower than the first at ss_cold with a fast clock, and the slowest state its ``when`` allows is the one it compares with. The stopping state is A1 high with A2 and B1 low, in which MID shares its charge with the floating AP.

The data pin capacitance is taken from two data edges in a settled precharge phase at the end of the run, and the clock pin's from the charge of its evaluating and closing edges. Energies are taken over the evaluating phase of each output edge, and the closing edge's energy is a ``fall_power`` (ANTP) or ``rise_power`` (ANTN) table on the clock pin. Leakage is given for the three states that a cell holds by itself. The fourth, a stopping N-block while the cell evaluates, only floats, and at ss_cold its DC operating point is a crowbar through the half-way internal node (0.5 uA in signoff's run of ANTP_BUF). The hold-time testbench bounds how long a cell may stay in that state.

Setup, hold and pulse width are searched by the constraint bench (scripts/constraints.tcl) in one ngspice process each, by bisection to 1 ps inside an ngspice control loop, at data and clock slews of 0.174 ns and a load of 0.0156 pF, with 4 ns phases. A trial fails when the output ends more than 10% of the supply from the right level at the closing edge, when the clock-to-output is pushed out by more than 10% against the same run with the data far on its safe side, or when the output moves more than half the swing after the closing edge. A glitch before the closing edge does not count, because the next stage is precharging then. Each searched value is moved 2 ps to its safe side before it is written, because the search ends within 1 ps of a failing value. The closing-edge holds are stated at a 4 ns phase.

``make constraints`` simulates every setup, hold and pulse width of each library again on the extracted netlists. The cell must work at the stated value and fail once the value is moved toward its violating side by the larger of 30% of its size and 5 ps. The violating side is later data for setup, an earlier change for hold and a shorter phase for pulse width, so negative values are judged correctly.

ANTP_AO21 has setup and hold on each data pin. A pin is searched with the other data pins held so that it alone sets X: A1 with A2 high and B1 low, A2 with A1 high and B1 low, and B1 in each of the three states in which A1 and A2 are not both high. The three B1 states are searched in one ngspice run and the library states the worst, because they differ by up to 13 ps and no one state is worst for every constraint. The pulse widths start from the slowest pass, and the stop is made once by A1 and once by A2. The stop by A2 needs the longer precharge phase, because MID stays joined to AP and must be charged again with it.

The Verilog models of the ANT stages store A on the evaluating edge and drive the output to x when A moves while the stage evaluates, because the stage is monotonic there rather than edge-triggered. The tcltest case ``ant-verilog-late-input`` shows this in Icarus. signoff's logic check runs each ANT cell on its own input sequence (``vectors`` in signoff/central.toml), which moves data only while the stage precharges and gives both output edges from both levels. With ``vectors`` signoff does not simulate the constraints, which is why the constraint bench does.

The values below are those of the committed libraries. Negative setups mean that a late pass still evaluates in time. The large negative holds of a falling A say that a passing stage latches its result early in the evaluating phase, and they hold only with the 4 ns phase they were measured at. The ANTN evaluating-phase width at ss_cold (CLK low) is the longest, because it holds the slow pass case.

.. list-table:: Constraints in ns, from the libraries written by ``make characterise`` on 2026-12-22
   :header-rows: 1

   * - Constraint
     - ANTP_BUF tt
     - ANTP_BUF ss
     - ANTP_BUF ss_cold
     - ANTN_BUF tt
     - ANTN_BUF ss
     - ANTN_BUF ss_cold
   * - Setup, A rising
     - 0.014
     - -0.003
     - -0.01
     - 0.006
     - -0.041
     - -0.186
   * - Setup, A falling
     - -0.07
     - -0.09
     - -0.124
     - -0.065
     - -0.089
     - -0.126
   * - Hold, A rising
     - -0.119
     - -0.167
     - -0.196
     - -0.205
     - -0.272
     - -0.78
   * - Hold, A falling
     - -3.828
     - -3.783
     - -3.757
     - -3.662
     - -3.508
     - -2.013
   * - Pulse width, CLK high
     - 0.271
     - 0.357
     - 0.366
     - 0.243
     - 0.359
     - 0.379
   * - Pulse width, CLK low
     - 0.232
     - 0.304
     - 0.331
     - 0.641
     - 0.978
     - 2.183

.. list-table:: ANTP_AO21 constraints in ns, rise and fall of the data pin, from the committed libraries
   :header-rows: 1

   * - Constraint
     - tt
     - ss
     - ss_cold
   * - A1 setup
     - 0.003, -0.072
     - -0.014, -0.093
     - -0.017, -0.125
   * - A1 hold
     - -0.107, -3.833
     - -0.154, -3.789
     - -0.181, -3.763
   * - A2 setup
     - 0.018, -0.066
     - 0.002, -0.092
     - -0.003, -0.125
   * - A2 hold
     - -0.115, -3.841
     - -0.164, -3.794
     - -0.19, -3.768
   * - B1 setup
     - 0.029, -0.078
     - 0.011, -0.101
     - 0.002, -0.133
   * - B1 hold
     - -0.124, -3.809
     - -0.172, -3.758
     - -0.196, -3.734
   * - Pulse width, CLK high and low
     - 0.272, 0.271
     - 0.36, 0.356
     - 0.371, 0.379

Cross-checks
------------

Figures of the tt library are compared in ``make check`` with sources that share no code with the characteriser. bench/crosscheck_ckinv2.sp is a second ngspice deck, written for one grid point (input slew 0.174 ns, load 0.078 pF) with a ``pulse`` source, a plain load capacitor and its own measures. The pin capacitance of A is calculated by hand in scripts/crosscheck.tcl from the kit's PSP model parameters of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` and the wiring capacitance of A in the extracted netlist. The limits are 5% for delays and slews and 15% for capacitance, tight enough to catch a factor of 2 or a swapped edge.

.. list-table:: ``make crosscheck`` (``tclsh scripts/crosscheck.tcl lib/ugant_tt_1p20V_25C.lib build/extracted/CKINV2.spice build/extracted/ANTP_BUF.spice build/extracted/ANTN_BUF.spice``), 2026-12-22
   :header-rows: 1

   * - Figure
     - Liberty
     - Cross-check
     - Difference
   * - cell_rise (ns)
     - 0.183302
     - 0.183326
     - -0.01%
   * - rise_transition (ns)
     - 0.155673
     - 0.155537
     - +0.09%
   * - cell_fall (ns)
     - 0.177315
     - 0.177333
     - -0.01%
   * - fall_transition (ns)
     - 0.132143
     - 0.131938
     - +0.16%
   * - capacitance of A (pF)
     - 0.006440
     - 0.006162
     - +4.50%
   * - ANTP_BUF CLK fall_power at 0.0186 ns (pJ)
     - 0.006478
     - 0.006830
     - -5.16%

The hand calculation adds, for each device type, the intrinsic gate capacitance from the oxide capacitance and the model's effective channel size, the gate overlap capacitance on both sides and the fringe capacitance, and then the extracted wiring on A:

.. list-table::
   :header-rows: 1

   * - Term
     - fF
   * - PMOS intrinsic, 2 fingers
     - 1.0334
   * - PMOS overlap, 2 fingers, both sides
     - 1.3627
   * - PMOS fringe
     - 0.4860
   * - NMOS intrinsic, 2 fingers
     - 0.8193
   * - NMOS overlap, 2 fingers, both sides
     - 0.8940
   * - NMOS fringe
     - 0.5520
   * - Wiring on A, extracted
     - 1.0147
   * - Total
     - 6.162

Note that the model's effective channel length for gate charge is 25 nm (PMOS) and 37 nm (NMOS) rather than the drawn 0.13 um. The drawn gate area would give 12.6 fF, about twice the charge-over-swing figure. The Miller charge of the output and the bias dependence of the overlap are left out of the hand figure, which is why it lies below the Liberty value. The cross-check runs at tt only.

The closing-edge energy of ANTP_BUF is checked with bench/crosscheck_antp_closing.sp, a second deck at tt (clock slew 0.0186 ns, 0.001 pF, 4 ns phases, limit 10%). It gives 11.70 fJ after a pass, when PM1P recharges AP, and 1.96 fJ after a stop. Its data rises again after the stop, which charges FOOT through NA and adds 0.68 fJ, while the characteriser holds A low there, so the table's mean lies 5.16% below the deck's. The hand estimate C_AP·VDD²/2 of 3.11 fJ, from 4.32 fF on AP, leaves out the short-circuit and coupled charge and is printed only.

The leakage of ANTP_BUF in ``!CLK&A`` and of ANTN_BUF in ``CLK&!A``, which signoff does not compare at tt, is checked with bench/crosscheck_ant_leakage.sp. The deck brings each cell into its state as a pipeline does. It runs one evaluating phase of 4 ns, once passing and once stopping, moves A to the state's level as the closing edge ends, and then holds the clock in the precharge phase. After 10 ms of settling it averages the power drawn from VDD and from the pin held at VDD (A of ANTP_BUF, CLK of ANTN_BUF) over 20 ms. A run fails when the output did not evaluate or when the two halves of the window differ by more than 1%. The limit is 3%. A factor of 2 and every other state of each cell lie outside it, the nearest being ANTN_BUF ``!CLK&A`` at 6.36% below ``CLK&!A``, which is why the limit is tighter than the 5% of the delays. ANTP_BUF ``!CLK&!A``, which signoff does not compare either, is not part of this check.

.. list-table:: ANT leakage in pW, from the ``make crosscheck`` run of 2026-12-22 above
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

Run time
--------

``tclsh scripts/characterise.tcl -dry`` prints the number of ngspice runs of each cell and corner and an estimate of the wall time. There are 93 runs: CKINV2 and TAP once at each of three corners, ANTP_BUF and ANTN_BUF seven times (one for the tables and six constraint searches) and ANTP_AO21 fifteen times (one for the tables of both passing states and fourteen searches). The dry run counts 11 s for a static cell's run, 31 s for each passing state of an ANT cell's tables and 4 s for each input state of a search, as measured with six runs at once on this machine, which gives about 435 s on the two workers of CI against the 10 minutes of the characterisation line of the CI budget. The tcltest case ``budget-dry-run`` holds that estimate to the line. In ``bash .ci/run`` on a clean clone of 2026-12-22 the step took 262 s with two workers, and ``make characterise WORKERS=6`` took 130 s.

Results
-------

``signoff run signoff/central.toml`` simulates the tables again at one grid point, between grid points and at the sharpest bends of each table, and compares pin capacitance, leakage and energy. In the run of 2026-12-22 every one of its 149 arcs items, 85 liberty items, 30 logic items and 14 rebuilt items passed for CKINV2, TAP, ANTP_BUF, ANTN_BUF and ANTP_AO21 at tt, ss and ss_cold. It notes that it does not simulate ``min_pulse_width`` or the constraints of cells run on ``vectors``, nor the energy of the ANT clock pins, which no allowed input sequence shows alone. The constraint bench covers the first two. The closing-edge energy of ANTP_BUF's clock pin is compared in ``make crosscheck`` (section Cross-checks), and those of ANTN_BUF and ANTP_AO21 with nothing else yet.

.. list-table:: CKINV2 at tt against the kit's sg13g2_inv_2 Liberty, input slew 0.0966 ns, load 0.0468 pF
   :header-rows: 1

   * - Figure
     - CKINV2
     - sg13g2_inv_2
   * - cell_rise (ns)
     - 0.1094
     - 0.1267
   * - cell_fall (ns)
     - 0.1055
     - 0.1172
   * - rise_transition (ns)
     - 0.0943
     - 0.1093
   * - fall_transition (ns)
     - 0.0798
     - 0.0883
   * - rise_power plus fall_power (pJ)
     - 0.00570
     - 0.00610
   * - Input capacitance (pF)
     - 0.00644
     - 0.00567
   * - Leakage, A low and A high (pW)
     - 75.2, 160.0
     - 87.1, 164.8

The CKINV2 figures are from lib/ugant_tt_1p20V_25C.lib as written by the run above, and the kit's from its typical library. A comparison of both cells after extraction, in the same benches, is in CKINV2 against the kit inverter.
