magic
tech ihp-sg13g2
timestamp 1797900000
<< nwell >>
rect 0 252 288 543
<< ndiff >>
rect 167 54 190 77
rect 203 54 237 134
rect 11 77 45 157
rect 58 77 96 157
rect 109 77 147 157
rect 160 77 190 134
rect 160 134 183 159
rect 116 157 147 177
rect 160 159 167 177
rect 167 159 221 199
rect 234 159 268 199
<< pdiff >>
rect 11 304 45 404
rect 58 304 96 334
rect 109 304 143 334
rect 164 304 198 354
rect 211 304 245 354
rect 58 334 89 404
<< nmos >>
rect 190 54 203 134
rect 45 77 58 157
rect 96 77 109 157
rect 147 77 160 177
rect 221 159 234 199
<< pmos >>
rect 45 304 58 404
rect 96 304 109 334
rect 198 304 211 354
<< ndiffc >>
rect 214 61 230 77
rect 18 84 34 100
rect 69 84 85 100
rect 120 84 136 100
rect 214 100 230 116
rect 18 126 34 142
rect 69 126 85 142
rect 120 126 136 142
rect 245 171 261 187
<< pdiffc >>
rect 69 311 85 327
rect 120 311 136 327
rect 18 313 34 329
rect 171 321 187 337
rect 222 321 238 337
rect 18 347 34 363
rect 18 381 34 397
<< poly >>
rect 45 28 160 41
rect 190 28 203 54
rect 203 28 246 41
rect 246 28 276 68
rect 45 41 58 77
rect 147 41 160 77
rect 96 59 109 77
rect 190 134 203 152
rect 221 141 234 159
rect 45 157 58 175
rect 96 157 109 304
rect 147 177 160 284
rect 130 184 147 214
rect 221 199 234 236
rect 45 200 96 213
rect 45 213 58 304
rect 204 236 234 266
rect 147 284 211 297
rect 198 297 211 304
rect 96 334 109 343
rect 96 343 126 373
rect 198 354 211 372
rect 45 404 58 422
<< polycont >>
rect 253 45 269 61
rect 137 191 153 207
rect 211 243 227 259
rect 103 350 119 366
<< metal1 >>
rect 0 -22 288 22
rect 120 22 136 147
rect 253 40 275 141
rect 214 56 230 166
rect 157 69 179 225
rect 13 79 35 402
rect 69 79 85 259
rect 214 166 272 192
rect 132 191 157 207
rect 250 192 272 282
rect 211 238 227 243
rect 85 243 227 259
rect 120 259 136 311
rect 211 259 227 264
rect 171 282 272 298
rect 171 298 187 345
rect 69 306 85 482
rect 115 311 141 327
rect 222 316 238 482
rect 103 345 187 371
rect 0 482 288 526
<< labels >>
flabel metal1 157 69 179 225 0 FreeSans 80 0 0 0 CLK
port 1 nsew signal input
flabel metal1 253 40 275 141 0 FreeSans 80 0 0 0 A
port 2 nsew signal input
flabel metal1 13 79 35 402 0 FreeSans 80 0 0 0 X
port 3 nsew signal output
flabel metal1 0 482 288 526 0 FreeSans 80 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 0 -22 288 22 0 FreeSans 80 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 504
string LEFclass CORE
string LEFsite ugant_site
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 288 486
<< end >>
