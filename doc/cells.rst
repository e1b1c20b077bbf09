Cells
=====

Every cell uses the 1.2 V ``sg13_lv_nmos`` and ``sg13_lv_pmos`` devices with a drawn length of 0.13 um, the NMOS bulk on the substrate and the PMOS bulk on the NWell. Layouts are drawn by hand in Magic (mag/), and the schematics are written by hand in CDL (cdl/). The row is described in Row template.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 55

   * - Cell
     - Pins
     - Size (um)
     - Function
   * - CKINV2
     - A, Y
     - 1.92 by 5.04
     - Y = !A, a clock inverter of drive 2
   * - TAP
     - none
     - 0.48 by 5.04
     - NWell tie to VDD and substrate tie to VSS, no device
   * - ANTP_BUF
     - CLK, A, X
     - 2.88 by 5.04
     - X takes A while CLK is high, and holds it while CLK is low
   * - ANTN_BUF
     - CLK, A, Y
     - 3.84 by 5.04
     - Y takes !A while CLK is low, and holds it while CLK is high

CKINV2
------

CKINV2 is a single-stage inverter of two NMOS and two PMOS fingers, sized for the clock rather than copied from the kit's ratio.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Gate
     - Drain, source
   * - MN1, MN2
     - sg13_lv_nmos
     - 0.70
     - 0.13
     - A
     - Y, VSS
   * - MP1, MP2
     - sg13_lv_pmos
     - 1.20
     - 0.13
     - A
     - Y, VDD

The two sizing targets are set at the typical corner:

* Rise and fall delay at a fanout of four must lie within 5% of each other (spec row ``ckinv2_balance``).
* The output drive must lie within 10% of the kit's sg13g2_inv_2 (spec row ``ckinv2_drive``). Drive is taken as the mean of the pull-down and pull-up on-currents of the output stage, with the input at one rail and the output held at the other.

The bench bench/ckinv2.sp measures both on the netlists that ``signoff extract`` writes, for CKINV2 and for the kit's cell alike. A CKINV2 drives the device under test, which drives four CKINV2 inputs, one of which drives four more. Delays are taken at half the supply from a 30 ps input ramp on the first stage. You can repeat it with ``signoff sim signoff/central.toml ckinv2``.

The PMOS to NMOS ratio was first estimated from the on-currents of single devices at the typical corner (about 400 uA/um for NMOS and 210 uA/um for PMOS). The finger widths were then set on the extracted cell, with ``signoff sim signoff/central.toml ckinv2 --corner tt`` run once for each pair:

.. list-table::
   :header-rows: 1

   * - NMOS finger (um)
     - PMOS finger (um)
     - Fall (ps)
     - Rise (ps)
     - Balance (%)
     - Drive against sg13g2_inv_2 (%)
   * - 0.67
     - 1.26
     - 41.4
     - 39.1
     - 5.9
     - 0.03
   * - 0.70
     - 1.22
     - 40.4
     - 39.6
     - 1.9
     - 0.76
   * - 0.70
     - 1.20
     - 40.3
     - 39.8
     - 1.1
     - 0.02
   * - 0.72
     - 1.22
     - 39.9
     - 39.8
     - 0.36
     - 2.4

The chosen 0.70 and 1.20 um fingers give a pull-down current 5.8% below sg13g2_inv_2 and a pull-up current 7.0% above it, so each direction also lies within 10%. At the other corners the same bench prints a balance of 3.8% (ss), 4.3% (ss_cold) and 6.6% (ff_hot). Only the typical corner is bound.

The input pin A is a vertical Metal1 strip on the Metal2 track at x = 0.24, joined to both gates by a poly bar in the gap between the NMOS and PMOS. The output Y is a strip over the shared drains on the track at x = 1.20.

ANTP_BUF and ANTN_BUF
---------------------

The two ANT buffers are the paper's ANTP and ANTN stages with a single N-block device NA on input A. Their schematics (cdl/ANTP_BUF.cdl, cdl/ANTN_BUF.cdl) give every device the paper's name. All devices have the drawn length of 0.13 um, and the bulks are tied to the substrate and the NWell.

.. list-table:: ANTP_BUF
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - Gate
     - Drain, source
   * - PM1P
     - sg13_lv_pmos
     - 0.50
     - CLK
     - AP, VDD
   * - NA
     - sg13_lv_nmos
     - 0.80
     - A
     - AP, FOOT
   * - NM1P
     - sg13_lv_nmos
     - 1.00
     - CLK
     - FOOT, VSS
   * - NM3P
     - sg13_lv_nmos
     - 0.40
     - BP
     - AP, FOOT
   * - PM2P
     - sg13_lv_pmos
     - 1.00
     - AP
     - X, VDD
   * - PM3P
     - sg13_lv_pmos
     - 0.30
     - AP
     - BP, VDD
   * - NM4P
     - sg13_lv_nmos
     - 0.80
     - CLK
     - X, BP
   * - NM2P
     - sg13_lv_nmos
     - 0.80
     - AP
     - BP, VSS

