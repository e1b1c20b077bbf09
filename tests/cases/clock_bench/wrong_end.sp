* One clock cell, a section ended by another name
vdd vdd 0 {vdd}

* begin ckinv2
xckinv2_dut ckinv2_a ckinv2_y vdd vss CKINV2
* end ckinv8

.control
op
* begin ckinv2
print ckinv2_drive_error_pct
* end ckinv2
.endc
.end
