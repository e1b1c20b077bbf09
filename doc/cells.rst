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
   * - CKINV8
     - A, Y
     - 3.36 by 5.04
     - Y = !A, a clock inverter of drive 8
   * - CKBUF4
     - A, X
     - 3.84 by 5.04
     - X = A, a two-stage clock buffer of drive 4
   * - CKBUF16
     - A, X
     - 10.08 by 5.04
     - X = A, a two-stage clock buffer of drive 16
   * - TAP
     - none
     - 0.48 by 5.04
     - NWell tie to VDD and substrate tie to VSS, no device
   * - FILL
     - none
     - 0.48 by 5.04
     - rails, NWell and pSD bands only, no device
   * - TIEHL
     - HI, LO
     - 1.44 by 5.04
     - HI = 1 and LO = 0, for data pins held at a constant
   * - ANTP_BUF
     - CLK, A, X
     - 2.88 by 5.04
     - X takes A while CLK is high, and holds it while CLK is low
   * - ANTN_BUF
     - CLK, A, Y
     - 3.84 by 5.04
     - Y takes !A while CLK is low, and holds it while CLK is high
   * - ANTP_AO21
     - CLK, A1, A2, B1, X
     - 3.84 by 5.04
     - X takes B1 | (A1 & A2) while CLK is high, and holds it while CLK is low
   * - ANTP_XOR2
     - CLK, A, B, X
     - 5.28 by 5.04
     - X takes A ^ B while CLK is high, and holds it while CLK is low
   * - ANTN_AO21
     - CLK, A1, A2, B1, Y
     - 6.24 by 5.04
     - Y takes !(B1 | (A1 & A2)) while CLK is low, and holds it while CLK is high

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
     - 0.82
     - 0.13
     - A
     - Y, VSS
   * - MP1, MP2
     - sg13_lv_pmos
     - 1.00
     - 0.13
     - A
     - Y, VDD

The two sizing targets of every clock inverter are set at the typical corner:

* Rise and fall delay at a fanout of four must lie within 5% of each other (spec rows ``ckinv2_balance`` and ``ckinv8_balance``).
* The output drive must lie within 10% of the kit's inverter of the same drive, sg13g2_inv_2 for CKINV2 and sg13g2_inv_8 for CKINV8 (spec rows ``ckinv2_drive`` and ``ckinv8_drive``). Drive is taken as the mean of the pull-down and pull-up on-currents of the output stage, with the input at the rail that turns the stage on and the output held at the other rail by a source.

The fanout-of-four testbench bench/clock_fo4.sp measures both on the netlists that ``signoff extract`` writes, for the clock cells and the kit's cells alike. For each cell, a 30 ps input ramp drives a first copy, which drives the cell measured and three side copies. The cell measured drives four copies, and every side copy and every load drives four more, so each edge sees the input slope and the load of a real clock tree. Delays are taken at half the supply from A to the output. Each cell has its own section of the testbench, with its own node prefix, and prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``ckinv2_rise_ps``, ``ckinv2_fall_ps``
     - Delay from A to a rising and to a falling output
   * - ``ckinv2_balance_pct``
     - 200 \|rise - fall\| / (rise + fall)
   * - ``ckinv2_drive_error_pct``
     - Sum of the pull-down and pull-up currents against the kit's cell
   * - ``ckinv2_down_error_pct``, ``ckinv2_up_error_pct``
     - Each current alone against the kit's cell

CKINV8 prints the same figures with the prefix ``ckinv8``. The central configuration can instantiate only the central cells, so its testbench bench/ckinv2.sp holds exactly the CKINV2 section of bench/clock_fo4.sp, and tests/clock_bench.test fails when the two differ. You can repeat the runs with ``signoff sim signoff/ugant.toml clock_fo4 --corner tt`` or ``signoff sim signoff/central.toml ckinv2 --corner tt``.

The first fingers (0.70 um NMOS, 1.20 um PMOS) were set on a testbench whose loads mostly drove nothing, where they gave a balance of 1.1%. In the fanout-of-four chain the same cell gave 8.4%, with the fall slower than the rise, so the NMOS was widened and the PMOS narrowed. The balance moves slowly with the ratio, because a wider device also loads the stage before. Each pair below was drawn and run once on the extracted cell with ``signoff sim signoff/central.toml ckinv2 --corner tt`` on 2026-12-23. The currents are signed against sg13g2_inv_2, and the drive error is the printed magnitude:

.. list-table::
   :header-rows: 1

   * - NMOS finger (um)
     - PMOS finger (um)
     - Fall (ps)
     - Rise (ps)
     - Balance (%)
     - Drive error (%)
     - Pull-down (%)
     - Pull-up (%)
   * - 0.70
     - 1.20
     - 59.3
     - 54.6
     - 8.4
     - 0.02
     - -5.8
     - +7.0
   * - 0.80
     - 1.02
     - 58.3
     - 55.8
     - 4.4
     - 0.85
     - +8.7
     - -8.8
   * - 0.80
     - 1.00
     - 58.4
     - 56.1
     - 4.1
     - 0.06
     - +8.7
     - -10.6
   * - 0.82
     - 1.02
     - 58.1
     - 55.9
     - 4.0
     - 2.5
     - +11.7
     - -8.8
   * - 0.82
     - 1.00
     - 58.2
     - 56.1
     - 3.7
     - 1.7
     - +11.7
     - -10.6
   * - 0.84
     - 1.00
     - 58.1
     - 56.2
     - 3.3
     - 3.3
     - +14.6
     - -10.6

The only pair that kept both currents within 10% of sg13g2_inv_2 (0.80 and 1.02 um) left 0.65 points of balance, so the 0.82 and 1.00 um fingers were chosen. They leave 1.3 points, with the pull-down 11.7% above the kit's and the pull-up 10.6% below it. At the other corners bench/clock_fo4.sp prints a balance of 4.1% (ss), 9.4% (ss_cold) and 1.7% (ff_hot) for CKINV2, from ``signoff sim signoff/ugant.toml clock_fo4 --corner`` on 2026-12-23. Only the typical corner is bound.

The input pin A is a vertical Metal1 strip on the Metal2 track at x = 0.24, joined to both gates by a poly bar in the gap between the NMOS and PMOS. The output Y is a strip over the shared drains on the track at x = 1.20. The NMOS diffusion spans y = 1.39 to 2.21 and the PMOS diffusion y = 2.83 to 3.83. The cell cannot be narrower than four sites, because its three diffusion columns and two gates take 1.32 um and the Activ keep-outs take 0.21 um more.

