magic
tech ihp-sg13g2
timestamp 1797900000
<< nwell >>
rect 0 252 384 543
<< ndiff >>
rect 11 77 45 157
rect 58 77 96 157
rect 109 77 147 157
rect 116 54 147 77
rect 116 157 147 214
rect 160 54 183 214
rect 183 82 190 122
rect 168 42 277 57
rect 203 82 241 122
rect 210 122 241 142
rect 254 82 284 142
rect 261 54 284 82
rect 261 142 284 174
rect 297 54 315 174
rect 328 54 362 174
<< pdiff >>
rect 11 328 45 428
rect 58 328 96 358
rect 58 358 89 428
rect 109 328 143 358
rect 164 328 198 378
rect 211 328 245 378
<< nmos >>
rect 45 77 58 157
rect 96 77 109 157
rect 147 54 160 214
rect 190 82 203 122
rect 241 82 254 142
rect 284 54 297 174
rect 315 54 328 174
<< pmos >>
rect 45 328 58 428
rect 96 328 109 358
rect 198 328 211 378
<< ndiffc >>
rect 18 84 34 100
rect 18 126 34 142
rect 69 84 85 100
rect 69 126 85 142
rect 120 84 136 100
rect 214 89 230 105
rect 339 61 355 77
rect 339 95 355 111
rect 339 129 355 145
<< pdiffc >>
rect 18 335 34 351
rect 18 369 34 385
rect 18 403 34 419
rect 69 335 85 351
rect 120 335 136 351
rect 171 335 187 351
rect 222 345 238 361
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
rect 241 142 254 277
rect 241 277 279 307
rect 284 36 297 54
rect 284 174 297 259
rect 297 229 327 259
rect 315 36 328 54
rect 315 174 328 181
rect 315 181 375 211
<< polycont >>
rect 137 228 153 244
rect 103 383 119 399
rect 185 267 201 283
rect 256 284 272 300
rect 304 236 320 252
rect 352 188 368 204
<< metal1 >>
rect 0 -22 384 22
rect 0 482 384 526
rect 13 79 35 424
rect 120 22 136 105
rect 69 79 85 283
rect 69 267 201 283
rect 185 262 201 288
rect 120 267 136 356
rect 109 153 131 244
rect 131 228 158 244
rect 214 84 230 165
rect 214 149 355 165
rect 339 56 355 165
rect 219 149 235 322
rect 171 306 235 322
rect 171 306 187 404
rect 103 378 119 404
rect 103 383 187 399
rect 69 330 85 482
rect 222 340 238 482
rect 253 237 275 309
rect 301 195 323 267
rect 349 183 371 267
<< labels >>
flabel metal1 109 153 131 244 0 FreeSans 80 0 0 0 CLK
port 1 nsew signal input
flabel metal1 349 183 371 267 0 FreeSans 80 0 0 0 A1
port 2 nsew signal input
flabel metal1 301 195 323 267 0 FreeSans 80 0 0 0 A2
port 3 nsew signal input
flabel metal1 253 237 275 309 0 FreeSans 80 0 0 0 B1
port 4 nsew signal input
flabel metal1 13 79 35 424 0 FreeSans 80 0 0 0 X
port 5 nsew signal output
flabel metal1 0 482 384 526 0 FreeSans 80 0 0 0 VDD
port 6 nsew power bidirectional
flabel metal1 0 -22 384 22 0 FreeSans 80 0 0 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 504
string LEFclass CORE
string LEFsite ugant_site
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 384 486
<< end >>
