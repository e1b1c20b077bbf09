* One clock cell, a section inside another
vdd vdd 0 {vdd}

* begin ckinv2
xckinv2_dut ckinv2_a ckinv2_y vdd vss CKINV2
* begin ckinv8
xckinv8_dut ckinv8_a ckinv8_y vdd vss CKINV8
* end ckinv8
* end ckinv2

.control
op
* begin ckinv2
print ckinv2_drive_error_pct
* end ckinv2
.endc
.end
