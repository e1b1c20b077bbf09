* CKINV2 cross-check at tt, input slew 0.174 ns, load 0.078 pF
.temp 25
.param vdd=1.2 slew=0.174n ramp={slew/0.6}

* Supplies and input ramp
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pulse(0 {vdd} 0.5n {ramp} {ramp} 2.5n 6n)

* Cell and load
xdut in out vdd vss CKINV2
cload out 0 78f

.control
set num_threads=1
tran 1p 6n

* Measure both output edges
meas tran cell_fall trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1
meas tran fall_transition trig v(out) val=0.96 fall=1 targ v(out) val=0.24 fall=1
meas tran cell_rise trig v(in) val=0.6 fall=1 targ v(out) val=0.6 rise=1
meas tran rise_transition trig v(out) val=0.24 rise=1 targ v(out) val=0.96 rise=1

* Report in ns
let cell_rise_ns = cell_rise * 1e9
let rise_transition_ns = rise_transition * 1e9
let cell_fall_ns = cell_fall * 1e9
let fall_transition_ns = fall_transition * 1e9
echo FIGURE cell_rise $&cell_rise_ns
echo FIGURE rise_transition $&rise_transition_ns
echo FIGURE cell_fall $&cell_fall_ns
echo FIGURE fall_transition $&fall_transition_ns
quit
.endc
.end
