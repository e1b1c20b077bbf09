* ANTP_BUF, extracted by Magic
.subckt ANTP_BUF CLK A X VDD VSS
X0 VSS ap bp VSS sg13_lv_nmos ad=0.183p pd=1.38u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X1 foot CLK VSS VSS sg13_lv_nmos ad=0.17p pd=1.42u as=0.183p ps=1.38u w=1u l=0.13u pre_layout=0
X2 ap A foot VSS sg13_lv_nmos ad=0.272p pd=2.28u as=0.17p ps=1.42u w=0.8u l=0.13u pre_layout=0
X3 bp CLK X VSS sg13_lv_nmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X4 ap bp foot VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.17p ps=1.42u w=0.4u l=0.13u pre_layout=0
X5 bp ap VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.1655p ps=1.38u w=0.3u l=0.13u pre_layout=0
X6 VDD CLK ap VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X7 VDD ap X VDD sg13_lv_pmos ad=0.1655p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 A CLK 1.75e-17
Cw1 A VDD 2.86e-18
Cw2 A VSS 7.229e-17
Cw3 A VSS 1.8496e-16
Cw4 A ap 1.768e-16
Cw5 A bp 1.217e-17
Cw6 CLK VDD 5.82e-18
Cw7 CLK VDD 8.745e-17
Cw8 CLK VSS 2.1096e-16
Cw9 CLK VSS 2.6768e-16
Cw10 CLK X 6.59e-18
Cw11 CLK ap 2.5076e-16
Cw12 CLK bp 1.6078e-16
Cw13 CLK foot 2.097e-17
Cw14 VDD VSS 2.51e-18
Cw15 VDD VSS 4.02e-18
Cw16 VDD VSS 2.1719e-16
Cw17 VDD X 1.433e-17
Cw18 VDD X 1.115e-16
Cw19 VDD ap 1.857e-16
Cw20 VDD ap 2.1156e-16
Cw21 VDD bp 4.109e-17
Cw22 VDD bp 4.495e-17
Cw23 VSS X 1.411e-17
Cw24 VSS X 1.3727e-16
Cw25 VSS ap 3.918e-17
Cw26 VSS ap 2.3755e-16
Cw27 VSS bp 9.897e-17
Cw28 VSS bp 1.0509e-16
Cw29 VSS foot 4.35e-18
Cw30 X ap 1.948e-17
Cw31 X bp 2.0019e-16
Cw32 ap bp 3.4639e-16
Cw33 ap foot 9.12e-18
Cw34 bp foot 4.05e-18
.ends ANTP_BUF
