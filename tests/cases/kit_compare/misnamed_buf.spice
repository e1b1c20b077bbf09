* sg13g2_buf_4 with its output named as an inverter's
.subckt sg13g2_buf_4 Y A VDD VSS
.ends sg13g2_buf_4
