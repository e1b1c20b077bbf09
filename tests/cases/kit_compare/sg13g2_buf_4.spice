* sg13g2_buf_4 ports, output first
.subckt sg13g2_buf_4 X A VDD VSS
.ends sg13g2_buf_4
