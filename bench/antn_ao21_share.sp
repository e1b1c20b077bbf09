* ANTN_AO21 charge sharing between AN and MID
.param ramp = {0.174n / 0.6}
.param half_ramp = {0.087n / 0.6}

vdd vdd 0 {vdd}
vss vss 0 0

* Clock with 4 ns phases, evaluating at 8 ns and 16 ns
vclk clk 0 pulse(0 {vdd} {4n - half_ramp} {ramp} {ramp} {4n - ramp} 8n)

* Inputs of the two patterns
* The stop at 8 ns with the early input alone high leaves MID high (charged
* through NA1 from TOP) or low (joined to AN through NA2). The early input
* falls after the closing edge, and the late input rises as late as the
* launch rule allows, so MID enters the stopping evaluation at 16 ns at that
* level. With A2 late, MID is shared with AN, and with A1 late, with TOP.
vearly early 0 pwl(0 {vdd} {12n + half_ramp} {vdd} {12n + half_ramp + ramp} 0)
vlate late 0 pwl(0 0 {16n - half_ramp - ramp} 0 {16n - half_ramp} {vdd})
vlow low 0 0

* A1 rises late and A2 falls early
xshare_a1 clk late early low y_a1 vdd vss ANTN_AO21
xload_a1 clk y_a1 x_a1 vdd vss ANTP_BUF

* A2 rises late and A1 falls early
xshare_a2 clk early late low y_a2 vdd vss ANTN_AO21
xload_a2 clk y_a2 x_a2 vdd vss ANTP_BUF

* Every input low, the same stops without MID
xquiet clk low low low y_quiet vdd vss ANTN_AO21
xload_quiet clk y_quiet x_quiet vdd vss ANTP_BUF

.control
set num_threads=1

* Cap the step at 10 ps, as in the evaluation testbench
tran 1p 24n 0 10p
let full = v(vdd)[0]

* Show AN and MID across the stopping evaluation
meas tran mid_a1_start find v(xshare_a1.mid) at=16n
meas tran mid_a2_start find v(xshare_a2.mid) at=16n
meas tran an_a1_most max v(xshare_a1.an) from=16n to=20n
meas tran an_a2_most max v(xshare_a2.an) from=16n to=20n
meas tran an_quiet_most max v(xquiet.an) from=16n to=20n
meas tran y_a1_closing find v(y_a1) at=20n
meas tran y_a2_closing find v(y_a2) at=20n

* Measure Y from the closing edge at 20 ns to the next evaluating edge
* Take the distance from VDD either way, because the closing edge pushes Y
* above VDD.
meas tran y_a1_high max v(y_a1) from=20n to=23.8n
meas tran y_a1_low min v(y_a1) from=20n to=23.8n
meas tran y_a2_high max v(y_a2) from=20n to=23.8n
meas tran y_a2_low min v(y_a2) from=20n to=23.8n
meas tran y_quiet_high max v(y_quiet) from=20n to=23.8n
meas tran y_quiet_low min v(y_quiet) from=20n to=23.8n

define most(p, q) (p + q + abs(p - q)) / 2
let an_a1_rise_pct = 100 * an_a1_most / full
let an_a2_rise_pct = 100 * an_a2_most / full
let an_quiet_rise_pct = 100 * an_quiet_most / full
let share_a1_pct = 100 * most(full - y_a1_low, y_a1_high - full) / full
let share_a2_pct = 100 * most(full - y_a2_low, y_a2_high - full) / full
let quiet_pct = 100 * most(full - y_quiet_low, y_quiet_high - full) / full
let antn_ao21_share_pct = most(share_a1_pct, share_a2_pct)

print mid_a1_start mid_a2_start an_a1_rise_pct an_a2_rise_pct an_quiet_rise_pct
print y_a1_closing y_a2_closing share_a1_pct share_a2_pct quiet_pct
print antn_ao21_share_pct
.endc
.end
