* ANTP_AO21 evaluation clock-to-output
.param ramp = {0.174n / 0.6}
.param half_ramp = {0.087n / 0.6}

* Metal2 wire of 20 um, as in the ANT evaluation testbench
.param wire_res = {0.103 * 20 / 0.2}
.param wire_cap = {20 * 0.2 * 1.81e-17 + 2 * 20.2 * 4.47e-17}

vdd vdd 0 {vdd}
vss vss 0 0

* Clock with 4 ns phases, evaluating every 8 ns from 4 ns
vclk clk 0 pulse(0 {vdd} {4n - half_ramp} {ramp} {ramp} {4n - ramp} 8n)

* Inputs, moved 2 ns into each precharge phase
* Every stop follows a pass and every pass follows a stop, so X always
* starts from the other rail. The evaluations are: 4 ns all low, 12 ns
* pass, 20 ns stop on A1 alone, 28 ns pass, 36 ns stop on A2 alone,
* 44 ns pass, 52 ns stop with all low, then the passes through B1 alone
* (60 ns), through B1 with A2 (76 ns), through both branches (92 ns) and
* through B1 with A1 (108 ns), each followed by a stop with all low.
va1 a1 0 pwl(0 0 10n 0 {10n + ramp} {vdd} 34n {vdd} {34n + ramp} 0 42n 0 {42n + ramp} {vdd} 50n {vdd} {50n + ramp} 0
+ 90n 0 {90n + ramp} {vdd} 98n {vdd} {98n + ramp} 0 106n 0 {106n + ramp} {vdd} 114n {vdd} {114n + ramp} 0)
va2 a2 0 pwl(0 0 10n 0 {10n + ramp} {vdd} 18n {vdd} {18n + ramp} 0 26n 0 {26n + ramp} {vdd} 50n {vdd} {50n + ramp} 0
+ 74n 0 {74n + ramp} {vdd} 82n {vdd} {82n + ramp} 0 90n 0 {90n + ramp} {vdd} 98n {vdd} {98n + ramp} 0)
vb1 b1 0 pwl(0 0 58n 0 {58n + ramp} {vdd} 66n {vdd} {66n + ramp} 0 74n 0 {74n + ramp} {vdd} 82n {vdd} {82n + ramp} 0
+ 90n 0 {90n + ramp} {vdd} 98n {vdd} {98n + ramp} 0 106n 0 {106n + ramp} {vdd} 114n {vdd} {114n + ramp} 0)

* ANTP_AO21 into five ANTN inputs
xao21 clk a1 a2 b1 x vdd vss ANTP_AO21
cx_near x 0 {wire_cap / 2}
rx x x_far {wire_res}
cx_far x_far 0 {wire_cap / 2}
xload1 clk x_far load1 vdd vss ANTN_BUF
xload2 clk x_far load2 vdd vss ANTN_BUF
xload3 clk x_far load3 vdd vss ANTN_BUF
xload4 clk x_far load4 vdd vss ANTN_BUF
xload5 clk x_far load5 vdd vss ANTN_BUF

.control
set num_threads=1

* Cap the step at 10 ps, as in the ANT evaluation testbench
tran 1p 119n 0 10p
let half = 0.5 * v(vdd)[0]

* Measure the passes through the series pair
meas tran pass_from_low trig v(clk) val=$&half rise=1 td=11n targ v(x) val=$&half rise=1 td=11n
meas tran pass_from_a1 trig v(clk) val=$&half rise=1 td=27n targ v(x) val=$&half rise=1 td=27n
meas tran pass_from_a2 trig v(clk) val=$&half rise=1 td=43n targ v(x) val=$&half rise=1 td=43n

* Measure the passes through B1 alone, B1 with A2, both branches, and B1 with A1
meas tran pass_b1 trig v(clk) val=$&half rise=1 td=59n targ v(x) val=$&half rise=1 td=59n
meas tran pass_b1_a2 trig v(clk) val=$&half rise=1 td=75n targ v(x) val=$&half rise=1 td=75n
meas tran pass_both trig v(clk) val=$&half rise=1 td=91n targ v(x) val=$&half rise=1 td=91n
meas tran pass_b1_a1 trig v(clk) val=$&half rise=1 td=107n targ v(x) val=$&half rise=1 td=107n

* Measure the stops
meas tran stop_a1 trig v(clk) val=$&half rise=1 td=19n targ v(x) val=$&half fall=1 td=19n
meas tran stop_a2 trig v(clk) val=$&half rise=1 td=35n targ v(x) val=$&half fall=1 td=35n
meas tran stop_low trig v(clk) val=$&half rise=1 td=51n targ v(x) val=$&half fall=1 td=51n

let antp_ao21_pass_from_low_ns = 1e9 * pass_from_low
let antp_ao21_pass_from_a1_ns = 1e9 * pass_from_a1
let antp_ao21_pass_from_a2_ns = 1e9 * pass_from_a2
let antp_ao21_pass_b1_ns = 1e9 * pass_b1
let antp_ao21_pass_b1_a2_ns = 1e9 * pass_b1_a2
let antp_ao21_pass_both_ns = 1e9 * pass_both
let antp_ao21_pass_b1_a1_ns = 1e9 * pass_b1_a1
let antp_ao21_stop_a1_ns = 1e9 * stop_a1
let antp_ao21_stop_a2_ns = 1e9 * stop_a2
let antp_ao21_stop_low_ns = 1e9 * stop_low

* Take the slowest pass, the slowest stop and the slower of the two
define most(p, q) (p + q + abs(p - q)) / 2
let antp_ao21_series_ns = most(most(antp_ao21_pass_from_low_ns, antp_ao21_pass_from_a1_ns), antp_ao21_pass_from_a2_ns)
let antp_ao21_branch_ns = most(most(antp_ao21_pass_b1_ns, antp_ao21_pass_b1_a2_ns), most(antp_ao21_pass_both_ns, antp_ao21_pass_b1_a1_ns))
let antp_ao21_pass_ns = most(antp_ao21_series_ns, antp_ao21_branch_ns)
let antp_ao21_stop_ns = most(most(antp_ao21_stop_a1_ns, antp_ao21_stop_a2_ns), antp_ao21_stop_low_ns)
let antp_ao21_clk_to_x_ns = most(antp_ao21_pass_ns, antp_ao21_stop_ns)

print antp_ao21_pass_from_low_ns antp_ao21_pass_from_a1_ns antp_ao21_pass_from_a2_ns
print antp_ao21_pass_b1_ns antp_ao21_pass_b1_a2_ns antp_ao21_pass_both_ns antp_ao21_pass_b1_a1_ns
print antp_ao21_stop_a1_ns antp_ao21_stop_a2_ns antp_ao21_stop_low_ns
print antp_ao21_pass_ns antp_ao21_stop_ns antp_ao21_clk_to_x_ns
.endc
.end
