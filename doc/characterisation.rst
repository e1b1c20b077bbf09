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

Cross-checks
------------

Two figures of the tt library are compared in ``make check`` with sources that share no code with the characteriser. bench/crosscheck_ckinv2.sp is a second ngspice deck, written for one grid point (input slew 0.174 ns, load 0.078 pF) with a ``pulse`` source, a plain load capacitor and its own measures. The pin capacitance of A is calculated by hand in scripts/crosscheck.tcl from the kit's PSP model parameters of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` and the wiring capacitance of A in the extracted netlist. The limits are 5% for delays and slews and 15% for capacitance, tight enough to catch a factor of 2 or a swapped edge.

.. list-table:: ``tclsh scripts/crosscheck.tcl lib/ugant_tt_1p20V_25C.lib build/extracted/CKINV2.spice``, 2026-12-22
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

Run time
--------

``tclsh scripts/characterise.tcl -dry`` prints the number of ngspice runs of each cell and corner and an estimate of the wall time. There are 6 runs now: CKINV2 and TAP at each of three corners. A CKINV2 run of 49 points took 8.7 s to 10.5 s with six runs at once on this machine (``tclsh scripts/characterise.tcl -workers 6``, 2026-12-22, 10.6 s in all), and the dry run takes 11 s a run. On two workers that gives about 33 s against the 10 minutes of the characterisation line of the CI budget. The tcltest case ``budget-dry-run`` holds the dry-run count to that line. In ``make test`` on this machine, with two workers, the step took 14 s.

Results
-------

``signoff run signoff/central.toml`` simulates the tables again at one grid point and at the sharpest bends of each table, and compares pin capacitance, leakage and energy. In the run of 2026-12-22 every one of its 57 arcs items, 37 liberty items, 9 logic items and 8 rebuilt items passed for CKINV2 and TAP at tt, ss and ss_cold.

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
