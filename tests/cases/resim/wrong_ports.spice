* ANTN_AO21 with its clock after the data pins
.subckt ANTN_AO21 A1 A2 B1 CLK Y VDD VSS
.ends ANTN_AO21