CKINV8
------

CKINV8 is a single-stage inverter of five NMOS and five PMOS fingers, each set sharing one diffusion strip, with the drive of the kit's sg13g2_inv_8.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Gate
     - Drain, source
   * - MN1 to MN5
     - sg13_lv_nmos
     - 1.28
     - 0.13
     - A
     - Y, VSS
   * - MP1 to MP5
     - sg13_lv_pmos
     - 1.58
     - 0.13
     - A
     - Y, VDD

sg13g2_inv_8 has eight fingers of 0.74 um NMOS and 1.12 um PMOS. The row is taller than the kit's, so five wider fingers carry the current of the kit's eight, and the PMOS finger may reach 1.73 um (PFET gate y = 2.83 to 4.56). The first trial took four times the CKINV2 widths over five fingers. The kit's narrow fingers carry less current per um than these wide ones, so each current lies further from the kit's than in CKINV2 for the same widths. Each pair below was run once on the extracted cell with ``signoff sim signoff/ugant.toml clock_fo4 --corner tt`` on 2026-12-23, on an earlier drawing with a wider output strip:

.. list-table::
   :header-rows: 1

   * - NMOS finger (um)
     - PMOS finger (um)
     - Fall (ps)
     - Rise (ps)
     - Balance (%)
     - Drive error (%)
     - Pull-down (%)
     - Pull-up (%)
   * - 1.28
     - 1.63
     - 51.4
     - 49.2
     - 4.4
     - 2.8
     - +12.9
     - -9.7
   * - 1.30
     - 1.63
     - 51.3
     - 49.2
     - 4.1
     - 3.8
     - +14.8
     - -9.7
   * - 1.28
     - 1.60
     - 51.4
     - 49.3
     - 4.1
     - 2.0
     - +12.9
     - -11.3
   * - 1.30
     - 1.60
     - 51.4
     - 49.4
     - 3.9
     - 3.1
     - +14.8
     - -11.3
   * - 1.32
     - 1.60
     - 51.3
     - 49.5
     - 3.6
     - 4.1
     - +16.7
     - -11.3
   * - 1.28
     - 1.58
     - 51.4
     - 49.4
     - 3.9
     - 1.6
     - +12.9
     - -12.4
   * - 1.26
     - 1.56
     - 51.5
     - 49.5
     - 4.0
     - 0.02
     - +11.0
     - -13.5

The 1.28 and 1.58 um fingers were chosen, because they leave about a point of balance with the two currents about equally far from the kit's. On the final drawing the same command gives a fall of 51.3 ps, a rise of 49.3 ps, a balance of 4.0% and a drive error of 1.6%. At the other corners the balance is 4.0% (ss), 10.0% (ss_cold) and 1.8% (ff_hot), from the runs that gave the CKINV2 corner figures.

The cell is seven sites wide (3.36 by 5.04 um, 16.9 um², against 18.1 um² for sg13g2_inv_8). From the left, the diffusion columns are source, Y, source, Y, source and Y, from x = 0.12 to 2.97. A has no strip beside the diffusion. It is a short Metal1 strip on the Metal2 track at x = 0.24, above the left end column in the gap between the NMOS and PMOS, and a poly contact joins it to the bar that links all five gates. For that reason the NMOS source contacts of the left column stay below y = 1.72, and A holds exactly two access points (y = 2.10 and 2.52). A Metal1 bar on the track at y = 2.52, 0.24 um tall, joins the three drain columns in the gap and gives Y four access points (x = 1.20, 1.68, 2.16 and 2.64). The drain strips keep the contact width of 0.16 um. A drain strip wide enough for a via would be over 0.30 um wide, and M1.e would then ask 0.22 um from the source strips beside it, which the finger pitch does not leave.

CKBUF4 and CKBUF16
------------------

CKBUF4 and CKBUF16 are two-stage buffers. The first stage (gate A, drain AN) drives the output stage (gate AN, drain X), and every stage is a set of equal fingers on one diffusion strip.

.. list-table::
   :header-rows: 1

   * - Cell
     - First stage fingers
     - Output stage fingers
     - Size (um)
   * - CKBUF4
     - 2 of NMOS 0.70 and PMOS 1.20 um
     - 3 of NMOS 0.93 and PMOS 1.60 um
     - 3.84 by 5.04 (8 sites)
   * - CKBUF16
     - 6 of NMOS 0.93 and PMOS 1.60 um
     - 12 of NMOS 0.93 and PMOS 1.60 um
     - 10.08 by 5.04 (21 sites)

The output stage matches the drive of the kit's output stage of sg13g2_buf_4 and sg13g2_buf_16 (spec rows ``ckbuf4_drive`` and ``ckbuf16_drive``, within 10% at tt), with the drive taken as for the inverters: the whole buffer with its input at the rail that turns the output stage on and its output held at the other rail. The output fingers keep the P to N ratio of CKINV2's first sizes (1.7) rather than the kit's 1.51. CKBUF16's output stage is four times CKBUF4's, as sg13g2_buf_16's is four times sg13g2_buf_4's, so both buffers give the same drive error.

The first stage was chosen for the least mean delay at a fanout of four. A schematic sweep at tt (ngspice, fingers as ng, run on 2026-12-23 and not kept in the project) gave:

.. list-table::
   :header-rows: 1

   * - First stage over output stage
     - CKBUF4 mean delay (ps)
     - CKBUF16 mean delay (ps)
   * - 0.25
     - 83.4
     - 75.8
   * - 0.375
     - 71.9
     - 67.5
   * - 0.5
     - 70.2
     - 65.6
   * - 0.75
     - 72.9
     - not run

On the extracted cells, ``signoff sim signoff/ugant.toml clock_fo4 --corner tt`` of 2026-12-23 gives:

.. list-table::
   :header-rows: 1

   * - Cell
     - Rise (ps)
     - Fall (ps)
     - Balance (%)
     - Drive error (%)
     - Pull-down (%)
     - Pull-up (%)
   * - CKBUF4
     - 67.9
     - 66.6
     - 1.96
     - 0.66
     - -4.1
     - +6.5
   * - CKBUF16
     - 62.6
     - 62.6
     - 0.01
     - 0.66
     - -4.1
     - +6.5

