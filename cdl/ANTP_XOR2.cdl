* ANTP_XOR2 ANT stage, X takes A ^ B while CLK is high
.SUBCKT ANTP_XOR2 CLK A B X VDD VSS
*.PININFO CLK:I A:I B:I X:O VDD:B VSS:B
XPIA A_N A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XNIA A_N A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPIB B_N B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XNIB B_N B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPM1P AP CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XNA AP A S1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNBN S1 B_N FOOT VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNAN AP A_N S2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNB S2 B FOOT VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNM1P FOOT CLK VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1
XNM3P AP BP FOOT VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPM2P X AP VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XPM3P BP AP VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNM4P X CLK BP VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XNM2P BP AP VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
.ENDS
