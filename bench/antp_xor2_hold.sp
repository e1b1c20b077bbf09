* ANTP_XOR2 floating-node hold time, clock stopped in the floating phase
.option trtol=1 reltol=1e-5
.param ramp={0.174n / 0.6} close=5n settle=2n
.csparam start_time={close + ramp / 2 + settle}

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Clocks, each stopped at 5 ns in the phase in which its nodes float, and
* one that stays low
* The operating point at 0 s leaves the precharging outputs floating, and
* ngspice reaches it through its transient fallback. Every measured node
* is driven again before its floating phase.
vclk_x clk_x 0 pwl(0 0 1n 0 {1n + ramp} {vdd} {close} {vdd} {close + ramp} 0)
vclk_ap clk_ap 0 pwl(0 0 {close} 0 {close + ramp} {vdd})
vclk_low clk_low 0 0

* Ideal inputs, moving once the edge at 5 ns is over
va_high a_high 0 {vdd}
va_low a_low 0 0
va_fall a_fall 0 pwl(0 {vdd} {close + ramp} {vdd} {close + 2 * ramp} 0)
va_rise a_rise 0 pwl(0 0 {close + ramp} 0 {close + 2 * ramp} {vdd})

* Inputs moving 2 ns before the evaluating edge at 5 ns
va_early_fall a_early_fall 0 pwl(0 {vdd} {3n + ramp} {vdd} {3n + 2 * ramp} 0)
va_early_rise a_early_rise 0 pwl(0 0 {3n + ramp} 0 {3n + 2 * ramp} {vdd})

* Inputs arriving as late as the launch rule allows, ending as the
* evaluating edge at 5 ns starts
va_late_fall a_late_fall 0 pwl(0 {vdd} {close - ramp} {vdd} {close} 0)
va_late_rise a_late_rise 0 pwl(0 0 {close - ramp} 0 {close} {vdd})

* X floating while CLK is low, each loaded by one ANTN_BUF A input
* The evaluation at 1 ns passes with A high and B low, or stops with both
* high. Suffixes off and on give the N-block in the floating phase, moved
* by B after the closing edge.
xxor2_x_high_on clk_x a_high a_low x_high_on vdd vss ANTP_XOR2
xxor2_x_high_off clk_x a_high a_rise x_high_off vdd vss ANTP_XOR2
xxor2_x_low_off clk_x a_high a_high x_low_off vdd vss ANTP_XOR2
xxor2_x_low_on clk_x a_high a_fall x_low_on vdd vss ANTP_XOR2
xload_x_high_on clk_x x_high_on next_x_high_on vdd vss ANTN_BUF
xload_x_high_off clk_x x_high_off next_x_high_off vdd vss ANTN_BUF
xload_x_low_off clk_x x_low_off next_x_low_off vdd vss ANTN_BUF
xload_x_low_on clk_x x_low_on next_x_low_on vdd vss ANTN_BUF

* AP floating high while CLK is high and the N-block is off
* Two stop states hold their inputs from the start. In the two
* charge-sharing starts a series node floats at VSS, and A moves as late as
* the launch rule allows, joining it to AP at the evaluating edge: S1
* through NA with both inputs high, or S2 through NAN, a gate delay after A,
* with both inputs low.
xxor2_ap_00 clk_ap a_low a_low ap_00_x vdd vss ANTP_XOR2
xxor2_ap_11 clk_ap a_high a_high ap_11_x vdd vss ANTP_XOR2
xxor2_ap_share_s1 clk_ap a_late_rise a_high ap_share_s1_x vdd vss ANTP_XOR2
xxor2_ap_share_s2 clk_ap a_late_fall a_low ap_share_s2_x vdd vss ANTP_XOR2
xload_ap_00 clk_ap ap_00_x next_ap_00 vdd vss ANTN_BUF
xload_ap_11 clk_ap ap_11_x next_ap_11 vdd vss ANTN_BUF
xload_ap_share_s1 clk_ap ap_share_s1_x next_ap_share_s1 vdd vss ANTN_BUF
xload_ap_share_s2 clk_ap ap_share_s2_x next_ap_share_s2 vdd vss ANTN_BUF

