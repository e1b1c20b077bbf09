magic
tech ihp-sg13g2
timestamp 1797900000
<< nwell >>
rect 0 252 528 543
<< ndiff >>
rect 11 77 45 157
rect 58 77 96 157
rect 109 77 147 157
rect 116 54 147 77
rect 116 157 147 214
rect 160 54 183 214
rect 183 82 190 122
rect 168 42 307 57
rect 203 82 241 122
rect 210 122 241 182
rect 254 82 272 182
rect 285 82 308 182
rect 292 54 315 154
rect 328 54 346 154
rect 359 54 393 154
rect 385 191 419 221
rect 432 191 470 221
rect 483 191 517 221
<< pdiff >>
rect 11 328 45 428
rect 58 328 96 358
rect 58 358 89 428
rect 109 328 143 358
rect 164 328 198 378
rect 211 328 245 378
rect 385 283 419 333
rect 432 283 470 333
rect 483 283 517 333
<< nmos >>
rect 45 77 58 157
rect 96 77 109 157
rect 147 54 160 214
rect 190 82 203 122
rect 241 82 254 182
rect 272 82 285 182
rect 315 54 328 154
rect 346 54 359 154
rect 419 191 432 221
rect 470 191 483 221
<< pmos >>
rect 45 328 58 428
rect 96 328 109 358
rect 198 328 211 378
rect 419 283 432 333
rect 470 283 483 333
<< ndiffc >>
rect 18 84 34 100
rect 18 126 34 142
rect 69 84 85 100
rect 69 126 85 142
rect 120 84 136 100
rect 214 89 230 105
rect 370 61 386 77
rect 370 95 386 111
rect 370 129 386 145
rect 392 198 408 214
rect 443 198 459 214
rect 494 198 510 214
<< pdiffc >>
rect 18 335 34 351
rect 18 369 34 385
rect 18 403 34 419
rect 69 335 85 351
rect 120 335 136 351
rect 171 335 187 351
rect 222 345 238 361
rect 392 290 408 306
rect 443 290 459 306
rect 494 290 510 306
<< poly >>
rect 45 28 160 41
rect 45 41 58 77
rect 147 41 160 54
rect 45 157 58 175
rect 96 59 109 77
rect 96 157 109 328
rect 45 200 96 213
rect 45 213 58 328
rect 45 428 58 446
rect 96 358 109 376
rect 96 376 126 406
rect 147 214 160 321
rect 130 221 147 251
rect 160 308 211 321
rect 198 321 211 328
rect 198 378 211 396
rect 190 64 203 82
rect 190 122 203 260
rect 178 260 208 290
rect 241 64 254 82
rect 241 182 254 285
rect 241 285 300 298
rect 287 298 300 375
rect 287 375 487 388
rect 487 369 517 399
rect 272 64 285 82
rect 272 182 285 245
rect 272 245 432 258
rect 285 237 327 267
rect 315 36 328 54
rect 315 154 328 189
rect 306 189 336 219
rect 346 28 359 54
rect 346 154 359 172
rect 359 28 483 41
rect 470 41 483 191
rect 476 90 506 120
rect 470 221 483 283
rect 470 333 483 351
rect 419 173 432 191
rect 419 221 432 245
rect 419 258 432 283
rect 419 333 432 351
<< polycont >>
rect 137 228 153 244
rect 103 383 119 399
rect 185 267 201 283
rect 313 196 329 212
rect 304 244 320 260
rect 483 97 499 113
rect 494 376 510 392
<< metal1 >>
rect 0 -22 528 22
rect 0 482 528 526
rect 13 79 35 424
rect 120 22 136 105
rect 69 79 85 283
rect 69 267 201 283
rect 185 262 201 288
rect 120 267 136 356
rect 109 153 131 244
rect 131 228 158 244
rect 214 84 230 165
rect 214 149 386 165
rect 370 56 386 165
rect 219 149 235 322
rect 171 306 235 322
rect 171 306 187 404
rect 103 378 119 404
rect 103 383 187 399
rect 69 330 85 482
rect 222 340 238 482
rect 308 191 408 217
rect 392 193 408 311
rect 443 22 459 219
rect 443 285 459 482
rect 494 193 510 397
rect 301 237 323 309
rect 483 69 515 141
<< labels >>
flabel metal1 109 153 131 244 0 FreeSans 80 0 0 0 CLK
port 1 nsew signal input
flabel metal1 483 69 515 141 0 FreeSans 80 0 0 0 A
port 2 nsew signal input
flabel metal1 301 237 323 309 0 FreeSans 80 0 0 0 B
port 3 nsew signal input
flabel metal1 13 79 35 424 0 FreeSans 80 0 0 0 X
port 4 nsew signal output
flabel metal1 0 482 528 526 0 FreeSans 80 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -22 528 22 0 FreeSans 80 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 528 504
string LEFclass CORE
string LEFsite ugant_site
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 528 486
<< end >>
