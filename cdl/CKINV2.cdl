* CKINV2 clock inverter, drive 2
.SUBCKT CKINV2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN1 Y A VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XMN2 Y A VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XMP2 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ENDS