* Series nodes floating between their two off devices
* S1 floats with A low and B high, S2 with A high and B low. A node left
* high, from AP in a stop state before A moves, floats in the pass that
* follows (eval) or in the precharge phase (pre). A node at VSS floats in
* the precharge phase (pre) or in a pass (eval).
xxor2_s1_high_eval clk_ap a_early_fall a_high s1_high_eval_x vdd vss ANTP_XOR2
xxor2_s1_high_pre clk_low a_fall a_high s1_high_pre_x vdd vss ANTP_XOR2
xxor2_s1_low_pre clk_low a_low a_high s1_low_pre_x vdd vss ANTP_XOR2
xxor2_s1_low_eval clk_ap a_low a_high s1_low_eval_x vdd vss ANTP_XOR2
xxor2_s2_high_eval clk_ap a_early_rise a_low s2_high_eval_x vdd vss ANTP_XOR2
xxor2_s2_high_pre clk_low a_rise a_low s2_high_pre_x vdd vss ANTP_XOR2
xxor2_s2_low_pre clk_low a_high a_low s2_low_pre_x vdd vss ANTP_XOR2
xxor2_s2_low_eval clk_ap a_high a_low s2_low_eval_x vdd vss ANTP_XOR2
xload_s1_high_eval clk_ap s1_high_eval_x next_s1_high_eval vdd vss ANTN_BUF
xload_s1_high_pre clk_low s1_high_pre_x next_s1_high_pre vdd vss ANTN_BUF
xload_s1_low_pre clk_low s1_low_pre_x next_s1_low_pre vdd vss ANTN_BUF
xload_s1_low_eval clk_ap s1_low_eval_x next_s1_low_eval vdd vss ANTN_BUF
xload_s2_high_eval clk_ap s2_high_eval_x next_s2_high_eval vdd vss ANTN_BUF
xload_s2_high_pre clk_low s2_high_pre_x next_s2_high_pre vdd vss ANTN_BUF
xload_s2_low_pre clk_low s2_low_pre_x next_s2_low_pre vdd vss ANTN_BUF
xload_s2_low_eval clk_ap s2_low_eval_x next_s2_low_eval vdd vss ANTN_BUF

* Start each low series node at VSS
* No input sequence leaves it there: a move of B turns NB and NBN on
* together for a moment, and AP charges the node through the other branch
* and FOOT. Only leakage in a run of passes takes it down to VSS.
.ic v(xxor2_ap_share_s1.s1)=0 v(xxor2_ap_share_s2.s2)=0
.ic v(xxor2_s1_low_pre.s1)=0 v(xxor2_s1_low_eval.s1)=0
.ic v(xxor2_s2_low_pre.s2)=0 v(xxor2_s2_low_eval.s2)=0

.control
set num_threads=1

* Run one second in a single pass, with the step capped at 0.5 ms, as in
* the ANTP_AO21 hold-time testbench
tran 1p 1 0 0.5m
define least(p, q) (p + q - abs(p - q)) / 2
define most(p, q) (p + q + abs(p - q)) / 2
let full = v(vdd)[0]
let end_time = vecmax(time)

* Start 2 ns after the 50% point of the edge at 5 ns (start_time)
* By then the clock feedthrough, the charge sharing and the load's own
* evaluation have settled at every corner.

* Collect the nodes, mirroring the low ones about the supply
let antp_xor2_x_high_on_wave = v(x_high_on)
let antp_xor2_x_high_off_wave = v(x_high_off)
let antp_xor2_x_low_off_wave = full - v(x_low_off)
let antp_xor2_x_low_on_wave = full - v(x_low_on)
let antp_xor2_ap_00_wave = v(xxor2_ap_00.ap)
let antp_xor2_ap_11_wave = v(xxor2_ap_11.ap)
let antp_xor2_ap_share_s1_wave = v(xxor2_ap_share_s1.ap)
let antp_xor2_ap_share_s2_wave = v(xxor2_ap_share_s2.ap)
let antp_xor2_s1_high_eval_wave = v(xxor2_s1_high_eval.s1)
let antp_xor2_s1_high_pre_wave = v(xxor2_s1_high_pre.s1)
let antp_xor2_s1_low_pre_wave = full - v(xxor2_s1_low_pre.s1)
let antp_xor2_s1_low_eval_wave = full - v(xxor2_s1_low_eval.s1)
let antp_xor2_s2_high_eval_wave = v(xxor2_s2_high_eval.s2)
let antp_xor2_s2_high_pre_wave = v(xxor2_s2_high_pre.s2)
let antp_xor2_s2_low_pre_wave = full - v(xxor2_s2_low_pre.s2)
let antp_xor2_s2_low_eval_wave = full - v(xxor2_s2_low_eval.s2)

* Measure each node falling away from its start level
* A node pushed past its rail starts from the rail, because its return
* to the rail loses no level. A node that never moves 10% of the supply
* gets the run's length from the start, a lower bound.
foreach node antp_xor2_x_high_on antp_xor2_x_high_off antp_xor2_x_low_off antp_xor2_x_low_on antp_xor2_ap_00 antp_xor2_ap_11 antp_xor2_ap_share_s1 antp_xor2_ap_share_s2 antp_xor2_s1_high_eval antp_xor2_s1_high_pre antp_xor2_s1_low_pre antp_xor2_s1_low_eval antp_xor2_s2_high_eval antp_xor2_s2_high_pre antp_xor2_s2_low_pre antp_xor2_s2_low_eval
  let wave = {$node}_wave
  let after = time ge start_time
  let t1 = vecmin(time + 1e3 * (1 - after))
  let t0 = vecmax(time * (time lt t1))
  let w1 = mean(wave * (time eq t1)) * length(wave)
  let w0 = mean(wave * (time eq t0)) * length(wave)
  let level = least(w0 + (w1 - w0) * (start_time - t0) / (t1 - t0), full)
  let stop_level = level - 0.1 * full
  let past = after * (wave le stop_level)
  if vecmax(past) > 0
    let t1 = vecmin(time + 1e3 * (1 - past))
    let t0 = vecmax(time * (time lt t1))
    let w1 = mean(wave * (time eq t1)) * length(wave)
    let w0 = mean(wave * (time eq t0)) * length(wave)
    let {$node}_hold_ns = 1e9 * (t0 + (t1 - t0) * (w0 - stop_level) / (w0 - w1) - start_time)
  else
    let {$node}_hold_ns = 1e9 * (end_time - start_time)
  end
  let {$node}_moved_pct = 100 * (level - vecmin(wave + 1e3 * (1 - after))) / full
  let {$node}_start_pct = 100 * (full - level) / full