The same command at the other corners gives a balance of 2.16% (ss), 2.29% (ss_cold) and 1.10% (ff_hot) for CKBUF4 and at most 0.04% for CKBUF16. Only the typical corner is bound.

In each layout the two stages share a source column. CKBUF4's first stage is narrower than its output stage, so its diffusion steps at that column, 0.23 um from the gate (Act.c). X is a horizontal Metal1 bar between the NMOS and PMOS that joins the drain strips, with 13 access points in CKBUF4 and 10 in CKBUF16. CKBUF16's A pin is a vertical strip on the Metal2 track at x = 0.24 (x = 0.13 to 0.35, y = 1.95 to 3.09) with three access points. To leave room beside it, the left source column holds one of its two NMOS contacts and three of its four PMOS contacts.

The planted fault tests/faults/ckbuf16_pin_off_track.patch moves that strip, its label, its gate contact and the end of the input poly bar 0.24 um to the right, across its track. The patched cell still passes signoff's drc and lvs checks, and ``make access`` then fails with ``access: CKBUF16/A 0 points FAIL (minimum 2)``. The fault entry in signoff/ugant.toml rebuilds the library LEF and runs that check. The block part of the fault, in the floorplanned CLA, comes with the CLA.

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

The internal node of a stop (AP of ANTP_BUF, AN of ANTN_BUF) floats while its cell evaluates, which is when the cell's input, an output of the other phase, floats too. The hold-time testbench (bench/ant_hold.sp) therefore drives that input from a real cell of the other phase on the same clock, whose closing edge is the evaluating edge of the cell measured, and the low input rises by its own leakage while AP or AN floats. The N-block leaks more as its gate rises, so both nodes lose their level far sooner than with an ideal input. ``make hold-time`` of 2026-12-23 gave, against the ideal inputs of the run of 2026-12-22:

.. list-table:: Hold time of AP and AN in ns, ideal input and floating input from a cell of the other phase
   :header-rows: 1

   * - Node
     - Ideal, ss
     - Floating, ss
     - Ideal, ff_hot
     - Floating, ff_hot
   * - ANTP_BUF AP
     - 4188
     - 1072
     - 122.3
     - 22.29
   * - ANTN_BUF AN
     - 4921
     - 1049
     - 130.2
     - 49.73

At ff_hot A of ANTP_BUF starts 2.0% of the supply above ground, 2 ns after the edge, and has risen to 8.9% when AP has lost 10%. X of the ANTP_BUF that drives ANTN_BUF goes from 3.0% below ground to 10.9%. Both spec rows (``antp_ap_hold`` and ``antn_an_hold``, at least 12.5 ns) still hold at every corner. The testbench keeps a second ANTP_BUF with A held at ground for the hand calculation of Hold time of the floating nodes.

ANTP_AO21
---------

ANTP_AO21 is the ANTP stage with an N-block of NB1 (gate B1) in parallel with the series pair NA1 (gate A1, at AP) and NA2 (gate A2, at FOOT), joined at MID. In the carry term G = g + p·G', B1 is g, A1 is p and A2 is G'. Its other devices keep the names and sizes of ANTP_BUF, except NM1P.

.. list-table:: ANTP_AO21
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
   * - NA1
     - sg13_lv_nmos
     - 1.20
     - A1
     - AP, MID
   * - NA2
     - sg13_lv_nmos
     - 1.20
     - A2
     - MID, FOOT
   * - NB1
     - sg13_lv_nmos
     - 0.60
     - B1
     - AP, FOOT
   * - NM1P
     - sg13_lv_nmos
     - 1.60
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

The sizes were chosen with a schematic testbench like bench/ant_eval.sp, run on 2026-12-22 and not kept in the project, so that the slowest passing state (A1 and A2 high, B1 low) is about as fast as ANTP_BUF's pass case. Widening the series pair alone did not get there. With NM1P at 1.0 um the series pass stayed 18% to 24% slower than ANTP_BUF at ss and ss_cold for any pair width from 0.8 to 2.0 um, because NM1P must also sink the charge that FOOT and MID hold from the precharge phase. The runs at ss and ss_cold, in ps against ANTP_BUF's 200.5 and 208.4 ps, with NB1 at 0.8 um:

.. list-table::
   :header-rows: 1

   * - NA1, NA2 (um)
     - NM1P 1.0 um
     - NM1P 1.6 um
   * - 1.0
     - 247.6, 251.1
     - 219.9, 226.6
   * - 1.2
     - 245.0, 247.6
     - 216.2, 221.7
   * - 1.4
     - 244.4, 246.2
     - 214.4, 219.2

With NB1 at 0.6 um and the pair at 1.2 um the series pass was 6.6% (ss) and 5.2% (ss_cold) slower than ANTP_BUF on the schematic, and within 1% of it on the extracted cells at tt, ss and ss_cold. A pair of 1.6 um gained only another 1.4%.

The order of the series pair does not change the worst charge sharing, because the two orders are the same circuit with A1 and A2 exchanged. The input that rises later in the precharge phase shares MID with the floating AP, and AP droops by 8.0% to 8.5% at ss and ss_cold when that input sits at AP, against 6% at FOOT. A2, the carry from the stage before, sits at FOOT. The charge-sharing testbench (bench/antp_ao21_share.sp, spec row ``antp_ao21_share``, limit 10%) first empties MID through a pass, then lets the input at AP rise as late as the launch rule allows in a stopping evaluation. X leaves its rail by 5.91% (tt), 5.39% (ss), 5.76% (ss_cold) and 4.50% (ff_hot) on the extracted cell, measured from either rail, and never switches.

The layout is 8 sites wide. The NMOS share one diffusion strip (X, NM4P, BP, NM2P, VSS, NM1P, FOOT, NM3P, AP, NB1, FOOT, NA2, MID, NA1, AP), and FOOT and MID carry no contact and no Metal1, so their wiring is 0.06 fF and 0.02 fF. The characteriser takes both the series pass and the pass through B1 with MID joined to AP (A1 high, A2 low), and writes the slower at each grid point, because signoff found the second one 5.2% slower at ss_cold.

