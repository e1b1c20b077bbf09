magic
tech ihp-sg13g2
timestamp 1797900000
<< nwell >>
rect 0 252 1008 543
<< ndiff >>
rect 46 128 80 221
rect 93 128 131 221
rect 144 128 182 221
rect 195 128 233 221
rect 246 128 284 221
rect 297 128 335 221
rect 348 128 386 221
rect 399 128 437 221
rect 450 128 488 221
rect 501 128 539 221
rect 552 128 590 221
rect 603 128 641 221
rect 654 128 692 221
rect 705 128 743 221
rect 756 128 794 221
rect 807 128 845 221
rect 858 128 896 221
rect 909 128 947 221
rect 960 128 994 221
<< pdiff >>
rect 46 283 80 443
rect 93 283 131 443
rect 144 283 182 443
rect 195 283 233 443
rect 246 283 284 443
rect 297 283 335 443
rect 348 283 386 443
rect 399 283 437 443
rect 450 283 488 443
rect 501 283 539 443
rect 552 283 590 443
rect 603 283 641 443
rect 654 283 692 443
rect 705 283 743 443
rect 756 283 794 443
rect 807 283 845 443
rect 858 283 896 443
rect 909 283 947 443
rect 960 283 994 443
<< nmos >>
rect 80 128 93 221
rect 131 128 144 221
rect 182 128 195 221
rect 233 128 246 221
rect 284 128 297 221
rect 335 128 348 221
rect 386 128 399 221
rect 437 128 450 221
rect 488 128 501 221
rect 539 128 552 221
rect 590 128 603 221
rect 641 128 654 221
rect 692 128 705 221
rect 743 128 756 221
rect 794 128 807 221
rect 845 128 858 221
rect 896 128 909 221
rect 947 128 960 221
<< pmos >>
rect 80 283 93 443
rect 131 283 144 443
rect 182 283 195 443
rect 233 283 246 443
rect 284 283 297 443
rect 335 283 348 443
rect 386 283 399 443
rect 437 283 450 443
rect 488 283 501 443
rect 539 283 552 443
rect 590 283 603 443
rect 641 283 654 443
rect 692 283 705 443
rect 743 283 756 443
rect 794 283 807 443
rect 845 283 858 443
rect 896 283 909 443
rect 947 283 960 443
<< ndiffc >>
rect 53 138 69 154
rect 104 138 120 154
rect 104 196 120 212
rect 155 138 171 154
rect 155 196 171 212
rect 206 138 222 154
rect 206 196 222 212
rect 257 138 273 154
rect 257 196 273 212
rect 308 138 324 154
rect 308 196 324 212
rect 359 138 375 154
rect 359 196 375 212
rect 410 138 426 154
rect 410 196 426 212
rect 461 138 477 154
rect 461 196 477 212
rect 512 138 528 154
rect 512 196 528 212
rect 563 138 579 154
rect 563 196 579 212
rect 614 138 630 154
rect 614 196 630 212
rect 665 138 681 154
rect 665 196 681 212
rect 716 138 732 154
rect 716 196 732 212
rect 767 138 783 154
rect 767 196 783 212
rect 818 138 834 154
rect 818 196 834 212
rect 869 138 885 154
rect 869 196 885 212
rect 920 138 936 154
rect 920 196 936 212
rect 971 138 987 154
rect 971 196 987 212
<< pdiffc >>
rect 53 338 69 354
rect 53 372 69 388
rect 53 406 69 422
rect 104 304 120 320
rect 104 338 120 354
rect 104 372 120 388
rect 104 406 120 422
rect 155 304 171 320
rect 155 338 171 354
rect 155 372 171 388
rect 155 406 171 422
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
rect 359 304 375 320
rect 359 338 375 354
rect 359 372 375 388
rect 359 406 375 422
rect 410 304 426 320
rect 410 338 426 354
rect 410 372 426 388
rect 410 406 426 422
rect 461 304 477 320
rect 461 338 477 354
rect 461 372 477 388
rect 461 406 477 422
rect 512 304 528 320
rect 512 338 528 354
rect 512 372 528 388
rect 512 406 528 422
rect 563 304 579 320
rect 563 338 579 354
rect 563 372 579 388
rect 563 406 579 422
rect 614 304 630 320
rect 614 338 630 354
rect 614 372 630 388
rect 614 406 630 422
rect 665 304 681 320
rect 665 338 681 354
rect 665 372 681 388
rect 665 406 681 422
rect 716 304 732 320
rect 716 338 732 354
rect 716 372 732 388
rect 716 406 732 422
rect 767 304 783 320
rect 767 338 783 354
rect 767 372 783 388
rect 767 406 783 422
rect 818 304 834 320
rect 818 338 834 354
rect 818 372 834 388
rect 818 406 834 422
rect 869 304 885 320
rect 869 338 885 354
rect 869 372 885 388
rect 869 406 885 422
rect 920 304 936 320
rect 920 338 936 354
rect 920 372 936 388
rect 920 406 936 422
rect 971 304 987 320
rect 971 338 987 354
rect 971 372 987 388
rect 971 406 987 422
<< poly >>
rect 80 110 93 128
rect 131 110 144 128
rect 182 110 195 128
rect 233 110 246 128
rect 284 110 297 128
rect 335 110 348 128
rect 386 110 399 128
rect 437 110 450 128
rect 488 110 501 128
rect 539 110 552 128
rect 590 110 603 128
rect 641 110 654 128
rect 692 110 705 128
rect 743 110 756 128
rect 794 110 807 128
rect 845 110 858 128
rect 896 110 909 128
rect 947 110 960 128
rect 80 221 93 237
rect 131 221 144 237
rect 182 221 195 237
rect 233 221 246 237
rect 284 221 297 237
rect 335 221 348 237
rect 386 221 399 237
rect 437 221 450 237
rect 488 221 501 237
rect 539 221 552 237
rect 590 221 603 237
rect 641 221 654 237
rect 692 221 705 237
rect 743 221 756 237
rect 794 221 807 237
rect 845 221 858 237
rect 896 221 909 237
rect 947 221 960 237
rect 9 237 348 244
rect 9 244 16 260
rect 32 244 348 260
rect 9 260 348 267
rect 366 237 960 244
rect 366 244 373 260
rect 389 244 960 260
rect 366 260 960 267
rect 80 267 93 283
rect 131 267 144 283
rect 182 267 195 283
rect 233 267 246 283
rect 284 267 297 283
rect 335 267 348 283
rect 386 267 399 283
rect 437 267 450 283
rect 488 267 501 283
rect 539 267 552 283
rect 590 267 603 283
rect 641 267 654 283
rect 692 267 705 283
rect 743 267 756 283
rect 794 267 807 283
rect 845 267 858 283
rect 896 267 909 283
rect 947 267 960 283
rect 80 443 93 461
rect 131 443 144 461
rect 182 443 195 461
rect 233 443 246 461
rect 284 443 297 461
rect 335 443 348 461
rect 386 443 399 461
rect 437 443 450 461
rect 488 443 501 461
rect 539 443 552 461
rect 590 443 603 461
rect 641 443 654 461
rect 692 443 705 461
rect 743 443 756 461
rect 794 443 807 461
rect 845 443 858 461
rect 896 443 909 461
rect 947 443 960 461
<< polycont >>
rect 16 244 32 260
rect 373 244 389 260
<< metal1 >>
rect 0 -22 1008 22
rect 53 22 69 159
rect 155 22 171 217
rect 257 22 273 217
rect 359 22 375 217
rect 461 22 477 217
rect 563 22 579 217
rect 665 22 681 217
rect 767 22 783 217
rect 869 22 885 217
rect 971 22 987 217
rect 13 195 35 309
rect 104 133 120 239
rect 206 133 222 239
rect 308 133 324 239
rect 104 239 389 265
rect 104 265 120 427
rect 206 265 222 427
rect 308 265 324 427
rect 410 133 426 239
rect 512 133 528 239
rect 614 133 630 239
rect 716 133 732 239
rect 818 133 834 239
rect 920 133 936 239
rect 410 239 936 265
rect 410 265 426 427
rect 512 265 528 427
rect 614 265 630 427
rect 716 265 732 427
rect 818 265 834 427
rect 920 265 936 427
rect 53 333 69 482
rect 155 299 171 482
rect 257 299 273 482
rect 359 299 375 482
rect 461 299 477 482
rect 563 299 579 482
rect 665 299 681 482
rect 767 299 783 482
rect 869 299 885 482
rect 971 299 987 482
rect 0 482 1008 526
<< labels >>
flabel metal1 13 195 35 309 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 410 239 936 265 0 FreeSans 80 0 0 0 X
port 2 nsew signal output
flabel metal1 0 482 1008 526 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -22 1008 22 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1008 504
string LEFclass CORE
string LEFsite ugant_site
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 1008 486
<< end >>
