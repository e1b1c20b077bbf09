* sg13g2_buf_4 with the input given twice
.subckt sg13g2_buf_4 X A A VSS
.ends sg13g2_buf_4
