* CKINV2 in the kit inverter's port order
.subckt CKINV2 Y A VDD VSS
.ends CKINV2
