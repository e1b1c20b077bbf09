* CKINV2 netlist stand-in
.subckt CKINV2 A Y VDD VSS
.ends CKINV2
