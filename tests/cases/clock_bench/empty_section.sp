* One clock cell, a section with no line
vdd vdd 0 {vdd}

* begin ckinv2
* end ckinv2

.control
op
.endc
.end