.. list-table:: ANTN_BUF
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - Gate
     - Drain, source
   * - PM1N
     - sg13_lv_pmos
     - 1.60
     - CLK
     - TOP, VDD
   * - NA
     - sg13_lv_nmos
     - 2.40, two fingers
     - A
     - TOP, AN
   * - NM1N
     - sg13_lv_nmos
     - 1.00
     - CLK
     - AN, VSS
   * - PM2N
     - sg13_lv_pmos
     - 0.22
     - AN
     - BN, VDD
   * - PM4N
     - sg13_lv_pmos
     - 1.20
     - CLK
     - Y, BN
   * - NM2N
     - sg13_lv_nmos
     - 0.70
     - AN
     - Y, VSS
   * - NM3N
     - sg13_lv_nmos
     - 2.40, two fingers
     - AN
     - BN, VSS
   * - PM3N
     - sg13_lv_pmos
     - 0.40
     - BN
     - AN, VDD

The sizes were chosen with a schematic testbench of both cells at all four corners (each output into 10 fF, then 16 fF, a 4 ns phase and data that moves only while the stage precharges), and then confirmed on the extracted cells by the evaluation testbench below. ANTP is not critical. Its pass case (X rising through PM2P) took 0.14 ns at ss and ss_cold on the schematic, and its stop case 0.09 ns.

ANTN is set by its pass case at ss_cold. NA is an NMOS that pulls AN up, so AN stalls one body-affected threshold below VDD, and NM3N must then pull BN down against PM2N, whose gate is also AN. With the first trial sizes (NA 1.0 um, NM3N 1.0 um, PM2N 0.6 um, NM1N 0.4 um) AN stopped at 0.54 V at ss_cold, BN stayed at 0.76 V and Y never fell. The runs that followed, all at ss_cold on the schematic into 10 fF, gave:

.. list-table::
   :header-rows: 1

   * - PM2N (um)
     - NM3N (um)
     - NA (um)
     - PM3N, NM1N (um)
     - Pass case, CLK to Y (ns)
   * - 0.30
     - 1.0
     - 1.0
     - 0.4, 0.4
     - 6.26 (AN latched late)
   * - 0.22
     - 2.0
     - 2.0
     - 0.4, 1.0
     - 1.72
   * - 0.22
     - 2.4
     - 2.4
     - 0.4, 1.0
     - 1.49
   * - 0.22
     - 3.0
     - 3.0
     - 0.5, 1.2
     - 1.26

NM1N must win against PM3N at the closing edge, so that AN returns low after a pass. A trial with PM3N at 0.8 um against NM1N at 0.4 um left AN latched high. The chosen sizes (NA and NM3N 2.4 um, PM2N 0.22 um, NM1N 1.0 um) keep the stop case (Y rising through PM2N and PM4N) at 0.29 ns at ss into 10 fF, and the 3.0 um variant would have widened the cell by a site for 15% more speed.

The layouts share one diffusion strip for all NMOS of a cell. ANTP_BUF is 6 sites wide, with FOOT a diffusion shared by NA, NM3P and NM1P and no contact. ANTN_BUF is 8 sites wide, with NA and NM3N as two fingers each. NM3P's gate reaches BP through a single poly contact of its own, which the planted fault of the lvs check removes. Pins are Metal1 strips on Metal2 tracks with 2 to 7 access points each (``make access``).

.. list-table:: Clock to output on the extracted cells (bench/ant_eval.sp, in ``signoff run signoff/central.toml`` of 2026-12-22), into five inputs of the other stage and 20 um of Metal2
   :header-rows: 1

   * - Corner
     - ANTP pass (ns)
     - ANTP stop (ns)
     - ANTN pass (ns)
     - ANTN stop (ns)
   * - tt
     - 0.143
     - 0.121
     - 0.238
     - 0.196
   * - ss
     - 0.207
     - 0.156
     - 0.396
     - 0.289
   * - ss_cold
     - 0.215
     - 0.179
     - 1.693
     - 0.304
   * - ff_hot
     - 0.106
     - 0.083
     - 0.116
     - 0.130

The ANTN pass case at ss_cold is 7.1 times slower than at tt and 4.3 times slower than at ss, which is why the CLA clock is set at ss_cold as well as at ss. Both cells are bound to 2.0 ns at every corner (spec rows ``antp_clk_to_x`` and ``antn_clk_to_y``), so that an evaluation ends inside a 2.5 ns half-period.

Note that the testbench drives A from an ideal source. Driven from a real ANTP_BUF, A floats high during the ANTN evaluation and NA's channel lifts it above VDD (to 1.48 V at ss_cold on the schematic), which shortened the ANTN pass case there from 1.54 ns to 0.44 ns. The ideal source gives the slower figure. How far a floating high level droops by leakage at ff_hot is not measured yet (signoff/pending, library:case:antn_floating_high).

TAP
---

TAP holds no device. It ties the NWell to VDD through an N+ strip under the VDD rail and the substrate to VSS through a P+ strip under the VSS rail, each the full cell width. Its NWell reaches 0.24 um past both sides.

The netlist that signoff extracts holds the ties as wires, so a simulation cannot see them. The TAP bench (bench/tap.sp) shows instead that the cell keeps VDD and VSS apart. It sweeps the supply to 110% and must draw at most 1 pA (spec row ``tap_leakage``), and it prints the capacitance between the rails at 1 MHz, which equals the 0.058 fF of extracted wiring. The ties themselves are seen by the kit's latch-up rules LU.a and LU.b in signoff's drc check, which places every row cell between TAPs, and by signoff's routed check, which compares each transistor's body and comes with the first routed block.
