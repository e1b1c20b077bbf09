* CKINV2, extracted by Magic
.subckt CKINV2 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X1 VDD A Y VDD sg13_lv_pmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_hv_nmos ad=0.133p pd=1.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
X3 VSS A Y VSS sg13_lv_nmos ad=0.238p pd=2.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
Cw0 A VDD 3.131e-17
Cw1 A VDD 1.4036e-16
Cw2 A VSS 3.0285e-16
Cw3 A VSS 4.6325e-16
Cw4 A Y 7.693e-17
Cw5 VDD VSS 4.91e-18
Cw6 VDD VSS 2.18e-17
Cw7 VDD VSS 2.3257e-16
Cw8 VDD Y 1.355e-17
Cw9 VDD Y 2.5788e-16
Cw10 VSS Y 4.143e-17
Cw11 VSS Y 1.6318e-16
.ends CKINV2
