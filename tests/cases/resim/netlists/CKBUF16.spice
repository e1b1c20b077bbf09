* CKBUF16 ports only
.subckt CKBUF16 A X VDD VSS
.ends CKBUF16
