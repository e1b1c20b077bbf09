* ANTP_BUF AP leakage and capacitance, evaluating with A low
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 {vdd}
va a 0 0

* Cell and its fanout-of-one load, precharging like the hold bench's
xantp_ap clk a antp_ap_x vdd vss ANTP_BUF
xload_ap clk antp_ap_x next_ap vdd vss ANTN_BUF

* Hold AP at its precharged level
* ngspice joins a top-level source to an inner net by its flattened name,
* so the cell netlist needs no probe port.
vhold xantp_ap.ap 0 {vdd}

.control
set num_threads=1

* Read the current that leaves AP at the supply
op
let supply_v = v(vdd)
let ap_leakage_na = -1e9 * i(vhold)
print supply_v ap_leakage_na
set full = $&supply_v
let stop_level = 0.9 * supply_v
set stop_level = $&stop_level

* Read it again 10% of the supply lower
alter vhold $stop_level
op
let ap_leakage_low_na = -1e9 * i(vhold)
print ap_leakage_low_na

* Read the node capacitance at 1 MHz, back at the supply
alter vhold $full
alter vhold ac = 1
ac lin 1 1meg 1meg
let ap_cap_ff = 1e15 * abs(imag(i(vhold))) / (2 * pi * 1e6)
print ap_cap_ff
.endc
.end
