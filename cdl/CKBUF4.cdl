* CKBUF4 clock buffer, drive 4
.SUBCKT CKBUF4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
XMNA1 AN A VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
XMNA2 AN A VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
XMPA1 AN A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XMPA2 AN A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XMNX1 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNX2 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNX3 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMPX1 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPX2 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPX3 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
.ENDS
