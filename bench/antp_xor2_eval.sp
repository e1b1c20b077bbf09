* ANTP_XOR2 evaluation clock-to-output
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
* Passes and stops alternate, so X always starts from the other rail, and
* each pass follows each stop once. The evaluations are (A B): 4 ns 00,
* 12 ns pass 10, 20 ns stop 11, 28 ns pass 01, 36 ns stop 00, 44 ns pass 01,
* 52 ns stop 11, 60 ns pass 10, 68 ns stop 00.
va a 0 pwl(0 0 10n 0 {10n + ramp} {vdd} 26n {vdd} {26n + ramp} 0 50n 0 {50n + ramp} {vdd} 66n {vdd} {66n + ramp} 0)
vb b 0 pwl(0 0 18n 0 {18n + ramp} {vdd} 34n {vdd} {34n + ramp} 0 42n 0 {42n + ramp} {vdd} 58n {vdd} {58n + ramp} 0)

* ANTP_XOR2 into five ANTN inputs
xxor2 clk a b x vdd vss ANTP_XOR2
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
tran 1p 71n 0 10p
let half = 0.5 * v(vdd)[0]

* Measure the passes, each named by its state and the stop before it
meas tran pass_10_from_00 trig v(clk) val=$&half rise=1 td=11n targ v(x) val=$&half rise=1 td=11n
meas tran pass_01_from_11 trig v(clk) val=$&half rise=1 td=27n targ v(x) val=$&half rise=1 td=27n
meas tran pass_01_from_00 trig v(clk) val=$&half rise=1 td=43n targ v(x) val=$&half rise=1 td=43n
meas tran pass_10_from_11 trig v(clk) val=$&half rise=1 td=59n targ v(x) val=$&half rise=1 td=59n

* Measure the stops, each named by its state and the pass before it
meas tran stop_11_from_10 trig v(clk) val=$&half rise=1 td=19n targ v(x) val=$&half fall=1 td=19n
meas tran stop_00_from_01 trig v(clk) val=$&half rise=1 td=35n targ v(x) val=$&half fall=1 td=35n
meas tran stop_11_from_01 trig v(clk) val=$&half rise=1 td=51n targ v(x) val=$&half fall=1 td=51n
meas tran stop_00_from_10 trig v(clk) val=$&half rise=1 td=67n targ v(x) val=$&half fall=1 td=67n

let antp_xor2_pass_10_from_00_ns = 1e9 * pass_10_from_00
let antp_xor2_pass_01_from_11_ns = 1e9 * pass_01_from_11
let antp_xor2_pass_01_from_00_ns = 1e9 * pass_01_from_00
let antp_xor2_pass_10_from_11_ns = 1e9 * pass_10_from_11
let antp_xor2_stop_11_from_10_ns = 1e9 * stop_11_from_10
let antp_xor2_stop_00_from_01_ns = 1e9 * stop_00_from_01
let antp_xor2_stop_11_from_01_ns = 1e9 * stop_11_from_01
let antp_xor2_stop_00_from_10_ns = 1e9 * stop_00_from_10

* Take the slowest pass, the slowest stop and the slower of the two
define most(p, q) (p + q + abs(p - q)) / 2
let antp_xor2_pass_ns = most(most(antp_xor2_pass_10_from_00_ns, antp_xor2_pass_01_from_11_ns), most(antp_xor2_pass_01_from_00_ns, antp_xor2_pass_10_from_11_ns))
let antp_xor2_stop_11_ns = most(antp_xor2_stop_11_from_10_ns, antp_xor2_stop_11_from_01_ns)
let antp_xor2_stop_00_ns = most(antp_xor2_stop_00_from_01_ns, antp_xor2_stop_00_from_10_ns)
let antp_xor2_stop_ns = most(antp_xor2_stop_11_ns, antp_xor2_stop_00_ns)
let antp_xor2_clk_to_x_ns = most(antp_xor2_pass_ns, antp_xor2_stop_ns)

print antp_xor2_pass_10_from_00_ns antp_xor2_pass_01_from_11_ns antp_xor2_pass_01_from_00_ns antp_xor2_pass_10_from_11_ns
print antp_xor2_stop_11_from_10_ns antp_xor2_stop_00_from_01_ns antp_xor2_stop_11_from_01_ns antp_xor2_stop_00_from_10_ns
print antp_xor2_stop_11_ns antp_xor2_stop_00_ns
print antp_xor2_pass_ns antp_xor2_stop_ns antp_xor2_clk_to_x_ns
.endc
.end
