* CKBUF16 clock buffer, drive 16
.SUBCKT CKBUF16 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
XMNA1 AN A VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNA2 AN A VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNA3 AN A VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNA4 AN A VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNA5 AN A VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNA6 AN A VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMPA1 AN A VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPA2 AN A VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPA3 AN A VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPA4 AN A VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPA5 AN A VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPA6 AN A VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMNX1 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNX2 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNX3 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNX4 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNX5 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNX6 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNX7 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNX8 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNX9 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNX10 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNX11 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMNX12 X AN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XMPX1 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPX2 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPX3 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPX4 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPX5 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPX6 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPX7 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPX8 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPX9 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPX10 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPX11 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XMPX12 X AN VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
.ENDS
