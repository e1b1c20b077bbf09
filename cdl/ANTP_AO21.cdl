* ANTP_AO21 ANT stage, X takes B1 | (A1 & A2) while CLK is high
.SUBCKT ANTP_AO21 CLK A1 A2 B1 X VDD VSS
*.PININFO CLK:I A1:I A2:I B1:I X:O VDD:B VSS:B
XPM1P AP CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XNA1 AP A1 MID VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XNA2 MID A2 FOOT VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XNB1 AP B1 FOOT VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNM1P FOOT CLK VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1
XNM3P AP BP FOOT VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPM2P X AP VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XPM3P BP AP VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNM4P X CLK BP VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XNM2P BP AP VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
.ENDS
