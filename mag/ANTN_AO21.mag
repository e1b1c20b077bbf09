magic
tech ihp-sg13g2
timestamp 1797900000
<< nwell >>
rect 0 252 624 543
<< ndiff >>
rect 11 54 45 214
rect 58 54 96 214
rect 109 54 147 214
rect 160 54 198 214
rect 211 54 249 214
rect 262 54 300 214
rect 313 54 351 214
rect 364 54 387 214
rect 432 54 455 214
rect 468 54 506 214
rect 519 54 557 214
rect 570 54 604 214
rect 387 54 402 154
rect 415 54 432 154
<< pdiff >>
rect 58 330 96 450
rect 109 330 147 450
rect 160 330 198 450
rect 364 330 402 390
rect 415 330 452 390
rect 452 330 459 352
rect 472 330 479 352
rect 479 330 518 370
rect 531 330 565 370
<< nmos >>
rect 45 54 58 214
rect 96 54 109 214
rect 147 54 160 214
rect 198 54 211 214
rect 249 54 262 214
rect 300 54 313 214
rect 351 54 364 214
rect 455 54 468 214
rect 506 54 519 214
rect 557 54 570 214
rect 402 54 415 154
<< pmos >>
rect 96 330 109 450
rect 147 330 160 450
rect 402 330 415 390
rect 459 330 472 352
rect 518 330 531 370
<< ndiffc >>
rect 18 61 34 77
rect 18 95 34 111
rect 69 134 85 150
rect 69 168 85 184
rect 171 134 187 150
rect 171 168 187 184
rect 120 61 136 77
rect 222 61 238 77
rect 324 61 340 77
rect 273 95 289 111
rect 375 95 391 111
rect 426 61 442 77
rect 530 61 546 77
rect 479 134 495 150
rect 479 168 495 184
rect 581 134 597 150
rect 581 168 597 184
<< pdiffc >>
rect 69 337 85 353
rect 69 371 85 387
rect 69 405 85 421
rect 120 337 136 353
rect 120 371 136 387
rect 120 405 136 421
rect 171 337 187 353
rect 171 371 187 387
rect 171 405 187 421
rect 375 345 391 361
rect 426 345 442 361
rect 490 337 506 353
rect 542 337 558 353
<< poly >>
rect 45 36 58 54
rect 96 36 109 54
rect 147 36 160 54
rect 198 36 211 54
rect 249 36 262 54
rect 300 36 313 54
rect 351 36 364 54
rect 455 36 468 54
rect 506 36 519 54
rect 557 36 570 54
rect 402 36 415 54
rect 96 28 211 41
rect 249 28 364 41
rect 455 28 570 41
rect 45 214 58 232
rect 96 214 109 232
rect 147 214 160 232
rect 249 214 262 232
rect 351 214 364 232
rect 557 214 570 232
rect 25 221 58 251
rect 198 214 211 221
rect 198 221 228 251
rect 300 214 313 221
rect 296 221 326 251
rect 506 214 519 228
rect 506 228 536 258
rect 402 154 415 168
rect 394 168 424 198
rect 402 198 415 330
rect 96 290 415 303
rect 455 214 468 232
rect 455 232 472 300
rect 459 300 472 330
rect 96 303 109 330
rect 96 450 109 468
rect 147 303 160 330
rect 147 450 160 468
rect 402 390 415 408
rect 459 352 472 370
rect 518 370 531 388
rect 518 316 531 330
rect 501 286 531 316
rect 531 286 577 299
rect 577 279 607 309
<< polycont >>
rect 32 228 48 244
rect 205 228 221 244
rect 303 228 319 244
rect 513 235 529 251
rect 401 175 417 191
rect 508 293 524 309
rect 584 286 600 302
<< metal1 >>
rect 18 56 34 116
rect 18 95 558 111
rect 115 61 345 77
rect 69 129 85 259
rect 171 129 187 259
rect 69 243 187 259
rect 120 243 136 426
rect 69 332 85 482
rect 171 332 187 482
rect 490 332 506 482
rect 421 22 447 77
rect 525 22 551 77
rect 13 150 35 249
rect 13 223 48 249
rect 205 150 227 249
rect 301 150 323 249
rect 397 150 419 225
rect 445 129 495 225
rect 479 129 495 259
rect 375 243 495 259
rect 375 243 391 366
rect 513 230 558 256
rect 542 95 558 358
rect 426 288 442 366
rect 426 293 524 309
rect 508 288 524 314
rect 581 129 597 302
rect 579 286 605 302
rect 0 -22 624 22
rect 0 482 624 526
<< labels >>
flabel metal1 397 150 419 225 0 FreeSans 80 0 0 0 CLK
port 1 nsew signal input
flabel metal1 205 150 227 249 0 FreeSans 80 0 0 0 A1
port 2 nsew signal input
flabel metal1 301 150 323 249 0 FreeSans 80 0 0 0 A2
port 3 nsew signal input
flabel metal1 13 150 35 249 0 FreeSans 80 0 0 0 B1
port 4 nsew signal input
flabel metal1 445 129 469 225 0 FreeSans 80 0 0 0 Y
port 5 nsew signal output
flabel metal1 0 482 624 526 0 FreeSans 80 0 0 0 VDD
port 6 nsew power bidirectional
flabel metal1 0 -22 624 22 0 FreeSans 80 0 0 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 624 504
string LEFclass CORE
string LEFsite ugant_site
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 624 486
<< end >>
