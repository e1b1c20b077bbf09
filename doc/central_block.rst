Central block
=============

The central block is a small pipeline that uses every central cell. It is a four-bit carry chain of ANTP_AO21 stages, with ANTN_BUF and ANTP_BUF stages between them in alternating phases, clocked through CKINV2 cells. It is written by hand in structural Verilog (blocks/central/central.v) with its constraints (blocks/central/central.sdc). ``make block`` places, routes and extracts it with OpenROAD, writes its GDS with Magic and proves its clock rate with OpenSTA. ``signoff run signoff/central.toml`` checks it as its routed block.

Function
--------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
     - Timing
   * - clk
     - input
     - clock, ANTP stages evaluate while it is high
     - period stated in section Clock rate, propagated, input slew 0.174 ns
   * - carry_in, g[0], p[0], g[2], p[2]
     - input
     - carry in, generate and propagate of bits 0 and 2
     - launched on the falling edge, half the half-period after it
   * - g[1], p[1], g[3], p[3]
     - input
     - generate and propagate of bits 1 and 3
     - launched on the rising edge, half the half-period after it
   * - carry[0], carry[2]
     - output
     - carry of bits 0 and 2
     - captured on the falling edge, output delay 0, load 0.0156 pF
   * - carry[1], carry[3]
     - output
     - carry of bits 1 and 3
     - captured on the rising edge, output delay 0, load 0.0156 pF

Bits 0 and 2 evaluate the true carry in an ANTP_AO21 (B1 = g, A1 = p, A2 = the carry in). Bits 1 and 3 evaluate on inverted signals, and an ANTN_BUF returns their result to the true carry, so that they give p·(g | c), which equals g | p·c whenever g implies p.

.. list-table::
   :header-rows: 1

   * - Output
     - Function
     - Launched on
     - Half cycles after the inputs of its vector
   * - carry[0]
     - g0 | p0·carry_in
     - rising edge
     - 1
   * - carry[1]
     - p1·(g1 | carry[0])
     - falling edge
     - 4
   * - carry[2]
     - g2 | p2·carry[1]
     - rising edge
     - 5
   * - carry[3]
     - p3·(g3 | carry[2])
     - falling edge
     - 8

The block holds 4 CKINV2, 4 ANTP_AO21, 16 ANTN_BUF and 8 ANTP_BUF. One CKINV2 feeds three CKINV2 drivers, so the cells see the polarity of clk. ANTP_BUF and ANTN_BUF pairs hold the inputs of bits 2 and 3 back by one and two cycles. The inputs that enter an ANTP (carry_in, g[0], p[0], g[2], p[2]) are launched on the falling edge with ``set_input_delay -clock_fall``, and those that enter an ANTN (g[1], p[1], g[3], p[3]) on the rising edge. The SDC sets ``period`` once and derives every port delay from it as a share of the half-period (``input_share`` 0.5 and ``output_share`` 0), so that the port budgets scale with the period. The outputs keep the whole half-period, because carry[1] and carry[3] leave ANTN_BUF stages that drive the port load of 0.0156 pF.

The tcltest file tests/block.test runs the netlist on the cell models in Icarus against a behavioural reference, over all 512 input combinations and 512 random vectors with a fixed seed, each applied with the launch rule. Two broken copies of the netlist in tests/cases/block (a swapped carry and an input launched early) must fail it.

Launch edges
------------

scripts/phase.tcl runs OpenSTA on the Liberty, the netlist and the SDC. Each ANT cell's clock pin and evaluating edge are taken from the clock-to-output arcs of the library that OpenSTA has loaded, its data pins from the setup checks on that edge, and a cell that disagrees with its row of the cell table (scripts/cells.tcl) fails. The script then fails any path into an ANT cell that is launched on that cell's evaluating edge, ports included, any data pin with no path, and any output captured on the edge that launches it. OpenSTA alone passes such a path, because it pairs a same-edge launch with the closing edge half a cycle earlier. ``make phase`` prints each of the block's 40 checks with its launch and capture edges and ends with PHASE PASS. tests/phase.test holds an SDC that launches an ANTP input on the rising edge and a netlist with ANTP_BUF feeding ANTP_BUF, which both fail.

