* CKBUF4 in the kit buffer's port order
.subckt CKBUF4 X A VDD VSS
.ends CKBUF4
