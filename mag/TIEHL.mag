magic
tech ihp-sg13g2
timestamp 1797900000
<< nwell >>
rect 0 252 144 543
<< ndiff >>
rect 12 54 46 114
rect 59 54 93 114
rect 12 175 46 215
rect 59 175 93 215
<< pdiff >>
rect 51 283 85 403
rect 98 283 132 403
<< nmos >>
rect 46 54 59 114
rect 46 175 59 215
<< pmos >>
rect 85 283 98 403
<< ndiffc >>
rect 19 76 35 92
rect 70 76 86 92
rect 19 187 35 203
rect 70 187 86 203
<< pdiffc >>
rect 58 304 74 320
rect 58 338 74 354
rect 58 372 74 388
rect 109 304 125 320
rect 109 338 125 354
rect 109 372 125 388
<< poly >>
rect 46 36 59 54
rect 46 114 59 121
rect 46 121 104 134
rect 104 118 134 125
rect 104 125 111 141
rect 127 125 134 141
rect 104 141 134 148
rect 46 157 59 175
rect 46 215 59 237
rect 46 237 98 244
rect 46 244 70 260
rect 86 244 98 260
rect 46 260 98 267
rect 85 267 98 283
rect 85 403 98 421
<< polycont >>
rect 111 125 127 141
rect 70 244 86 260
<< metal1 >>
rect 0 -22 144 22
rect 16 22 38 208
rect 61 66 89 270
rect 107 120 131 393
rect 55 299 77 482
rect 0 482 144 526
<< labels >>
flabel metal1 107 120 131 393 0 FreeSans 80 0 0 0 HI
port 1 nsew signal output
flabel metal1 61 66 89 270 0 FreeSans 80 0 0 0 LO
port 2 nsew signal output
flabel metal1 0 482 144 526 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -22 144 22 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 144 504
string LEFclass CORE
string LEFsite ugant_site
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 144 486
<< end >>
