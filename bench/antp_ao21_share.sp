* ANTP_AO21 charge sharing between AP and MID
.param ramp = {0.174n / 0.6}
.param half_ramp = {0.087n / 0.6}

vdd vdd 0 {vdd}
vss vss 0 0

* Clock with 4 ns phases, evaluating at 4 ns and 12 ns
vclk clk 0 pulse(0 {vdd} {4n - half_ramp} {ramp} {ramp} {4n - ramp} 8n)

* Inputs of the two patterns
* The pass at 4 ns empties MID through the device of the early input. That
* input and B1 fall after the closing edge, and the late input rises as late
* as the launch rule allows, so MID enters the stopping evaluation at 12 ns
* still low. Each pattern shares MID with AP in one order of the series pair.
vearly early 0 pwl(0 {vdd} {8n + half_ramp} {vdd} {8n + half_ramp + ramp} 0)
vlate late 0 pwl(0 0 {12n - half_ramp - ramp} 0 {12n - half_ramp} {vdd})

* A1 rises late and A2 falls early
xshare_a1 clk late early early x_a1 vdd vss ANTP_AO21
xload_a1 clk x_a1 y_a1 vdd vss ANTN_BUF

* A2 rises late and A1 falls early
xshare_a2 clk early late early x_a2 vdd vss ANTP_AO21
xload_a2 clk x_a2 y_a2 vdd vss ANTN_BUF

.control
set num_threads=1

* Cap the step at 10 ps, as in the evaluation testbench
tran 1p 20n 0 10p
let full = v(vdd)[0]

* Show AP and MID across the stopping evaluation
meas tran mid_a1_start find v(xshare_a1.mid) at=12n
meas tran mid_a2_start find v(xshare_a2.mid) at=12n
meas tran ap_a1_least min v(xshare_a1.ap) from=12n to=16n
meas tran ap_a2_least min v(xshare_a2.ap) from=12n to=16n
meas tran x_a1_closing find v(x_a1) at=16n
meas tran x_a2_closing find v(x_a2) at=16n

* Measure X from the closing edge at 16 ns to the next evaluating edge
* Take the distance from VSS either way, because the closing edge pushes X
* below VSS at ff_hot.
meas tran x_a1_high max v(x_a1) from=16n to=19.8n
meas tran x_a1_low min v(x_a1) from=16n to=19.8n
meas tran x_a2_high max v(x_a2) from=16n to=19.8n
meas tran x_a2_low min v(x_a2) from=16n to=19.8n

define most(p, q) (p + q + abs(p - q)) / 2
let ap_a1_droop_pct = 100 * (full - ap_a1_least) / full
let ap_a2_droop_pct = 100 * (full - ap_a2_least) / full
let share_a1_pct = 100 * most(x_a1_high, -x_a1_low) / full
let share_a2_pct = 100 * most(x_a2_high, -x_a2_low) / full
let antp_ao21_share_pct = most(share_a1_pct, share_a2_pct)

print mid_a1_start mid_a2_start ap_a1_droop_pct ap_a2_droop_pct
print x_a1_closing x_a2_closing share_a1_pct share_a2_pct
print antp_ao21_share_pct
.endc
.end
