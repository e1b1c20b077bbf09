magic
tech ihp-sg13g2
timestamp 1797900000
<< nwell >>
rect 0 252 192 543
<< ndiff >>
rect 46 139 80 221
rect 93 139 131 221
rect 144 139 178 221
<< pdiff >>
rect 46 283 80 383
rect 93 283 131 383
rect 144 283 178 383
<< nmos >>
rect 80 139 93 221
rect 131 139 144 221
<< pmos >>
rect 80 283 93 383
rect 131 283 144 383
<< ndiffc >>
rect 53 162 69 178
rect 53 196 69 212
rect 104 162 120 178
rect 104 196 120 212
rect 155 162 171 178
rect 155 196 171 212
<< pdiffc >>
rect 53 291 69 307
rect 53 325 69 341
rect 53 359 69 375
rect 104 291 120 307
rect 104 325 120 341
rect 104 359 120 375
rect 155 291 171 307
rect 155 325 171 341
rect 155 359 171 375
<< poly >>
rect 80 121 93 139
rect 131 121 144 139
rect 80 221 93 237
rect 131 221 144 237
rect 9 237 144 244
rect 9 244 16 260
rect 32 244 144 260
rect 9 260 144 267
rect 80 267 93 283
rect 131 267 144 283
rect 80 383 93 401
rect 131 383 144 401
<< polycont >>
rect 16 244 32 260
<< metal1 >>
rect 0 -22 192 22
rect 53 22 69 217
rect 155 22 171 217
rect 13 40 35 270
rect 104 157 131 380
rect 53 286 69 482
rect 155 286 171 482
rect 0 482 192 526
<< labels >>
flabel metal1 13 40 35 270 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 104 157 131 380 0 FreeSans 80 0 0 0 Y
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
