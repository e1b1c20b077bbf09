* CKINV8 clock inverter, drive 8
.SUBCKT CKINV8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN1 Y A VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=1
XMN2 Y A VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=1
XMN3 Y A VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=1
XMN4 Y A VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=1
XMN5 Y A VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1.58u l=0.13u ng=1
XMP2 Y A VDD VDD sg13_lv_pmos w=1.58u l=0.13u ng=1
XMP3 Y A VDD VDD sg13_lv_pmos w=1.58u l=0.13u ng=1
XMP4 Y A VDD VDD sg13_lv_pmos w=1.58u l=0.13u ng=1
XMP5 Y A VDD VDD sg13_lv_pmos w=1.58u l=0.13u ng=1
.ENDS
