* ANTP output high level while it floats into evaluating ANTN inputs
.param ramp = {0.174n / 0.6}
.param close = 13n
.param window = 10n

* Metal2 wire of 20 um, as in the ANT evaluation testbench
.param wire_res = {0.103 * 20 / 0.2}
.param wire_cap = {20 * 0.2 * 1.81e-17 + 2 * 20.2 * 4.47e-17}

vdd vdd 0 {vdd}
vss vss 0 0

* Clock: a stopping evaluation from 1 ns, a passing one from 9 ns, then
* the output floats high from the closing edge at 13 ns for longer than
* the longest half-period of the library
vclk clk 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 5n {vdd} {5n + ramp} 0 9n 0 {9n + ramp} {vdd} {close} {vdd} {close + ramp} 0)

* Data, moved as the stage before launches it, after each closing edge
vd d 0 pwl(0 0 {5n + ramp} 0 {5n + 2 * ramp} {vdd} {close + ramp} {vdd} {close + 2 * ramp} 0)
vb1 low 0 0

* ANTP_BUF into one ANTN input, and into five and 20 um of Metal2
xbuf_one clk d buf_one vdd vss ANTP_BUF
xbuf_one_load clk buf_one buf_one_y vdd vss ANTN_BUF
xbuf_five clk d buf_five vdd vss ANTP_BUF
cbuf_near buf_five 0 {wire_cap / 2}
rbuf buf_five buf_five_far {wire_res}
cbuf_far buf_five_far 0 {wire_cap / 2}
xbuf_load1 clk buf_five_far buf_y1 vdd vss ANTN_BUF
xbuf_load2 clk buf_five_far buf_y2 vdd vss ANTN_BUF
xbuf_load3 clk buf_five_far buf_y3 vdd vss ANTN_BUF
xbuf_load4 clk buf_five_far buf_y4 vdd vss ANTN_BUF
xbuf_load5 clk buf_five_far buf_y5 vdd vss ANTN_BUF

* ANTP_AO21 through its series pair, B1 low, with the same loads
xao_one clk d d low ao_one vdd vss ANTP_AO21
xao_one_load clk ao_one ao_one_y vdd vss ANTN_BUF
xao_five clk d d low ao_five vdd vss ANTP_AO21
cao_near ao_five 0 {wire_cap / 2}
rao ao_five ao_five_far {wire_res}
cao_far ao_five_far 0 {wire_cap / 2}
xao_load1 clk ao_five_far ao_y1 vdd vss ANTN_BUF
xao_load2 clk ao_five_far ao_y2 vdd vss ANTN_BUF
xao_load3 clk ao_five_far ao_y3 vdd vss ANTN_BUF
xao_load4 clk ao_five_far ao_y4 vdd vss ANTN_BUF
xao_load5 clk ao_five_far ao_y5 vdd vss ANTN_BUF

* ANTP_XOR2 with B low, with the same loads
xxor_one clk d low xor_one vdd vss ANTP_XOR2
xxor_one_load clk xor_one xor_one_y vdd vss ANTN_BUF
xxor_five clk d low xor_five vdd vss ANTP_XOR2
cxor_near xor_five 0 {wire_cap / 2}
rxor xor_five xor_five_far {wire_res}
cxor_far xor_five_far 0 {wire_cap / 2}
xxor_load1 clk xor_five_far xor_y1 vdd vss ANTN_BUF
xxor_load2 clk xor_five_far xor_y2 vdd vss ANTN_BUF
xxor_load3 clk xor_five_far xor_y3 vdd vss ANTN_BUF
xxor_load4 clk xor_five_far xor_y4 vdd vss ANTN_BUF
xxor_load5 clk xor_five_far xor_y5 vdd vss ANTN_BUF

* ANTP_BUF into the series pair of one ANTN_AO21 that stops (A2 and B1 low)
xbuf_stop clk d buf_stop vdd vss ANTP_BUF
xbuf_stop_load clk buf_stop low low buf_stop_y vdd vss ANTN_AO21

.control
set num_threads=1

* Cap the step at 10 ps, as in the ANT evaluation testbench
tran 1p 24n 0 10p
let full = v(vdd)[0]
let float_from = 13n + 0.174n / 0.6
let float_to = 13n + 10n

* Take the lowest and highest level at each ANTN input while it evaluates
foreach node buf_one buf_five_far ao_one ao_five_far xor_one xor_five_far buf_stop
  meas tran {$node}_low min v({$node}) from=$&float_from to=$&float_to
  meas tran {$node}_high max v({$node}) from=$&float_from to=$&float_to
  meas tran {$node}_start find v({$node}) at=12.9n
end

* Report the worst high level as a share of the supply and as its drop
define least(p, q) (p + q - abs(p - q)) / 2
define most(p, q) (p + q + abs(p - q)) / 2
let antp_float_low_v = least(least(least(buf_one_low, buf_five_far_low), least(ao_one_low, ao_five_far_low)), least(least(xor_one_low, xor_five_far_low), buf_stop_low))
let antp_float_peak_v = most(most(most(buf_one_high, buf_five_far_high), most(ao_one_high, ao_five_far_high)), most(most(xor_one_high, xor_five_far_high), buf_stop_high))
let antp_float_high_pct = 100 * antp_float_low_v / full
let antp_float_drop_v = full - antp_float_low_v
let antp_float_lift_v = antp_float_peak_v - full

print buf_stop_start
print buf_one_low buf_five_far_low ao_one_low ao_five_far_low xor_one_low xor_five_far_low buf_stop_low
print buf_one_high buf_five_far_high ao_one_high ao_five_far_high xor_one_high xor_five_far_high buf_stop_high
print antp_float_low_v antp_float_high_pct antp_float_drop_v antp_float_peak_v antp_float_lift_v
.endc
.end
