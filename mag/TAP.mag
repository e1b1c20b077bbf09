magic
tech ihp-sg13g2
timestamp 1797900000
<< nwell >>
rect -24 252 72 543
<< psubdiff >>
rect 0 -21 16 21
rect 32 -21 48 21
rect 16 -21 32 -8
rect 16 8 32 21
<< nsubdiff >>
rect 0 489 16 519
rect 32 489 48 519
rect 16 489 32 496
rect 16 512 32 519
<< psubdiffcont >>
rect 16 -8 32 8
<< nsubdiffcont >>
rect 16 496 32 512
<< metal1 >>
rect 0 -22 48 22
rect 0 482 48 526
<< labels >>
flabel metal1 0 -22 48 22 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
flabel metal1 0 482 48 526 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 48 504
string LEFclass CORE
string LEFsite ugant_site
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 48 486
<< end >>
