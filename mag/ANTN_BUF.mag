magic
tech ihp-sg13g2
timestamp 1797900000
<< nwell >>
rect 0 252 384 543
<< ndiff >>
rect 12 54 46 174
rect 59 54 97 174
rect 110 54 133 174
rect 133 54 148 154
rect 161 54 179 154
rect 179 54 202 174
rect 215 54 253 174
rect 266 54 289 174
rect 289 54 304 124
rect 317 54 351 124
<< pdiff >>
rect 12 296 46 456
rect 59 296 93 456
rect 114 416 148 456
rect 161 416 195 456
rect 195 420 202 442
rect 215 420 227 442
rect 227 283 254 442
rect 254 283 261 403
rect 274 283 308 403
<< nmos >>
rect 46 54 59 174
rect 97 54 110 174
rect 148 54 161 154
rect 202 54 215 174
rect 253 54 266 174
rect 304 54 317 124
<< pmos >>
rect 46 296 59 456
rect 148 416 161 456
rect 202 420 215 442
rect 261 283 274 403
<< ndiffc >>
rect 19 61 35 77
rect 70 151 86 167
rect 121 61 137 77
rect 121 95 137 111
rect 121 129 137 145
rect 172 61 188 77
rect 172 95 188 111
rect 172 129 188 145
rect 226 61 242 77
rect 226 95 242 111
rect 226 129 242 145
rect 277 61 293 77
rect 277 95 293 111
rect 328 61 344 77
rect 328 95 344 111
<< pdiffc >>
rect 19 331 35 347
rect 19 365 35 381
rect 19 399 35 415
rect 19 433 35 449
rect 70 331 86 347
rect 70 365 86 381
rect 70 399 86 415
rect 70 433 86 449
rect 121 430 137 446
rect 172 430 188 446
rect 234 290 250 306
rect 234 324 250 340
rect 285 290 301 306
rect 285 324 301 340
rect 285 358 301 374
<< poly >>
rect 46 36 59 54
rect 97 36 110 54
rect 148 36 161 54
rect 202 36 215 54
rect 253 36 266 54
rect 304 36 317 54
rect 46 174 59 182
rect 97 174 110 182
rect 9 182 39 189
rect 9 189 16 205
rect 32 189 39 205
rect 9 205 39 212
rect 39 182 110 198
rect 148 154 161 250
rect 161 229 175 237
rect 175 229 205 236
rect 175 236 182 252
rect 198 236 205 252
rect 175 252 205 259
rect 46 237 175 250
rect 205 237 274 250
rect 46 250 59 296
rect 46 456 59 474
rect 261 250 274 283
rect 261 403 274 421
rect 202 174 215 182
rect 253 174 266 182
rect 304 124 317 182
rect 179 181 209 188
rect 179 188 186 204
rect 202 188 209 204
rect 179 204 209 211
rect 209 182 317 195
rect 148 340 161 416
rect 148 456 161 474
rect 161 340 190 353
rect 190 330 220 337
rect 190 337 197 353
rect 213 337 220 353
rect 190 353 220 360
rect 190 379 220 386
rect 190 386 197 402
rect 213 386 220 402
rect 190 402 220 409
rect 202 409 215 420
rect 202 442 215 460
<< polycont >>
rect 16 189 32 205
rect 182 236 198 252
rect 186 188 202 204
rect 197 337 213 353
rect 197 386 213 402
<< metal1 >>
rect 0 -22 384 22
rect 14 61 142 77
rect 13 153 35 225
rect 70 146 86 172
rect 53 156 86 172
rect 53 156 69 259
rect 19 243 69 259
rect 19 243 35 454
rect 121 61 137 150
rect 121 134 154 150
rect 138 134 154 260
rect 138 188 207 204
rect 121 244 154 260
rect 121 244 137 451
rect 137 386 218 402
rect 172 22 188 150
rect 157 278 179 351
rect 172 231 203 294
rect 226 56 242 150
rect 226 134 259 150
rect 243 134 259 300
rect 226 285 250 345
rect 197 332 242 358
rect 277 22 293 116
rect 323 56 371 116
rect 349 116 371 285
rect 285 285 371 307
rect 285 307 301 379
rect 70 277 86 482
rect 70 277 103 293
rect 87 190 103 293
rect 172 425 188 482
rect 0 482 384 526
<< labels >>
flabel metal1 157 278 179 351 0 FreeSans 80 0 0 0 CLK
port 1 nsew signal input
flabel metal1 13 153 35 225 0 FreeSans 80 0 0 0 A
port 2 nsew signal input
flabel metal1 349 116 371 285 0 FreeSans 80 0 0 0 Y
port 3 nsew signal output
flabel metal1 0 482 384 526 0 FreeSans 80 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 0 -22 384 22 0 FreeSans 80 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 504
string LEFclass CORE
string LEFsite ugant_site
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 384 486
<< end >>
