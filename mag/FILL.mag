magic
tech ihp-sg13g2
timestamp 1797900000
<< nwell >>
rect 0 252 48 543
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
string LEFclass CORE SPACER
string LEFsite ugant_site
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 48 486
<< end >>
