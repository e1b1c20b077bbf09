* ANTP_XOR2 charge sharing between AP and a series node
.param ramp = {0.174n / 0.6}
.param half_ramp = {0.087n / 0.6}

vdd vdd 0 {vdd}
vss vss 0 0

* Clock with 4 ns phases, evaluating at 4 ns and 12 ns
vclk clk 0 pulse(0 {vdd} {4n - half_ramp} {ramp} {ramp} {4n - ramp} 8n)

* Inputs of the two patterns
* Each pattern passes at 4 ns with its series node floating low, and A
* moves as late as the launch rule allows before the stop at 12 ns, which
* joins the node to AP: S1 through NA with both inputs high, or S2 through
* NAN, a gate delay after A, with both inputs low.
va_s1 a_s1 0 pwl(0 0 {12n - half_ramp - ramp} 0 {12n - half_ramp} {vdd})
vb_s1 b_s1 0 {vdd}
va_s2 a_s2 0 pwl(0 {vdd} {12n - half_ramp - ramp} {vdd} {12n - half_ramp} 0)
vb_s2 b_s2 0 0

* S1 shared in the stop with both inputs high
xshare_s1 clk a_s1 b_s1 x_s1 vdd vss ANTP_XOR2
xload_s1 clk x_s1 y_s1 vdd vss ANTN_BUF

* S2 shared in the stop with both inputs low
xshare_s2 clk a_s2 b_s2 x_s2 vdd vss ANTP_XOR2
xload_s2 clk x_s2 y_s2 vdd vss ANTN_BUF

* Start each series node at VSS, its worst level
* No input sequence leaves it there: a move of B with A low (S1) or high
* (S2) turns NB and NBN on together for a moment, and AP charges the node
* through the other branch and FOOT. Only leakage in a run of passes takes
* it down to VSS.
.ic v(xshare_s1.s1)=0 v(xshare_s2.s2)=0

.control
set num_threads=1

* Cap the step at 10 ps, as in the evaluation testbench
tran 1p 20n 0 10p
let full = v(vdd)[0]

* Show the series nodes before A moves, and AP across the stopping evaluation
meas tran s1_before find v(xshare_s1.s1) at=11.5n
meas tran s2_before find v(xshare_s2.s2) at=11.5n
meas tran ap_s1_least min v(xshare_s1.ap) from=12n to=16n
meas tran ap_s2_least min v(xshare_s2.ap) from=12n to=16n
meas tran x_s1_closing find v(x_s1) at=16n
meas tran x_s2_closing find v(x_s2) at=16n

* Measure X from the closing edge at 16 ns to the next evaluating edge
* Take the distance from VSS either way, because the closing edge pushes X
* below VSS at ff_hot.
meas tran x_s1_high max v(x_s1) from=16n to=19.8n
meas tran x_s1_low min v(x_s1) from=16n to=19.8n
meas tran x_s2_high max v(x_s2) from=16n to=19.8n
meas tran x_s2_low min v(x_s2) from=16n to=19.8n

define most(p, q) (p + q + abs(p - q)) / 2
let ap_s1_droop_pct = 100 * (full - ap_s1_least) / full
let ap_s2_droop_pct = 100 * (full - ap_s2_least) / full
let share_s1_pct = 100 * most(x_s1_high, -x_s1_low) / full
let share_s2_pct = 100 * most(x_s2_high, -x_s2_low) / full
let antp_xor2_share_pct = most(share_s1_pct, share_s2_pct)

print s1_before s2_before ap_s1_droop_pct ap_s2_droop_pct
print x_s1_closing x_s2_closing share_s1_pct share_s2_pct
print antp_xor2_share_pct
.endc
.end
