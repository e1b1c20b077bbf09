Central block
=============

The central block is a small pipeline that uses every central cell. It is a four-bit carry chain of ANTP_AO21 stages, with ANTN_BUF and ANTP_BUF stages between them in alternating phases, clocked through CKINV2 cells. It is written by hand in structural Verilog (blocks/central/central.v) with its constraints (blocks/central/central.sdc), and ``make block`` places and routes it with OpenROAD and writes its GDS with Magic. ``signoff run signoff/central.toml`` checks it as its routed block.

Function
--------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - clock, 8 ns period; ANTP stages evaluate while it is high
   * - carry_in, g[3:0], p[3:0]
     - input
     - carry in, generate and propagate of each bit
   * - carry[3:0]
     - output
     - carry of each bit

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

The block holds 4 CKINV2, 4 ANTP_AO21, 16 ANTN_BUF and 8 ANTP_BUF. One CKINV2 feeds three CKINV2 drivers, so the cells see the polarity of clk. ANTP_BUF and ANTN_BUF pairs hold the inputs of bits 2 and 3 back by one and two cycles. The inputs that enter an ANTP (carry_in, g[0], p[0], g[2], p[2]) are launched on the falling edge with ``set_input_delay -clock_fall``, and those that enter an ANTN (g[1], p[1], g[3], p[3]) on the rising edge.

The tcltest file tests/block.test runs the netlist on the cell models in Icarus against a behavioural reference, over all 512 input combinations and 512 random vectors with a fixed seed, each applied with the launch rule. Two broken copies of the netlist in tests/cases/block (a swapped carry and an input launched early) must fail it.

Launch edges
------------

scripts/phase.tcl runs OpenSTA on the Liberty, the netlist and the SDC. Each ANT cell's clock pin and evaluating edge are taken from the clock-to-output arcs of the library that OpenSTA has loaded, its data pins from the setup checks on that edge, and a cell that disagrees with its row of the cell table (scripts/cells.tcl) fails. The script then fails any path into an ANT cell that is launched on that cell's evaluating edge, ports included, any data pin with no path, and any output captured on the edge that launches it. OpenSTA alone passes such a path, because it pairs a same-edge launch with the closing edge half a cycle earlier. ``make phase`` prints each of the block's 40 checks with its launch and capture edges and ends with PHASE PASS. tests/phase.test holds an SDC that launches an ANTP input on the rising edge and a netlist with ANTP_BUF feeding ANTP_BUF, which both fail.

Floorplan and routing
---------------------

scripts/block/flow.tcl keeps the row template's tracks in the block. The core origin lies at (4.80, 5.04) um, on a multiple of 0.48 um in x and of 0.42 um in y, and the Metal2 tracks run 0.24 um past it, on the middle of each site. A TAP is placed at both ends of every row and at most every 15 um, the flow fails if two TAPs of a row lie more than 30 um apart, and every gap left after placement is filled with TAP. Power runs on the Metal1 rails with VDD and VSS straps on Metal4, which are also the block's supply pins. Signals are routed on Metal2 and Metal3 only.

.. list-table:: ``make block`` on 2026-12-22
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
     - 590 um, 170 vias
   * - Detailed router
     - 0 violations
   * - Run time
     - 2.8 s for the flow and the GDS

The block is checked in three ways beyond the flow itself:

* scripts/pin_access.tcl reads the detailed router's log and fails on any pin-access error or missing pin-access summary. On the block it found 50 pins accessed and no failure.
* scripts/block_access.tcl maps the access points of every pin from the library LEF to die coordinates through each instance's placement and orientation, and requires them on the block's Metal2 and Metal1 tracks. On the block all 348 points of the 100 signal pins lie on track. With a Metal2 offset of 0 in a trial placement, the router still ended with no violation and the pin-access log was clean, and only this check failed (99 of 99 points off track).
* signoff's routed check runs the kit's DRC on the block's GDS and LVS against its netlist. It passed with 248 devices matched and no DRC violation.

A placement with gaps of one, two and three sites before filling (``BLOCK_GAPS="1 2 3"``, which repacks the cells of each row after detailed placement, with 11, 9 and 14 such gaps) routed with no violation, passed both access checks, and passed the routed check after filling with TAP, in a run of 2026-12-22 with a temporary signoff configuration that pointed its routed block at that placement. It is not part of CI.
