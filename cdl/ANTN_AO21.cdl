* ANTN_AO21 ANT stage, Y takes !(B1 | (A1 & A2)) while CLK is low
.SUBCKT ANTN_AO21 CLK A1 A2 B1 Y VDD VSS
*.PININFO CLK:I A1:I A2:I B1:I Y:O VDD:B VSS:B
XPM1N TOP CLK VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2
XNB1 TOP B1 AN VSS sg13_lv_nmos w=1.60u l=0.13u ng=1
XNA1 TOP A1 MID VSS sg13_lv_nmos w=4.80u l=0.13u ng=3
XNA2 MID A2 AN VSS sg13_lv_nmos w=4.80u l=0.13u ng=3
XNM1N AN CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPM2N BN AN VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
XPM4N Y CLK BN VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNM2N Y AN VSS VSS sg13_lv_nmos w=3.20u l=0.13u ng=2
XNM3N BN AN VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1
XPM3N AN BN VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
.ENDS
