* sg13g2_inv_2 netlist stand-in
.subckt sg13g2_inv_2 Y A VDD VSS
.ends sg13g2_inv_2
