* FILL supply isolation
vdd vdd 0 {vdd}
vss vss 0 0
xfill vdd vss FILL

.control
set num_threads=1

* sweep the supply to 110 percent
op
let top = 1.1 * v(vdd)
dc vdd 0 $&top 0.01
let leakage_pa = 1e12 * maximum(abs(i(vdd)))
print leakage_pa

* read the supply capacitance at 1 MHz
alter vdd ac = 1
ac lin 1 1meg 1meg
let supply_ff = 1e15 * abs(imag(i(vdd))) / (2 * pi * 1e6)
print supply_ff
.endc
.end
