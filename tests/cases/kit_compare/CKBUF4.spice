* CKBUF4 ports, in the order of a ugant buffer row
.subckt CKBUF4 A X VDD VSS
.ends CKBUF4
