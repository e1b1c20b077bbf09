magic
tech ihp-sg13g2
timestamp 1797900000
<< nwell >>
rect 0 252 384 543
<< ndiff >>
rect 46 151 80 221
rect 93 151 131 221
rect 144 151 182 221
rect 159 128 182 151
rect 195 128 233 221
rect 246 128 284 221
rect 297 128 331 221
<< pdiff >>
rect 46 283 80 403
rect 93 283 131 403
rect 144 283 182 403
rect 159 403 182 443
rect 195 283 233 443
rect 246 283 284 443
rect 297 283 331 443
<< nmos >>
rect 80 151 93 221
rect 131 151 144 221
rect 182 128 195 221
rect 233 128 246 221
rect 284 128 297 221
<< pmos >>
rect 80 283 93 403
rect 131 283 144 403
rect 182 283 195 443
rect 233 283 246 443
rect 284 283 297 443
<< ndiffc >>
rect 53 162 69 178
rect 53 196 69 212
rect 104 162 120 178
rect 104 196 120 212
rect 155 162 171 178
rect 155 196 171 212
rect 206 138 222 154
rect 206 196 222 212
rect 257 138 273 154
rect 257 196 273 212
rect 308 138 324 154
rect 308 196 324 212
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
rect 206 304 222 320
rect 206 338 222 354
rect 206 372 222 388
rect 206 406 222 422
rect 257 304 273 320
rect 257 338 273 354
rect 257 372 273 388
rect 257 406 273 422
rect 308 304 324 320
rect 308 338 324 354
rect 308 372 324 388
rect 308 406 324 422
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
rect 182 110 195 128
rect 233 110 246 128
rect 284 110 297 128
rect 182 221 195 237
rect 233 221 246 237
rect 284 221 297 237
rect 162 237 297 244
rect 162 244 169 260
rect 185 244 297 260
rect 162 260 297 267
rect 182 267 195 283
rect 233 267 246 283
rect 284 267 297 283
rect 182 443 195 461
rect 233 443 246 461
rect 284 443 297 461
<< polycont >>
rect 16 244 32 260
rect 169 244 185 260
<< metal1 >>
rect 0 -22 384 22
rect 53 22 69 217
rect 155 22 171 217
rect 257 22 273 217
rect 13 40 35 270
rect 104 157 120 239
rect 104 239 185 265
rect 104 265 120 393
rect 204 133 227 239
rect 204 239 324 265
rect 204 265 227 427
rect 301 133 324 239
rect 301 265 324 427
rect 53 299 69 482
rect 155 299 171 482
rect 257 299 273 482
rect 0 482 384 526
<< labels >>
flabel metal1 13 40 35 270 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 204 239 324 265 0 FreeSans 80 0 0 0 X
port 2 nsew signal output
flabel metal1 0 482 384 526 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -22 384 22 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 504
string LEFclass CORE
string LEFsite ugant_site
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 384 486
<< end >>
