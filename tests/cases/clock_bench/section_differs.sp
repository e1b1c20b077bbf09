* One clock cell
vdd vdd 0 {vdd}

* begin ckinv2
xckinv2_dut ckinv2_a ckinv2_y vdd vss CKINV2
* end ckinv2

.control
op
* begin ckinv2
print ckinv2_balance_pct
* end ckinv2
.endc
.end