end

* Take the worst N-block state, then the worst output level
let antp_xor2_x_high_hold_ns = least(antp_xor2_x_high_on_hold_ns, antp_xor2_x_high_off_hold_ns)
let antp_xor2_x_low_hold_ns = least(antp_xor2_x_low_off_hold_ns, antp_xor2_x_low_on_hold_ns)
let antp_xor2_x_hold_ns = least(antp_xor2_x_high_hold_ns, antp_xor2_x_low_hold_ns)
let antp_xor2_x_high_moved_pct = most(antp_xor2_x_high_on_moved_pct, antp_xor2_x_high_off_moved_pct)
let antp_xor2_x_low_moved_pct = most(antp_xor2_x_low_off_moved_pct, antp_xor2_x_low_on_moved_pct)

* Take the worst start of AP
let antp_xor2_ap_share_hold_ns = least(antp_xor2_ap_share_s1_hold_ns, antp_xor2_ap_share_s2_hold_ns)
let antp_xor2_ap_hold_ns = least(least(antp_xor2_ap_00_hold_ns, antp_xor2_ap_11_hold_ns), antp_xor2_ap_share_hold_ns)

* Take the worst level and phase of each series node
let antp_xor2_s1_high_hold_ns = least(antp_xor2_s1_high_eval_hold_ns, antp_xor2_s1_high_pre_hold_ns)
let antp_xor2_s1_low_hold_ns = least(antp_xor2_s1_low_pre_hold_ns, antp_xor2_s1_low_eval_hold_ns)
let antp_xor2_s1_hold_ns = least(antp_xor2_s1_high_hold_ns, antp_xor2_s1_low_hold_ns)
let antp_xor2_s2_high_hold_ns = least(antp_xor2_s2_high_eval_hold_ns, antp_xor2_s2_high_pre_hold_ns)
let antp_xor2_s2_low_hold_ns = least(antp_xor2_s2_low_pre_hold_ns, antp_xor2_s2_low_eval_hold_ns)
let antp_xor2_s2_hold_ns = least(antp_xor2_s2_high_hold_ns, antp_xor2_s2_low_hold_ns)

* Take the worse level of each pair for the moves and the charge-sharing start
let antp_xor2_ap_share_moved_pct = most(antp_xor2_ap_share_s1_moved_pct, antp_xor2_ap_share_s2_moved_pct)
let antp_xor2_ap_share_start_pct = most(antp_xor2_ap_share_s1_start_pct, antp_xor2_ap_share_s2_start_pct)
let antp_xor2_s1_high_moved_pct = most(antp_xor2_s1_high_eval_moved_pct, antp_xor2_s1_high_pre_moved_pct)
let antp_xor2_s1_low_moved_pct = most(antp_xor2_s1_low_pre_moved_pct, antp_xor2_s1_low_eval_moved_pct)
let antp_xor2_s2_high_moved_pct = most(antp_xor2_s2_high_eval_moved_pct, antp_xor2_s2_high_pre_moved_pct)
let antp_xor2_s2_low_moved_pct = most(antp_xor2_s2_low_pre_moved_pct, antp_xor2_s2_low_eval_moved_pct)

print antp_xor2_x_hold_ns antp_xor2_ap_hold_ns antp_xor2_s1_hold_ns antp_xor2_s2_hold_ns
print antp_xor2_x_high_hold_ns antp_xor2_x_low_hold_ns antp_xor2_x_high_moved_pct antp_xor2_x_low_moved_pct
print antp_xor2_ap_00_hold_ns antp_xor2_ap_11_hold_ns antp_xor2_ap_share_hold_ns
print antp_xor2_ap_00_moved_pct antp_xor2_ap_11_moved_pct antp_xor2_ap_share_moved_pct antp_xor2_ap_share_start_pct
print antp_xor2_s1_high_hold_ns antp_xor2_s1_low_hold_ns antp_xor2_s2_high_hold_ns antp_xor2_s2_low_hold_ns
print antp_xor2_s1_high_moved_pct antp_xor2_s1_low_moved_pct antp_xor2_s2_high_moved_pct antp_xor2_s2_low_moved_pct
.endc
.end
