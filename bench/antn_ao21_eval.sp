* ANTN_AO21 evaluation clock-to-output
.param ramp = {0.174n / 0.6}
.param half_ramp = {0.087n / 0.6}

* Metal2 wire of 20 um, as in the ANT evaluation testbench
.param wire_res = {0.103 * 20 / 0.2}
.param wire_cap = {20 * 0.2 * 1.81e-17 + 2 * 20.2 * 4.47e-17}

vdd vdd 0 {vdd}
vss vss 0 0

* Clock with 4 ns phases, evaluating every 8 ns from 8 ns
vclk clk 0 pulse(0 {vdd} {4n - half_ramp} {ramp} {ramp} {4n - ramp} 8n)

* Inputs, moved 2 ns into each precharge phase
* Every stop follows a pass and every pass follows a stop, so Y always
* starts from the other rail. The evaluations are: 8 ns all low, 16 ns
* pass, 24 ns stop on A1 alone, 32 ns pass, 40 ns stop on A2 alone,
* 48 ns pass, 56 ns stop with all low, then the passes through B1 alone
* (64 ns), through B1 with A2 (80 ns), through both branches (96 ns) and
* through B1 with A1 (112 ns), each followed by a stop with all low.
va1 a1 0 pwl(0 0 14n 0 {14n + ramp} {vdd} 38n {vdd} {38n + ramp} 0 46n 0 {46n + ramp} {vdd} 54n {vdd} {54n + ramp} 0
+ 94n 0 {94n + ramp} {vdd} 102n {vdd} {102n + ramp} 0 110n 0 {110n + ramp} {vdd} 118n {vdd} {118n + ramp} 0)
va2 a2 0 pwl(0 0 14n 0 {14n + ramp} {vdd} 22n {vdd} {22n + ramp} 0 30n 0 {30n + ramp} {vdd} 54n {vdd} {54n + ramp} 0
+ 78n 0 {78n + ramp} {vdd} 86n {vdd} {86n + ramp} 0 94n 0 {94n + ramp} {vdd} 102n {vdd} {102n + ramp} 0)
vb1 b1 0 pwl(0 0 62n 0 {62n + ramp} {vdd} 70n {vdd} {70n + ramp} 0 78n 0 {78n + ramp} {vdd} 86n {vdd} {86n + ramp} 0
+ 94n 0 {94n + ramp} {vdd} 102n {vdd} {102n + ramp} 0 110n 0 {110n + ramp} {vdd} 118n {vdd} {118n + ramp} 0)

* ANTN_AO21 into five ANTP inputs
xao21 clk a1 a2 b1 y vdd vss ANTN_AO21
cy_near y 0 {wire_cap / 2}
ry y y_far {wire_res}
cy_far y_far 0 {wire_cap / 2}
xload1 clk y_far load1 vdd vss ANTP_BUF
xload2 clk y_far load2 vdd vss ANTP_BUF
xload3 clk y_far load3 vdd vss ANTP_BUF
xload4 clk y_far load4 vdd vss ANTP_BUF
xload5 clk y_far load5 vdd vss ANTP_BUF

.control
set num_threads=1

* Cap the step at 10 ps, as in the ANT evaluation testbench
tran 1p 123n 0 10p
let half = 0.5 * v(vdd)[0]

* Measure the passes through the series pair
meas tran pass_from_low trig v(clk) val=$&half fall=1 td=15n targ v(y) val=$&half fall=1 td=15n
meas tran pass_from_a1 trig v(clk) val=$&half fall=1 td=31n targ v(y) val=$&half fall=1 td=31n
meas tran pass_from_a2 trig v(clk) val=$&half fall=1 td=47n targ v(y) val=$&half fall=1 td=47n

* Measure the passes through B1 alone, B1 with A2, both branches, and B1 with A1
meas tran pass_b1 trig v(clk) val=$&half fall=1 td=63n targ v(y) val=$&half fall=1 td=63n
meas tran pass_b1_a2 trig v(clk) val=$&half fall=1 td=79n targ v(y) val=$&half fall=1 td=79n
meas tran pass_both trig v(clk) val=$&half fall=1 td=95n targ v(y) val=$&half fall=1 td=95n
meas tran pass_b1_a1 trig v(clk) val=$&half fall=1 td=111n targ v(y) val=$&half fall=1 td=111n

* Measure the stops
meas tran stop_a1 trig v(clk) val=$&half fall=1 td=23n targ v(y) val=$&half rise=1 td=23n
meas tran stop_a2 trig v(clk) val=$&half fall=1 td=39n targ v(y) val=$&half rise=1 td=39n
meas tran stop_low trig v(clk) val=$&half fall=1 td=55n targ v(y) val=$&half rise=1 td=55n

let antn_ao21_pass_from_low_ns = 1e9 * pass_from_low
let antn_ao21_pass_from_a1_ns = 1e9 * pass_from_a1
let antn_ao21_pass_from_a2_ns = 1e9 * pass_from_a2
let antn_ao21_pass_b1_ns = 1e9 * pass_b1
let antn_ao21_pass_b1_a2_ns = 1e9 * pass_b1_a2
let antn_ao21_pass_both_ns = 1e9 * pass_both
let antn_ao21_pass_b1_a1_ns = 1e9 * pass_b1_a1
let antn_ao21_stop_a1_ns = 1e9 * stop_a1
let antn_ao21_stop_a2_ns = 1e9 * stop_a2
let antn_ao21_stop_low_ns = 1e9 * stop_low

* Take the slowest pass, the slowest stop and the slower of the two
define most(p, q) (p + q + abs(p - q)) / 2
let antn_ao21_series_ns = most(most(antn_ao21_pass_from_low_ns, antn_ao21_pass_from_a1_ns), antn_ao21_pass_from_a2_ns)
let antn_ao21_branch_ns = most(most(antn_ao21_pass_b1_ns, antn_ao21_pass_b1_a2_ns), most(antn_ao21_pass_both_ns, antn_ao21_pass_b1_a1_ns))
let antn_ao21_pass_ns = most(antn_ao21_series_ns, antn_ao21_branch_ns)
let antn_ao21_stop_ns = most(most(antn_ao21_stop_a1_ns, antn_ao21_stop_a2_ns), antn_ao21_stop_low_ns)
let antn_ao21_clk_to_y_ns = most(antn_ao21_pass_ns, antn_ao21_stop_ns)

print antn_ao21_pass_from_low_ns antn_ao21_pass_from_a1_ns antn_ao21_pass_from_a2_ns
print antn_ao21_pass_b1_ns antn_ao21_pass_b1_a2_ns antn_ao21_pass_both_ns antn_ao21_pass_b1_a1_ns
print antn_ao21_stop_a1_ns antn_ao21_stop_a2_ns antn_ao21_stop_low_ns
print antn_ao21_pass_ns antn_ao21_stop_ns antn_ao21_clk_to_y_ns
.endc
.end
