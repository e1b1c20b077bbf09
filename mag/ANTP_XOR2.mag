magic
tech ihp-sg13g2
timestamp 1797900000
<< nwell >>
rect 0 252 576 543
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
rect 414 77 448 107
rect 461 77 499 107
rect 512 77 556 107
<< pdiff >>
rect 11 328 45 428
rect 58 328 96 358
rect 58 358 89 428
rect 109 328 143 358
rect 164 328 198 378
rect 211 328 245 378
rect 414 283 448 333
rect 461 283 499 333
rect 512 283 556 333
<< nmos >>
rect 45 77 58 157
rect 96 77 109 157
rect 147 54 160 214
rect 190 82 203 122
rect 241 82 254 182
rect 272 82 285 182
rect 315 54 328 154
rect 346 54 359 154
rect 448 77 461 107
rect 499 77 512 107
<< pmos >>
rect 45 328 58 428
rect 96 328 109 358
rect 198 328 211 378
rect 448 283 461 333
rect 499 283 512 333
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
rect 421 84 437 100
rect 472 84 488 100
rect 533 84 549 100
<< pdiffc >>
rect 18 335 34 351
rect 18 369 34 385
rect 18 403 34 419
rect 69 335 85 351
rect 120 335 136 351
rect 171 335 187 351
rect 222 345 238 361
rect 421 290 437 306
rect 472 290 488 306
rect 533 290 549 306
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
rect 287 298 300 369
rect 287 369 526 382
rect 526 363 556 393
rect 272 64 285 82
rect 272 182 285 245
rect 272 245 461 258
rect 345 237 375 267
rect 315 36 328 54
rect 315 154 328 189
rect 306 189 336 219
rect 346 28 359 54
rect 346 154 359 172
rect 359 28 512 41
rect 499 41 512 77
rect 499 107 512 230
rect 492 230 522 260
rect 499 260 512 283
rect 499 333 512 351
rect 448 59 461 77
rect 448 107 461 245
rect 448 258 461 283
rect 448 333 461 351
<< polycont >>
rect 137 228 153 244
rect 103 383 119 399
rect 185 267 201 283
rect 313 196 329 212
rect 352 244 368 260
rect 499 237 515 253
rect 533 370 549 386
<< metal1 >>
rect 0 -22 576 22
rect 0 482 576 526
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
rect 308 191 437 217
rect 421 79 437 311
rect 472 22 488 105
rect 472 285 488 482
rect 533 79 549 391
rect 349 237 371 309
rect 493 195 515 267
<< labels >>
flabel metal1 109 153 131 244 0 FreeSans 80 0 0 0 CLK
port 1 nsew signal input
flabel metal1 493 195 515 267 0 FreeSans 80 0 0 0 A
port 2 nsew signal input
flabel metal1 349 237 371 309 0 FreeSans 80 0 0 0 B
port 3 nsew signal input
flabel metal1 13 79 35 424 0 FreeSans 80 0 0 0 X
port 4 nsew signal output
flabel metal1 0 482 576 526 0 FreeSans 80 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -22 576 22 0 FreeSans 80 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 576 504
string LEFclass CORE
string LEFsite ugant_site
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 576 486
<< end >>
