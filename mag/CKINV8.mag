magic
tech ihp-sg13g2
timestamp 1797900000
<< nwell >>
rect 0 252 336 543
<< ndiff >>
rect 12 93 46 221
rect 59 93 97 221
rect 110 93 148 221
rect 161 93 199 221
rect 212 93 250 221
rect 263 93 297 221
<< pdiff >>
rect 12 283 46 441
rect 59 283 97 441
rect 110 283 148 441
rect 161 283 199 441
rect 212 283 250 441
rect 263 283 297 441
<< nmos >>
rect 46 93 59 221
rect 97 93 110 221
rect 148 93 161 221
rect 199 93 212 221
rect 250 93 263 221
<< pmos >>
rect 46 283 59 441
rect 97 283 110 441
rect 148 283 161 441
rect 199 283 212 441
rect 250 283 263 441
<< ndiffc >>
rect 19 100 35 116
rect 19 156 35 172
rect 70 100 86 116
rect 70 149 86 165
rect 70 198 86 214
rect 121 100 137 116
rect 121 149 137 165
rect 121 198 137 214
rect 172 100 188 116
rect 172 149 188 165
rect 172 198 188 214
rect 223 100 239 116
rect 223 149 239 165
rect 223 198 239 214
rect 274 100 290 116
rect 274 149 290 165
rect 274 198 290 214
<< pdiffc >>
rect 19 290 35 306
rect 19 334 35 350
rect 19 379 35 395
rect 19 418 35 434
rect 70 290 86 306
rect 70 334 86 350
rect 70 379 86 395
rect 70 418 86 434
rect 121 290 137 306
rect 121 334 137 350
rect 121 379 137 395
rect 121 418 137 434
rect 172 290 188 306
rect 172 334 188 350
rect 172 379 188 395
rect 172 418 188 434
rect 223 290 239 306
rect 223 334 239 350
rect 223 379 239 395
rect 223 418 239 434
rect 274 290 290 306
rect 274 334 290 350
rect 274 379 290 395
rect 274 418 290 434
<< poly >>
rect 46 75 59 93
rect 97 75 110 93
rect 148 75 161 93
rect 199 75 212 93
rect 250 75 263 93
rect 46 221 59 237
rect 97 221 110 237
rect 148 221 161 237
rect 199 221 212 237
rect 250 221 263 237
rect 9 237 263 244
rect 9 244 16 260
rect 32 244 263 260
rect 9 260 263 267
rect 46 267 59 283
rect 97 267 110 283
rect 148 267 161 283
rect 199 267 212 283
rect 250 267 263 283
rect 46 441 59 459
rect 97 441 110 459
rect 148 441 161 459
rect 199 441 212 459
rect 250 441 263 459
<< polycont >>
rect 16 244 32 260
<< metal1 >>
rect 0 -22 336 22
rect 19 22 35 177
rect 121 22 137 219
rect 223 22 239 219
rect 13 195 35 267
rect 70 95 86 439
rect 172 95 188 439
rect 274 95 290 439
rect 70 240 290 264
rect 19 285 35 482
rect 121 285 137 482
rect 223 285 239 482
rect 0 482 336 526
<< labels >>
flabel metal1 13 195 35 267 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 172 95 188 439 0 FreeSans 80 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 482 336 526 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -22 336 22 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 336 504
string LEFclass CORE
string LEFsite ugant_site
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 336 486
<< end >>
