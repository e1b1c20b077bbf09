magic
tech ihp-sg13g2
timestamp 1797900000
<< nwell >>
rect 0 252 192 543
<< ndiff >>
rect 46 151 80 221
rect 93 151 131 221
rect 144 151 178 221
<< pdiff >>
rect 46 283 80 403
rect 93 283 131 403
rect 144 283 178 403
<< nmos >>
rect 80 151 93 221
rect 131 151 144 221
<< pmos >>
rect 80 283 93 403
rect 131 283 144 403
<< ndiffc >>
rect 53 162 69 178
rect 53 196 69 212
rect 104 162 120 178
rect 104 196 120 212
rect 155 162 171 178
rect 155 196 171 212
<< pdiffc >>
rect 53 304 69 320
rect 53 338 69 354
rect 53 372 69 388
rect 104 304 120 320
rect 104 338 120 354
rect 104 372 120 388
rect 155 304 171 320
rect 155 338 171 354
rect 155 372 171 388
<< poly >>
rect 80 133 93 151
rect 131 133 144 151
rect 80 221 93 237
rect 131 221 144 237
rect 9 237 144 244
rect 9 244 16 260
rect 32 244 144 260
rect 9 260 144 267
rect 80 267 93 283
rect 131 267 144 283
rect 80 403 93 421
rect 131 403 144 421
<< polycont >>
rect 16 244 32 260
<< metal1 >>
rect 0 -22 192 22
rect 53 22 69 217
rect 155 22 171 217
rect 13 40 35 270
rect 104 157 131 393
rect 53 299 69 482
rect 155 299 171 482
rect 0 482 192 526
<< labels >>
flabel metal1 13 40 35 270 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 104 157 131 393 0 FreeSans 80 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 482 192 526 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -22 192 22 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 504
string LEFclass CORE
string LEFsite ugant_site
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 192 486
<< end >>