.. list-table:: ANTP_AO21 on the extracted cell, into five ANTN inputs and 20 um of Metal2 (bench/antp_ao21_eval.sp, signoff sim of 2026-12-22, and bench/antp_ao21_hold.sp, ``make hold-time`` of 2026-12-23)
   :header-rows: 1

   * - Corner
     - Slowest pass (ns)
     - Slowest stop (ns)
     - X hold (ns)
     - AP hold (ns)
   * - tt
     - 0.141
     - 0.120
     - 11057
     - 4046
   * - ss
     - 0.209
     - 0.155
     - 1118
     - 677.4
   * - ss_cold
     - 0.217
     - 0.176
     - 369620
     - 57916
   * - ff_hot
     - 0.102
     - 0.082
     - 47.1
     - 17.2

The slowest pass follows a stop with all inputs low. The three stopping states differ by less than 0.1 ps, because X falls through NM4P and NM2P whatever the N-block does. As in ANTP_BUF, every input of the AP hold is the floating Y of an ANTN_BUF on the same clock, except A1 of the charge-sharing start, which is an ideal edge at the latest time the launch rule allows. AP leaks faster than in ANTP_BUF (17.2 against 22.3 ns at ff_hot). The charge-sharing start, counted from the level AP settles at 2 ns after the edge (3.3% to 5.8% below the supply), is the worst at tt, ss and ff_hot, and A1 alone high is the worst at ss_cold. With ideal inputs (signoff sim of 2026-12-22) AP held 61.6 ns at ff_hot and 1664 ns at ss. The AP hold at ff_hot is the least hold time of the library, so it sets the longest half-period, 3.433 ns. The spec rows ``antp_ao21_clk_to_x`` (at most 2.0 ns), ``antp_ao21_x_hold`` and ``antp_ao21_ap_hold`` (at least 12.5 ns) hold at every corner.

The planted fault of the logic check (tests/faults/antp_ao21_g_swap.patch) exchanges the B1 and A2 labels on their pin strips in mag/ANTP_AO21.mag and the gates of NA2 and NB1 in cdl/ANTP_AO21.cdl. Layout and schematic still agree, so a patched copy passes ``signoff run ... --only lvs`` (10 devices and 7 ports matched), and only the logic check catches it.

ANTP_XOR2
---------

ANTP_XOR2 is the ANTP stage with an N-block of two series branches in parallel between AP and FOOT: NA (gate A, at AP) with NBN (gate B_N, at FOOT), joined at S1, and NAN (gate A_N, at AP) with NB (gate B, at FOOT), joined at S2. Two static inverters inside the cell make A_N and B_N, so X takes A ^ B. The other devices keep the names and sizes of ANTP_AO21.

.. list-table:: ANTP_XOR2
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - Gate
     - Drain, source
   * - PIA
     - sg13_lv_pmos
     - 0.50
     - A
     - A_N, VDD
   * - NIA
     - sg13_lv_nmos
     - 0.30
     - A
     - A_N, VSS
   * - PIB
     - sg13_lv_pmos
     - 0.50
     - B
     - B_N, VDD
   * - NIB
     - sg13_lv_nmos
     - 0.30
     - B
     - B_N, VSS
   * - PM1P
     - sg13_lv_pmos
     - 0.50
     - CLK
     - AP, VDD
   * - NA
     - sg13_lv_nmos
     - 1.00
     - A
     - AP, S1
   * - NBN
     - sg13_lv_nmos
     - 1.00
     - B_N
     - S1, FOOT
   * - NAN
     - sg13_lv_nmos
     - 1.00
     - A_N
     - AP, S2
   * - NB
     - sg13_lv_nmos
     - 1.00
     - B
     - S2, FOOT
   * - NM1P
     - sg13_lv_nmos
     - 1.60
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

Every passing state of the N-block is a series pair, so the slowest pass is set by the pair and by NM1P, which keeps the 1.6 um of ANTP_AO21. The series width was swept on the schematic (a copy of cdl/ANTP_XOR2.cdl with its widths as parameters, the testbench bench/antp_xor2_eval.sp, ngspice on 2026-12-23, not kept in the project). The slowest pass at ss and ss_cold, in ps, with the inverters of the table:

.. list-table::
   :header-rows: 1

   * - NA, NBN, NAN, NB (um)
     - ss
     - ss_cold
   * - 0.6
     - 243.3
     - 252.1
   * - 0.8
     - 231.1
     - 238.8
   * - 1.0
     - 226.4
     - 232.9
   * - 1.2
     - 225.2
     - 230.2
   * - 1.4
     - 226.0
     - 229.8

Every width meets the specification's clock-to-output limit of 2.0 ns by a factor of about eight. The pair was set at 1.0 um, 1.2% slower than 1.2 um at ss_cold, because NAN and NB stand above the FOOT strip of the layout and must end at y = 1.82 um to leave room for the contact of B_N above them, and because the narrower pair puts less diffusion on S1, S2 and AP, which share charge, and less capacitance on A and B. The inverters are near the smallest devices that take a contact (0.30 um NMOS, 0.50 um PMOS). They switch only in the precharge phase, and their delay adds to the setup of A and B, which the characterisation of the cell gives.

At tt, ss and ss_cold the slowest pass follows the stop with both inputs low and passes with A high. The two stopping states differ by less than 0.05 ps at every corner, because X falls through NM4P and NM2P whatever the N-block does. Both inputs low is the slower one at tt, ss and ff_hot and both high at ss_cold, so the cell table gives both inputs low as the stopping state of the characterisation. The pulse-width states of the cell table each start from the pass with the other input low, because the constraint testbench expects the moving pin to pass when high.

No input sequence leaves S1 or S2 low in a floating state. When B moves, NB and NBN conduct together for a moment, and AP charges the node through the other branch and FOOT. A series node can still go down to VSS by leakage in a run of passes that leave it floating between AP and FOOT at VSS, so the charge-sharing testbench (bench/antp_xor2_share.sp, spec row ``antp_xor2_share``, limit 10%) starts S1 and S2 at VSS by an initial condition. It passes at 4 ns with the node floating, then moves A as late as the launch rule allows, so that the stop at 12 ns joins S1 to AP through NA with both inputs high, or S2 through NAN, a gate delay after A, with both inputs low. AP droops by 5.3% (ff_hot) to 8.4% (ss). X leaves its rail by 5.87% (tt), 5.37% (ss), 5.74% (ss_cold) and 4.47% (ff_hot) on the extracted cell, measured from either rail, and never switches.

