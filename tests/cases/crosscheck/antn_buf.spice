* ANTN_BUF schematic netlist, a cross-check test case
.SUBCKT ANTN_BUF CLK A Y VDD VSS
*.PININFO CLK:I A:I Y:O VDD:B VSS:B
XPM1N TOP CLK VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNA TOP A AN VSS sg13_lv_nmos w=2.40u l=0.13u ng=2
XNM1N AN CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPM2N BN AN VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
XPM4N Y CLK BN VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XNM2N Y AN VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
XNM3N BN AN VSS VSS sg13_lv_nmos w=2.40u l=0.13u ng=2
XPM3N AN BN VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
.ENDS
