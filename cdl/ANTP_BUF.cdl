* ANTP_BUF ANT stage, evaluates while CLK is high
.SUBCKT ANTP_BUF CLK A X VDD VSS
*.PININFO CLK:I A:I X:O VDD:B VSS:B
XPM1P AP CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XNA AP A FOOT VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XNM1P FOOT CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNM3P AP BP FOOT VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPM2P X AP VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XPM3P BP AP VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNM4P X CLK BP VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XNM2P BP AP VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
.ENDS