The hold-time testbench (bench/antp_xor2_hold.sp) uses the method of ANTP_AO21. X is tried high and low with the N-block on and off in the floating phase, and AP in both stop states and in two charge-sharing starts, where S1 or S2 starts at VSS and A moves as late as the launch rule allows. S1 floats with A low and B high, and S2 with A high and B low, in either clock phase. Each is tried high, left by a stop state before A moves, and low, started at VSS, in a pass and in the precharge phase. The least is a high series node in a pass, where AP and FOOT are both at VSS and both off devices leak toward them. It starts 49% (tt) to 68% (ss_cold) of the supply below VDD, because it was charged through NA or NAN and is pulled down further as AP and FOOT fall.

.. list-table:: ANTP_XOR2 on the extracted cell, into five ANTN inputs and 20 um of Metal2 for the evaluation and one ANTN input for the hold times (bench/antp_xor2_eval.sp and bench/antp_xor2_hold.sp, ``signoff sim signoff/ugant.toml`` of 2026-12-23)
   :header-rows: 1

   * - Corner
     - Slowest pass (ns)
     - Slowest stop (ns)
     - X hold (ns)
     - AP hold (ns)
     - S1 hold (ns)
     - S2 hold (ns)
   * - tt
     - 0.147
     - 0.120
     - 11134
     - 9536
     - 5210
     - 5215
   * - ss
     - 0.221
     - 0.155
     - 1119
     - 1540
     - 608
     - 608
   * - ss_cold
     - 0.230
     - 0.177
     - 372030
     - 65249
     - 424097
     - 424250
   * - ff_hot
     - 0.107
     - 0.082
     - 46.9
     - 58.9
     - 18.9
     - 19.0

The spec rows ``antp_xor2_clk_to_x`` (at most 2.0 ns), ``antp_xor2_x_hold``, ``antp_xor2_ap_hold``, ``antp_xor2_s1_hold`` and ``antp_xor2_s2_hold`` (at least 12.5 ns) hold at every corner. The series nodes leave the least margin, 18.9 ns at ff_hot. AP holds longest in the two stop states and least in the charge-sharing starts, which settle 1.9% to 4.2% below the supply.

The layout is 11 sites wide (5.28 by 5.04 um, 26.61 um²). The NMOS of the stage share one diffusion strip, as in ANTP_AO21 (X, NM4P, BP, NM2P, VSS, NM1P, FOOT, NM3P, AP, NAN, S2, NB, FOOT, NBN, S1, NA, AP). A diffusion strip below NM3P, AP, NAN and NB joins the two FOOT regions, so FOOT carries no contact, and a Metal1 bar joins the two AP contacts. The inverters are one NMOS strip at the top of the NMOS region (B_N, NIB, VSS, NIA, A_N, y = 1.91 to 2.21 um) and one PMOS strip at the bottom of the PMOS region, with gates that run through from NMOS to PMOS. The NMOS strip starts above the last AP of the stage, 0.37 um higher, which saves a site. It cannot start further left, because it must keep 0.07 um from the poly of the contact on the gate of NBN. A runs from NA to the gate of NIA as a poly bar below the NMOS (y = 0.28 to 0.41 um), under AP, and rises beside the VSS contact of the inverters. B and A_N run as poly above the NMOS, B in the gap and A_N in the PMOS region above the inverters, and B_N runs in Metal1 from the contact on the gate of NBN to the inverter. Every pin is a Metal1 strip on a Metal2 track: X (7 access points), CLK, A and B (2 each, ``make access``). The A pin lies below the inverters, on the bar that rises to NIA.

ANTN_AO21
---------

ANTN_AO21 is the ANTN stage with an N-block of NB1 (gate B1, from TOP to AN) in parallel with the series pair NA1 (gate A1, at TOP) and NA2 (gate A2, at AN), joined at MID. Its other devices keep the names of ANTN_BUF, and the output stage is sized again below. In an inverting carry stage Y = !(G_hi | T_hi & G_lo), B1 is G_hi, A1 is T_hi and A2 is G_lo.

.. list-table:: ANTN_AO21
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - Gate
     - Drain, source
   * - PM1N
     - sg13_lv_pmos
     - 2.40, two fingers
     - CLK
     - TOP, VDD
   * - NB1
     - sg13_lv_nmos
     - 1.60
     - B1
     - TOP, AN
   * - NA1
     - sg13_lv_nmos
     - 4.80, three fingers
     - A1
     - TOP, MID
   * - NA2
     - sg13_lv_nmos
     - 4.80, three fingers
     - A2
     - MID, AN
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
     - 0.60
     - CLK
     - Y, BN
   * - NM2N
     - sg13_lv_nmos
     - 3.20, two fingers
     - AN
     - Y, VSS
   * - NM3N
     - sg13_lv_nmos
     - 1.60
     - AN
     - BN, VSS
   * - PM3N
     - sg13_lv_pmos
     - 0.40
     - BN
     - AN, VDD

The sizes were chosen with the schematic sweep bench/antn_ao21_sweep.sp (``make antn-ao21-sweep``, run on 2026-12-23). It drives ANTN_AO21 from ideal sources into five ANTP_BUF inputs and 20 um of Metal2, as the evaluation testbench does, and prints the series pass (A1 and A2 high, B1 low), the slowest pass through B1 (alone, with A2 and with A1), the slowest stop and the slower of all at ss (125 C) and ss_cold (-40 C). Each device takes as few fingers as the row allows, at most 1.65 um for an NMOS and 1.70 um for a PMOS. The last two points tie the N-block bulks to the sources, the switched bulk of the next release, and are shown for comparison only.

