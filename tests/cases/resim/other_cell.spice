* ANTN_BUF in place of ANTN_AO21
.subckt ANTN_BUF CLK A Y VDD VSS
.ends ANTN_BUF
