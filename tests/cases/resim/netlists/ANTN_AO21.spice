* ANTN_AO21 ports only
.subckt ANTN_AO21 CLK A1 A2 B1 Y VDD VSS
.ends ANTN_AO21