.. list-table:: Schematic sweep, widths in um, delays in ns (``make antn-ao21-sweep`` of 2026-12-23)
   :header-rows: 1

   * - Point
     - NA1, NA2
     - NB1
     - NM3N
     - NM2N
     - PM1N
     - PM2N
     - PM3N
     - PM4N
     - ss, slower
     - ss_cold, series pass
     - ss_cold, pass through B1
     - ss_cold, stop
     - ss_cold, slower
   * - 1
     - 2.4
     - 2.4
     - 2.4
     - 0.70
     - 1.6
     - 0.22
     - 0.40
     - 1.2
     - 0.560
     - 2.939
     - 1.832
     - 0.295
     - 2.939
   * - 2
     - 3.2
     - 2.4
     - 2.4
     - 0.70
     - 1.6
     - 0.22
     - 0.40
     - 1.2
     - 0.526
     - 2.519
     - 1.907
     - 0.297
     - 2.519
   * - 3
     - 4.0
     - 2.4
     - 2.4
     - 0.70
     - 1.6
     - 0.22
     - 0.40
     - 1.2
     - 0.516
     - 2.430
     - 1.948
     - 0.298
     - 2.430
   * - 4
     - 4.8
     - 2.4
     - 2.4
     - 0.70
     - 1.6
     - 0.22
     - 0.40
     - 1.2
     - 0.505
     - 2.230
     - 2.010
     - 0.300
     - 2.230
   * - 5
     - 4.8
     - 2.4
     - 3.2
     - 0.70
     - 1.6
     - 0.22
     - 0.40
     - 1.2
     - 0.490
     - 2.076
     - 1.867
     - 0.294
     - 2.076
   * - 6
     - 4.8
     - 2.4
     - 3.2
     - 0.70
     - 1.6
     - 0.30
     - 0.40
     - 1.2
     - 0.499
     - 2.124
     - 1.901
     - 0.257
     - 2.124
   * - 7
     - 4.8
     - 2.4
     - 3.2
     - 0.70
     - 1.6
     - 0.40
     - 0.40
     - 1.2
     - 0.508
     - 2.180
     - 1.940
     - 0.226
     - 2.180
   * - 8
     - 4.8
     - 2.4
     - 3.2
     - 0.70
     - 1.6
     - 0.22
     - 0.60
     - 1.2
     - 0.490
     - 2.059
     - 1.851
     - 0.292
     - 2.059
   * - 9
     - 4.8
     - 2.4
     - 2.4
     - 1.6
     - 1.6
     - 0.22
     - 0.40
     - 0.60
     - 0.446
     - 1.925
     - 1.724
     - 0.369
     - 1.925
   * - 10
     - 4.8
     - 2.4
     - 2.4
     - 3.2
     - 1.6
     - 0.22
     - 0.40
     - 0.60
     - 0.400
     - 1.725
     - 1.537
     - 0.415
     - 1.725
   * - 11
     - 4.8
     - 1.6
     - 1.6
     - 3.2
     - 1.6
     - 0.22
     - 0.40
     - 0.60
     - 0.439
     - 1.704
     - 1.712
     - 0.417
     - 1.712
   * - 12
     - 4.0
     - 1.6
     - 1.6
     - 3.2
     - 1.6
     - 0.22
     - 0.40
     - 0.60
     - 0.419
     - 1.875
     - 1.660
     - 0.416
     - 1.875
   * - 13
     - 3.2
     - 1.6
     - 1.6
     - 3.2
     - 1.6
     - 0.22
     - 0.40
     - 0.60
     - 0.414
     - 1.958
     - 1.624
     - 0.416
     - 1.958
   * - 14
     - 4.8
     - 1.6
     - 1.6
     - 3.2
     - 2.4
     - 0.22
     - 0.40
     - 0.60
     - 0.410
     - 1.659
     - 1.679
     - 0.417
     - 1.679
   * - 15
     - 6.4
     - 1.6
     - 1.6
     - 3.2
     - 1.6
     - 0.22
     - 0.40
     - 0.60
     - 0.473
     - 1.573
     - 1.803
     - 0.417
     - 1.803
   * - 16
     - 4.8
     - 1.6
     - 1.6
     - 4.8
     - 1.6
     - 0.22
     - 0.40
     - 0.60
     - 0.435
     - 1.637
     - 1.651
     - 0.481
     - 1.651
   * - 17, bulk at source
     - 2.4
     - 2.4
     - 2.4
     - 0.70
     - 1.6
     - 0.22
     - 0.40
     - 1.2
     - 0.411
     - 1.513
     - 1.058
     - 0.337
     - 1.513
   * - 18, bulk at source
     - 3.2
     - 1.6
     - 1.6
     - 3.2
     - 1.6
     - 0.22
     - 0.40
     - 0.60
     - 0.427
     - 1.030
     - 0.951
     - 0.491
     - 1.030

At the sizes of ANTN_BUF (point 1) the series pass takes 2.94 ns at ss_cold. AN stalls one body-affected threshold below VDD, so a wider pair only brings AN there sooner, and a pair of 4.8 um (point 4) still needs 2.23 ns. NM3N, PM2N and PM3N (points 5 to 8) move the pass by less than 0.16 ns, and a wider PM2N slows the pass while it speeds the stop. Most of the time is spent while NM2N, whose gate is the stalled AN, pulls Y down against PM4N and PM2N. A wider NM2N with a narrower PM4N (points 9 and 10) brings the series pass down to 1.73 ns. With NM2N at 3.2 um the output no longer waits for BN, so NM3N and NB1 drop to a single finger of 1.6 um (point 11) without slowing the cell, although the pass through B1 becomes as slow as the series pass.

Point 14 is the chosen one. Its pair is the narrowest that leaves room for extraction, which makes the cell 11% slower at ss_cold than its schematic (1.870 against 1.679 ns), so the pairs of 4.0 and 3.2 um (points 12 and 13) would come to about 2.08 and 2.17 ns on the extracted cell. PM1N at 2.4 um (point 14 against point 11) costs no area, because the PMOS row is shorter than the NMOS strip. A wider NM2N (point 16) or pair (point 15) would add at least one site, and the pair of 6.4 um is slower through B1, because MID and NA2 then load AN. A1 and A2 each present 4.8 um of gate, twice the A input of ANTN_BUF, and B1 presents 1.6 um.

With the N-block bulks at the sources (points 17 and 18) the series pass at ss_cold takes about half as long, 1.51 against 2.94 ns at the sizes of ANTN_BUF and 1.03 against 1.96 ns with a pair of 3.2 um (point 13). The switched bulk of the next release would therefore meet 2.0 ns with a pair of 3.2 um or less.