Floorplan, routing and extraction
---------------------------------

scripts/block/flow.tcl keeps the row template's tracks in the block. The core origin lies at (4.80, 5.04) um, on a multiple of 0.48 um in x and of 0.42 um in y, and the Metal2 tracks run 0.24 um past it, on the middle of each site. A TAP is placed at both ends of every row and at most every 15 um, and the flow fails if two TAPs of a row lie more than 30 um apart. Every gap left after placement is then filled with the cell that ``BLOCK_FILLER`` names, FILL unless it is set. The flow prints the gaps of every row before and after filling as a histogram of their widths in sites, and it fails if a gap is left or if a cell lies off the site grid. The central block is filled with TAP, because the routed check of ``signoff run signoff/central.toml`` refuses a block that holds FILL (``FILL is not in library.cells and has no [[cell]] entry``), and its configuration keeps the five central cells. Power runs on the Metal1 rails with VDD and VSS straps on Metal4, which are also the block's supply pins. Signals are routed on Metal2 and Metal3 only.

After detailed routing, OpenRCX extracts the block with the IHP SG13G2 rules of the OpenROAD flow scripts (``$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules``, the rules file that the platform's config.mk names), and the flow writes build/central/central.spef beside the DEF and the database. You can point ``BLOCK_RC_RULES`` at another rules file. The flow fails if extraction stops or if any routed signal net is left without resistance or capacitance, and it writes no block in either case. tests/flow.test runs the flow with a missing and with a garbled rules file, and reads the routed DEF back to show that its 42 routed nets have no parasitics until they are extracted.

.. list-table:: ``make block`` on 2026-12-24, one thread
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 41.76 by 45.36 um
   * - Core
     - 32.16 by 35.28 um, 7 rows of 67 sites, 48% used
   * - Instances
     - 32 cells, 14 end TAPs, 9 TAPs within rows, 222 filling TAPs
   * - Wire
     - 589 um, 170 vias
   * - Detailed router
     - 0 violations
   * - Extraction
     - 42 routed nets, 115 resistors, 160 coupling capacitors
   * - Run time
     - 3.2 s for the flow, the GDS, both access checks and the clock rate

The block is checked in three ways beyond the flow itself:

* scripts/pin_access.tcl reads the detailed router's log and fails on any pin-access error or missing pin-access summary. On the block it found 50 pins accessed and no failure.
* scripts/block_access.tcl maps the access points of every pin from the library LEF to die coordinates through each instance's placement and orientation, and requires them on the block's Metal2 and Metal1 tracks. On the block all 348 points of the 100 signal pins lie on track. With a Metal2 offset of 0 in a trial placement, the router still ended with no violation and the pin-access log was clean, and only this check failed (99 of 99 points off track).
* signoff's routed check runs the kit's DRC on the block's GDS and LVS against its netlist. It passed with 248 devices matched and no DRC violation.

Gap placement
-------------

The gap placement shows that FILL closes gaps of one, two and three sites in a block that uses every row cell of the library. Its netlist, blocks/gaps/gaps.v, is the central carry pipeline clocked through a tree of all four clock cells (CKBUF16 at the root, CKINV8, CKBUF4 and two CKINV2 below it), with the carry input tied low by TIEHL, and an ANTP_XOR2 and an ANTN_AO21 on its signals so that every ANT cell is placed. ``make gaps`` runs the flow on it at a utilization of 0.25 with ``BLOCK_GAPS="1 2 3"``, which repacks the cells of each row after detailed placement and opens gaps of one, two and three sites in turn between them, while the TAPs stay where the tap policy put them. The flow fails unless the histogram before filling holds a gap of every size asked for. It fills the gaps with FILL, routes and extracts the block, and writes build/gaps/gaps.odb, gaps.def and gaps.spef. Magic then writes build/gaps/gaps.gds, both access checks run, and ``make signoff-gaps`` judges the block with a whole run of the library configuration::

    signoff run signoff/ugant.toml -D routed_block=gaps

The library configuration names its routed block through the variable ``routed_block``, which is ``cla`` unless it is set, and its run takes the name ugant-gaps. The pending row of the library's routed check must therefore name the CLA's run only (``ugant-cla:routed``). A row ``ugant:routed`` covers every variant, so it fails a passing gap placement as a row with nothing under it and would let a failing one pass as open. CI runs ``make gaps`` on the blocks line, after ``make block``, and ``make signoff-gaps`` on the signoff line.

.. list-table:: ``make gaps`` and ``make signoff-gaps`` on 2026-12-23, one thread
   :header-rows: 1

   * - Figure
     - Value
   * - Gaps before filling, sites x count
     - 1 x 10, 2 x 10, 3 x 10, 4 x 2, 5 x 1, 7 x 1, 10 x 1, 17 x 1, 18 x 1, 20 x 6, 22 x 1, 30 x 5, 43 x 1, 44 x 2, 51 x 2, 61 x 3
   * - Gaps after filling
     - none
   * - Instances
     - 36 cells, 38 TAPs (20 at the row ends, 18 inside the rows), 833 FILL
   * - Wire
     - 1827 um after global routing, 233 vias
   * - Detailed router
     - 0 violations
   * - Access checks
     - 79 pins accessed with no failure, 397 points of 113 signal pins on track
   * - Whole run of the library configuration
     - SIGNOFF PASS, 14 checks; routed 12 of 12 items (every row cell used, 299 devices matched, no DRC violation)
   * - Run time
     - 7.9 s for ``make gaps``, 87.8 s for ``make signoff-gaps``, of which 6.5 s for the routed check

tests/gaps.test measures gaps in made-up rows, with a gap just one site wider or narrower than each size asked for, a single site left open, and cells off the site grid, overlapping or outside the row, which must fail. tests/flow.test runs the gap placement and expects gaps of one, two and three sites before filling and none after, and it fails a garbled gap list, a gap wider than a row, a filler missing from the LEF and a filler wider than the gaps.

The routed check asks that the block use every row cell of the library configuration. When FILL was missing from a block, the check passed with the note ``FILL has no device and is not in the block``. The gap placement therefore holds every row cell with devices; a cell added to the library must be added to blocks/gaps/gaps.v as well, or the gap placement fails until the CLA is built.

Clock rate
----------

The period in blocks/central/central.sdc is the one that the block's Liberty and parasitics give. scripts/rate.tcl runs in OpenSTA on the netlist, the SDC, the SPEF of the routed block and the ss and ss_cold libraries, with propagated clocks, and takes four figures at each corner:

* The path figure is twice the worst register-to-register half-cycle path plus 20%. A path needs the SDC's half-period less its setup slack. A register path between equal clock edges fails the proof.
* The pulse-width figure is the shortest period at which every minimum pulse width of ``report_check_types`` passes. Each pin's slack at the SDC period gives the period at which it reaches zero, and a second run at the greatest of these, rounded up to 0.01 ns, must pass.
* The hold figure is the shortest period at which every hold between opposite clock edges passes. Such a hold is the evaluating-edge hold of a falling data pin, met by the next launch of the stage before, half a period later, so its slack grows by half of any growth of the period. Holds between equal edges do not move with the period and give no figure.
* The port figure is the shortest period at which every port path meets setup with its port delay, a share of the half-period. A path between opposite edges needs the period less twice its slack over one less the share.

The stated period is the largest figure at the worse corner, rounded up to 0.01 ns. At each corner the proof also requires no max slew violation, no negative hold slack on a register path, and setup and hold met on every port path, all at the SDC's period. Because a max slew does not move with the period, a violation means that no period exists. The proof fails if the SDC's period lies below the stated period or more than 0.01 ns above it, if the half-period exceeds ``longest_half_period_ns`` of lib/ugant_phase.txt (a fifth of the least floating-node hold time, see Hold time of the floating nodes), if a driver has no parasitics, if the SDC does not set ``input_share`` and ``output_share``, or if the clock is not propagated with equal phases.

``make block`` runs the proof after the access checks, with the committed libraries lib/ugant_ss_1p08V_125C.lib and lib/ugant_ss_1p08V_m40C.lib. It prints one line a figure and corner, the binding figure and the verdict, RATE PASS or RATE FAIL, and writes the same lines to build/central/rate.rpt. The measured figures go to build/central/rate_figures.txt, which you can judge again without OpenSTA::

    tclsh scripts/rate_judge.tcl build/central/rate_figures.txt lib/ugant_phase.txt

Another block is proven by naming its files in ``RATE_ARGS``, since sta passes no arguments to its command file::

    RATE_ARGS="-netlist NETLIST -top MODULE -sdc SDC -spef SPEF \
        -liberty ss lib/ugant_ss_1p08V_125C.lib -liberty ss_cold lib/ugant_ss_1p08V_m40C.lib \
        -phase lib/ugant_phase.txt -out FOLDER" \
        sta -no_init -no_splash -exit scripts/rate.tcl

.. list-table:: ``make block`` on 2026-12-24 with the committed libraries, at the SDC period of 4.99 ns
   :header-rows: 1

   * - Figure
     - ss
     - ss_cold
   * - Worst half-cycle path, carry1_pass/Y to carry2_stage/A2
     - 0.770 ns
     - 1.858 ns
   * - Path figure
     - 1.848 ns
     - 4.460 ns
   * - Pulse-width figure, ANTN_BUF CLK low
     - 2.513 ns (1.263 ns required)
     - 4.837 ns (2.426 ns required)
   * - Least pulse-width slack of the second run
     - 0.0037 ns at 2.52 ns
     - 0.0013 ns at 4.84 ns
   * - Hold figure, p2_stage1/X to p2_stage2/A (rising to falling edge)
     - 0.709 ns
     - 3.683 ns
   * - Port figure, carry1_pass/Y to carry[1], output share 0
     - 1.620 ns
     - 4.978 ns
   * - Max slew
     - passes, least slack 0.439 ns
     - passes, least slack 0.369 ns
   * - Register hold slack
     - 0.218 ns
     - 0.249 ns
   * - Port setup slack
     - 1.494 ns
     - 0.006 ns, carry1_pass/Y to carry[1]
   * - Port hold slack
     - 1.082 ns
     - 1.113 ns

The port figure at ss_cold binds, and the stated period is 4.98 ns. The SDC keeps 4.99 ns, which lies within the 0.01 ns that the proof allows above the stated period, a half-period of 2.495 ns against a limit of 3.433 ns, and the run ends RATE PASS. The output carry[1] leaves carry1_pass, an ANTN_BUF, which drives the port load of 0.0156 pF and its wire in the slow ANTN pass case at ss_cold with no output budget. The pulse width of the ANTN_BUF low phase comes next at 4.84 ns, searched at the largest load of an ANTN output within 5% of the rail, which is the period of a block whose ANTN outputs drive only ANT inputs. The hold figure at ss_cold comes from the hold of falling A of p2_stage2, an ANTN_BUF, stated on its evaluating edge; it is met when the half-period exceeds that hold less the clock-to-output of p2_stage1. When the libraries change, a rerun of ``make block`` makes every figure of this table again.

tests/rate.test judges small figure files (tests/cases/rate) just inside and just outside each limit, picks the worst path and the worse corner in both orders, and fails a missing corner, a missing figure, a garbled line and a missing file. It also runs OpenSTA on the committed netlist and SDC with the SPEF of this run (tests/fixtures/rate/central.spef), and its case ``sta-central`` expects RATE PASS.
