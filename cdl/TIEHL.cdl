* TIEHL tie cell, HI high and LO low
.SUBCKT TIEHL HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
XMP1 HI LO VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XMN1 LO HI VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMN2 LO LO VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
.ENDS
