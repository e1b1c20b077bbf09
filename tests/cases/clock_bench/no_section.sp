* No clock cell
vdd vdd 0 {vdd}

.control
op
.endc
.end
