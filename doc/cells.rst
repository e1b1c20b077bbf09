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

TAP
---

TAP holds no device. It ties the NWell to VDD through an N+ strip under the VDD rail and the substrate to VSS through a P+ strip under the VSS rail, each the full cell width. Its NWell reaches 0.24 um past both sides.

The netlist that signoff extracts holds the ties as wires, so a simulation cannot see them. The TAP bench (bench/tap.sp) shows instead that the cell keeps VDD and VSS apart. It sweeps the supply to 110% and must draw at most 1 pA (spec row ``tap_leakage``), and it prints the capacitance between the rails at 1 MHz, which equals the 0.058 fF of extracted wiring. The ties themselves are seen by the kit's latch-up rules LU.a and LU.b in signoff's drc check, which places every row cell between TAPs, and by signoff's routed check, which compares each transistor's body and comes with the first routed block.