The layout is 13 sites wide (6.24 um). The NMOS share one diffusion strip (AN, NB1, TOP, NA1, MID, NA1, TOP, NA1, MID, NA2, AN, NA2, MID, NA2, AN, NM1N, VSS, NM2N, Y, NM2N, VSS, NM3N, BN). The three MID diffusions are contacted and joined on Metal1 along the bottom of the strip, and the AN line above them joins the three AN diffusions. The fingers of NA1, those of NA2 and the AN gates of NM2N and NM3N are each joined by poly below the strip. The strip narrows to 1.0 um at NM1N, whose gate carries the poly contact of the CLK pin above it. The PMOS of the output stage lie above NM1N to NM3N in one strip (Y, PM4N, BN, PM2N, VDD, PM3N, AN), where PM4N's gate continues NM1N's and PM2N's gate continues that of NM2N. CLK reaches the two fingers of PM1N on a poly line across the cell, and BN from NM3N crosses the AN riser on the gate poly of PM3N. The extracted wiring is 0.88 fF on MID and 2.51 fF on AN. Pins are Metal1 strips on Metal2 tracks with two access points each (``make access``). ``signoff run signoff/ugant.toml --only drc,lvs,lef,abutment,original,pex`` of 2026-12-23 passes every item of these checks for the whole library.

.. list-table:: ANTN_AO21 on the extracted cell (bench/antn_ao21_eval.sp, bench/antn_ao21_hold.sp and bench/antn_ao21_share.sp, ``signoff run signoff/ugant.toml --only spec`` of 2026-12-23)
   :header-rows: 1

   * - Corner
     - Slowest pass (ns)
     - Slowest stop (ns)
     - Y hold (ns)
     - AN hold (ns)
     - MID hold (ns)
     - Y after sharing (%)
   * - tt
     - 0.261
     - 0.295
     - 9381
     - 18570
     - 65893
     - 15.36
   * - ss
     - 0.433
     - 0.463
     - 1147
     - 6510
     - 4564
     - 13.85
   * - ss_cold
     - 1.870
     - 0.510
     - 996449
     - 279894
     - 35311500
     - 12.74
   * - ff_hot
     - 0.110
     - 0.187
     - 38.0
     - 198.8
     - 169.1
     - 13.02

The evaluation testbench measures the pass in all five passing states, each after a stop. The series pass is the slowest at ss_cold (1.870 ns after a stop on A2 alone, against 1.854 ns through B1 with A2), and the pass through B1 with A2 high is the slowest at tt, ss and ff_hot, because MID and NA2 then add to AN. Both are passing states of the cell table, which also holds the pass with every input high, the fastest at tt, ss and ss_cold, and B1 with A1 low and A2 high is a pulse-width state. In this testbench the stop with A1 alone high is the slowest stop at every corner, by 0.3% (ff_hot) to 3.8% (ss_cold). The cell table holds all three stopping states, because after a series pass whose data moves early the stop with A2 alone high is the slowest (below). The spec row ``antn_ao21_clk_to_y`` (at most 2.0 ns) holds at every corner.

Y leaks fastest when it floats high, through the 3.2 um of NM2N, and its 38.0 ns at ff_hot is the least hold time of the library, below ANTN_BUF's 45.19 ns, so the longest half-period the library allows falls to 7.6 ns. MID floating high with A1 alone is held by NA1 and never moves 10% of the supply, so the MID figure is that of MID floating low with every input low, which rises through NA1. The spec rows ``antn_ao21_y_hold``, ``antn_ao21_an_hold`` and ``antn_ao21_mid_hold`` (at least 12.5 ns) hold at every corner.

The spec row ``antn_ao21_share`` (at most 10%) is not met, and the figure comes from the ANTP_BUF load rather than from MID. The charge-sharing testbench charges MID through NA1 in a stop with A1 alone, then lets A2 rise as late as the launch rule allows. A2 then joins MID to AN before the evaluating edge, while NM1N still holds AN, so AN rises by no more than 2.9% of the supply in any instance. An instance with every input low, which shares nothing, leaves Y as far from VDD (12.7% to 15.3%) within 0.2%. After the closing edge the load's NA turns on under its floating gate as AP and FOOT fall, and its channel takes its charge from Y. In a scratch run of 2026-12-23, not kept in the project, a 2 fF capacitor in place of the load kept Y at or above VDD (the closing edge lifts it by up to 7.6%), and ANTN_BUF's Y with the same load moved by 10.2% (ff_hot) to 17.8% (tt). The row stays open.

One more item of ``signoff run signoff/ugant.toml`` of 2026-12-23 fails for ANTN_AO21 and stays open in signoff/pending. Its logic check at ff_hot finds Y, floating high after a stop with A1 alone, at 0.833 V 5.4 ns after A2 rises in the precharge phase, where the model holds 1. MID, charged through NA1 in the stop, may share into AN through NA2 while the 1.0 um NM1N holds AN and the 3.2 um NM2N turns on, but this has not been simulated apart, and the cell has not been resized for it.

The stop depends on when the data of the preceding pass moves, because the N-block's internal nodes empty through NM1N only while the passing data holds. After a launch at the early end of the ANTP cells' window the stop with A2 alone high that follows the series pass is the slowest at most points, and at the clock slews up to 0.2517 ns the slowest stop's rise slew after a launch at the late end lies up to 8.8% above it. The characteriser runs the stop in all three stopping states, and the rise_transition entries there lie between the two ends, within 5% or 2 ps of the slowest stop at both (Characterisation, section Re-simulation of chosen points). signoff's arcs check, which moves the data with the closing edge, finds 459.5 to 462.4 ps against the table's 476.4 ps at ss_cold, 0.0186 ns and 7.8 fF, and passes (``signoff run signoff/ugant.toml`` of 2026-12-24).

ANT output load
---------------

In the CLA an ANT output drives at most five data inputs of the other phase and 20 um of Metal2, the evaluation load of bench/ant_eval.sp. An ANTP output drives ANTN inputs and an ANTN output ANTP inputs, so the largest load depends on the phase. It is the ``max_capacitance`` of the output in the Liberty, and the evaluating pulse width is searched and checked at it (Characterisation, section Constraints of the ANT stages). Both values are set once, as ``MaxLoad`` in scripts/constraints.tcl, which the characteriser reads as well. Each is worked out as

    C = 5 C_in + C_wire

and rounded up to the next whole fF. C_in is the largest data-pin capacitance of any ANT cell of the other phase, here from the data charges of the tables' first grid point at tt in ``make characterise`` of 2026-12-23. C_wire is the 20 um Metal2 wire of bench/ant_eval.sp, 0.20 um wide, with the area and edge capacitance of the technology LEF (1.81E-05 pF/um² and 4.47E-05 pF/um on each side), 0.00187828 pF.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - ANTP output (pF)
     - ANTN output (pF)
   * - C_in
     - 0.00642, ANTN_AO21 pin A2
     - 0.00282, ANTP_XOR2 pin A
   * - 5 C_in + C_wire
     - 0.0340
     - 0.0160
   * - ``MaxLoad``
     - 0.019, five ANTN_BUF inputs (0.00333 pF) and the wire
     - 0.016

The ANTP value does not fit. Five ANTN_AO21 inputs, whose series pair is 4.8 um wide, and the wire make 0.034 pF, past the last load of the clock-to-output tables, 0.0312 pF, which the ANTN pass case at ss_cold needs to end inside a 4 ns phase. At 0.0312 pF the evaluating pulse-width search of ANTP_BUF and ANTP_AO21 at ss found no width within 4 ns at the greatest data slew (``make characterise`` of 2026-12-23). ANTP outputs are therefore characterised and searched at 0.019 pF, the load of five ANTN_BUF inputs and the wire, and this stays open in signoff/pending: the CLA must keep each ANTP output below it. The characteriser fails a ``MaxLoad`` past the last table load.

TAP
---

TAP holds no device. It ties the NWell to VDD through an N+ strip under the VDD rail and the substrate to VSS through a P+ strip under the VSS rail, each the full cell width. Its NWell reaches 0.24 um past both sides.

The netlist that signoff extracts holds the ties as wires, so a simulation cannot see them. The TAP bench (bench/tap.sp) shows instead that the cell keeps VDD and VSS apart. It sweeps the supply to 110% and must draw at most 1 pA (spec row ``tap_leakage``), and it prints the capacitance between the rails at 1 MHz, which equals the 0.058 fF of extracted wiring. The ties themselves are seen by the kit's latch-up rules LU.a and LU.b in signoff's drc check, which places every row cell between TAPs, and by signoff's routed check, which compares each transistor's body and comes with the first routed block.

FILL
----

FILL is one site wide and holds no device, only the two rails, the NWell band (y = 2.52 to 5.43) and the pSD band of the row template. It closes the gaps that placement leaves, so that the NWell and pSD bands run unbroken along a row. Unlike TAP it ties nothing, so the tap policy still places a TAP at both row ends and at most every 30 um. Its LEF class is CORE SPACER.

The FILL bench (bench/fill.sp) is that of TAP. It sweeps the supply to 110% and must draw at most 1 pA (spec row ``fill_leakage``). The gap placement of Central block shows FILL closing gaps of one, two and three sites in a routed block.

TIEHL
-----

TIEHL gives a constant high on HI and a constant low on LO. HI is driven by a PMOS and LO by an NMOS, so that no gate in the cell or in its load is tied to a rail directly.

.. list-table:: TIEHL
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Gate
     - Drain, source
   * - MP1
     - sg13_lv_pmos
     - 1.20
     - 0.13
     - LO
     - HI, VDD
   * - MN1
     - sg13_lv_nmos
     - 0.60
     - 0.13
     - HI
     - LO, VSS
   * - MN2
     - sg13_lv_nmos
     - 0.40
     - 0.13
     - LO
     - LO, VSS

MP1 and MN1 are a cross-coupled pair: a high HI keeps MN1 on, a low LO keeps MP1 on. The pair alone has a second state, with HI low and LO high, in which both devices are off and both outputs float until leakage moves them. MN2 is a diode-connected NMOS that breaks this state. From any level of LO above a threshold it pulls LO down to about a threshold, which turns MP1 on, and MP1 then raises HI until MN1 takes LO to ground. In the settled state MN2 has no voltage across it. Nothing in the cell fights, so the sizes set only the output resistance and the time to recover. MP1 is twice as wide as MN1 for about equal pull-up and pull-down resistance, and MN2 is small because it only has to start the recovery.

Once settled, no device has a voltage between drain and source, so the cell leaks only through its gates. The trial characterisation of TIEHL alone (``tclsh scripts/characterise.tcl -workers 2 -cells TIEHL -out build/tietrial``, 2026-12-23) gave 37.7 pW at tt, 8.73 pW at ss and 3.97 pW at ss_cold. In the Liberty TIEHL has two output pins with the functions "1" and "0", one leakage figure and no arcs, and in its Verilog model two constant assigns and an empty specify block. Signoff's logic check judges the cell from these.

The layout is 3 sites wide (7.26 um²). MN1 and MN2 in one diffusion strip would need three contacts, 1.32 um of diffusion, which 3 sites do not hold. They are placed in two strips, one above the other. The gate of MN1 (lower strip) turns right under LO to a poly contact in the HI strip. The gate of MN2 (upper strip) runs on up through the gap as the gate of MP1 and meets LO in a poly contact there. VSS is a Metal1 strip down the left side. The pins are Metal1 strips on the Metal2 tracks at x = 0.72 (LO, over both NMOS drains, 5 access points) and x = 1.20 (HI, over the PMOS drain, 6 access points).

The start-up testbench (bench/tiehl.sp) starts nine cells, one for each pair of start levels of HI and LO (ground, half the supply and the supply), by holding the levels through the operating point and then releasing them. Each output drives three CKINV2 inputs. After 50 ns it prints the lowest HI and the highest LO over the nine cells as a share of the supply, and the last time at which any cell still had HI below 90% or LO above 10% of the supply. HI must stay at or above 90% (spec row ``tiehl_hi``) and LO at or below 10% (spec row ``tiehl_lo``) at every corner.

.. list-table:: TIEHL on the extracted cell (``signoff sim signoff/ugant.toml tiehl -j 2``, 2026-12-23)
   :header-rows: 1

   * - Corner
     - Lowest HI (%)
     - Highest LO (%)
     - Time to settle (ns)
   * - tt
     - 100.0
     - 1.5e-5
     - 1.27
   * - ss
     - 100.0
     - 7.0e-6
     - 2.43
   * - ss_cold
     - 100.0
     - 2.6e-6
     - 11.67
   * - ff_hot
     - 99.99985
     - 9.4e-5
     - 0.46

The slowest start is HI low and LO high at ss_cold. MN2 brings LO down to 0.59 V within 1 ns, and MP1, with 0.49 V between gate and source, then needs about 11 ns to raise HI far enough for MN1. Without MN2 the same testbench at tt leaves HI at 0.04% and LO at 99.97% of the supply after 50 ns (the tt deck of the run above, with MN2 taken out of the extracted netlist, run in ngspice on 2026-12-23), so both rows fail.
