* ANTP_AO21 floating-node hold time, clock stopped in the floating phase
.option trtol=1 reltol=1e-5
.param ramp={0.174n / 0.6} close=7n settle=2n
.csparam start_time={close + ramp / 2 + settle}

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Clocks, each stopped after its closing edge at 7 ns
* The operating point at 0 s leaves the precharging outputs floating, and
* ngspice reaches it through its transient fallback. Every measured node
* is driven again before its floating phase.
vclk_x clk_x 0 pwl(0 0 1n 0 {1n + ramp} {vdd} {close} {vdd} {close + ramp} 0)
vclk_ap clk_ap 0 pwl(0 {vdd} 1n {vdd} {1n + ramp} 0 {close} 0 {close + ramp} {vdd})
vclk_share clk_share 0 pwl(0 {vdd} 1n {vdd} {1n + ramp} 0 3n 0 {3n + ramp} {vdd} 5n {vdd} {5n + ramp} 0 {close} 0 {close + ramp} {vdd})

* Ideal inputs, moving once the closing edge is over
va_high a_high 0 {vdd}
va_low a_low 0 0
va_fall a_fall 0 pwl(0 {vdd} {close + ramp} {vdd} {close + 2 * ramp} 0)
va_rise a_rise 0 pwl(0 0 {close + ramp} 0 {close + 2 * ramp} {vdd})

* Inputs of the charge-sharing start
* The pass at 3 ns empties MID through NA2. A2 and B1 fall after that
* evaluation closes, and A1 rises as late as the launch rule allows, so MID
* is still low when A1 joins it to AP at the evaluating edge. A1 stays an
* ideal edge, because no ANTN output can rise later than that.
va_share a_share 0 pwl(0 0 {3n + ramp} 0 {3n + 2 * ramp} {vdd})
va_late a_late 0 pwl(0 0 {close - ramp} 0 {close} {vdd})

* X floating while CLK is low, each loaded by one ANTN_BUF A input
* Suffixes off and on give the N-block in the floating phase, with B1 low
* and A1 and A2 together.
xao21_x_high_off clk_x a_fall a_fall a_low x_high_off vdd vss ANTP_AO21
xao21_x_high_on clk_x a_high a_high a_low x_high_on vdd vss ANTP_AO21
xao21_x_low_off clk_x a_low a_low a_low x_low_off vdd vss ANTP_AO21
xao21_x_low_on clk_x a_rise a_rise a_low x_low_on vdd vss ANTP_AO21
xload_x_high_off clk_x x_high_off next_x_high_off vdd vss ANTN_BUF
xload_x_high_on clk_x x_high_on next_x_high_on vdd vss ANTN_BUF
xload_x_low_off clk_x x_low_off next_x_low_off vdd vss ANTN_BUF
xload_x_low_on clk_x x_low_on next_x_low_on vdd vss ANTN_BUF

* AP floating high while CLK is high and the N-block is off
* Three stop states hold their inputs from the start, and the fourth starts
* with MID low and shared with AP. Every input but the late A1 is the Y of
* its own ANTN_BUF on the same clock, which floats after the evaluating
* edge of the ANTP_AO21: low from a pass (A high) and high from a stop
* (A low). Each driver has one input as its load.
xdrive_a1_a1 clk_ap a_low ap_a1_a1 vdd vss ANTN_BUF
xdrive_a1_a2 clk_ap a_high ap_a1_a2 vdd vss ANTN_BUF
xdrive_a1_b1 clk_ap a_high ap_a1_b1 vdd vss ANTN_BUF
xdrive_a2_a1 clk_ap a_high ap_a2_a1 vdd vss ANTN_BUF
xdrive_a2_a2 clk_ap a_low ap_a2_a2 vdd vss ANTN_BUF
xdrive_a2_b1 clk_ap a_high ap_a2_b1 vdd vss ANTN_BUF
xdrive_low_a1 clk_ap a_high ap_low_a1 vdd vss ANTN_BUF
xdrive_low_a2 clk_ap a_high ap_low_a2 vdd vss ANTN_BUF
xdrive_low_b1 clk_ap a_high ap_low_b1 vdd vss ANTN_BUF
xdrive_share_a2 clk_share a_share ap_share_a2 vdd vss ANTN_BUF
xdrive_share_b1 clk_share a_share ap_share_b1 vdd vss ANTN_BUF
xao21_ap_a1 clk_ap ap_a1_a1 ap_a1_a2 ap_a1_b1 ap_a1_x vdd vss ANTP_AO21
xao21_ap_a2 clk_ap ap_a2_a1 ap_a2_a2 ap_a2_b1 ap_a2_x vdd vss ANTP_AO21
xao21_ap_low clk_ap ap_low_a1 ap_low_a2 ap_low_b1 ap_low_x vdd vss ANTP_AO21
xao21_ap_share clk_share a_late ap_share_a2 ap_share_b1 ap_share_x vdd vss ANTP_AO21
xload_ap_a1 clk_ap ap_a1_x next_ap_a1 vdd vss ANTN_BUF
xload_ap_a2 clk_ap ap_a2_x next_ap_a2 vdd vss ANTN_BUF
xload_ap_low clk_ap ap_low_x next_ap_low vdd vss ANTN_BUF
xload_ap_share clk_share ap_share_x next_ap_share vdd vss ANTN_BUF

.control
set num_threads=1

* Run one second in a single pass, with the step capped at 0.25 ms
* With a cap of 1 ms the run stops on a time step too small at ss_cold (X
* floating high, near 0.55 ms), and with 0.5 ms it stops near 2.2 ms on an
* input driver floating high (ap_a1_a1). At ff_hot the figures agree with a
* run of 5 ps steps within 0.1%, except AP with its floating inputs, which
* comes out up to 1.1% shorter.
tran 1p 1 0 0.25m
define least(p, q) (p + q - abs(p - q)) / 2
define most(p, q) (p + q + abs(p - q)) / 2
let full = v(vdd)[0]
let end_time = vecmax(time)

* Start 2 ns after the closing edge's 50% point (start_time)
* By then the clock feedthrough, the charge sharing and the load's own
* evaluation have settled at every corner.

* Collect the nodes, mirroring the low ones about the supply
let antp_ao21_x_high_off_wave = v(x_high_off)
let antp_ao21_x_high_on_wave = v(x_high_on)
let antp_ao21_x_low_off_wave = full - v(x_low_off)
let antp_ao21_x_low_on_wave = full - v(x_low_on)
let antp_ao21_ap_a1_wave = v(xao21_ap_a1.ap)
let antp_ao21_ap_a2_wave = v(xao21_ap_a2.ap)
let antp_ao21_ap_low_wave = v(xao21_ap_low.ap)
let antp_ao21_ap_share_wave = v(xao21_ap_share.ap)

* Measure each node falling away from its rail
* A node pushed past its rail starts from the rail, because its return
* to the rail loses no level. A node that never moves 10% of the supply
* gets the run's length from the start, a lower bound.
foreach node antp_ao21_x_high_off antp_ao21_x_high_on antp_ao21_x_low_off antp_ao21_x_low_on antp_ao21_ap_a1 antp_ao21_ap_a2 antp_ao21_ap_low antp_ao21_ap_share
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

* Sample each driven low input at the start and where the AP hold of its state ends
* ngspice's meas would print each sample as a figure, so the samples are taken
* from the vectors, as the hold times are.
let a1_a2_stop_time = least(start_time + 1e-9 * antp_ao21_ap_a1_hold_ns, end_time)
let a1_b1_stop_time = least(start_time + 1e-9 * antp_ao21_ap_a1_hold_ns, end_time)
let a2_a1_stop_time = least(start_time + 1e-9 * antp_ao21_ap_a2_hold_ns, end_time)
let a2_b1_stop_time = least(start_time + 1e-9 * antp_ao21_ap_a2_hold_ns, end_time)
let low_a1_stop_time = least(start_time + 1e-9 * antp_ao21_ap_low_hold_ns, end_time)
let low_a2_stop_time = least(start_time + 1e-9 * antp_ao21_ap_low_hold_ns, end_time)
let low_b1_stop_time = least(start_time + 1e-9 * antp_ao21_ap_low_hold_ns, end_time)
let share_a2_stop_time = least(start_time + 1e-9 * antp_ao21_ap_share_hold_ns, end_time)
let share_b1_stop_time = least(start_time + 1e-9 * antp_ao21_ap_share_hold_ns, end_time)
foreach input a1_a2 a1_b1 a2_a1 a2_b1 low_a1 low_a2 low_b1 share_a2 share_b1
  let wave = v(ap_{$input})
  let sample_time = start_time
  let after = time ge sample_time
  let t1 = vecmin(time + 1e3 * (1 - after))
  let t0 = vecmax(time * (time lt t1))
  let w1 = mean(wave * (time eq t1)) * length(wave)
  let w0 = mean(wave * (time eq t0)) * length(wave)
  let {$input}_start = w0 + (w1 - w0) * (sample_time - t0) / (t1 - t0)
  let sample_time = {$input}_stop_time
  let after = time ge sample_time
  let t1 = vecmin(time + 1e3 * (1 - after))
  let t0 = vecmax(time * (time lt t1))
  let w1 = mean(wave * (time eq t1)) * length(wave)
  let w0 = mean(wave * (time eq t0)) * length(wave)
  let {$input}_stop = w0 + (w1 - w0) * (sample_time - t0) / (t1 - t0)
end

* Take the highest low input of each state, as a share of the supply
let antp_ao21_ap_a1_input_start_pct = 100 * most(a1_a2_start, a1_b1_start) / full
let antp_ao21_ap_a1_input_end_pct = 100 * most(a1_a2_stop, a1_b1_stop) / full
let antp_ao21_ap_a2_input_start_pct = 100 * most(a2_a1_start, a2_b1_start) / full
let antp_ao21_ap_a2_input_end_pct = 100 * most(a2_a1_stop, a2_b1_stop) / full
let antp_ao21_ap_low_input_start_pct = 100 * most(most(low_a1_start, low_a2_start), low_b1_start) / full
let antp_ao21_ap_low_input_end_pct = 100 * most(most(low_a1_stop, low_a2_stop), low_b1_stop) / full
let antp_ao21_ap_share_input_start_pct = 100 * most(share_a2_start, share_b1_start) / full
let antp_ao21_ap_share_input_end_pct = 100 * most(share_a2_stop, share_b1_stop) / full

* Take the worst N-block state, then the worst output level
let antp_ao21_x_high_hold_ns = least(antp_ao21_x_high_off_hold_ns, antp_ao21_x_high_on_hold_ns)
let antp_ao21_x_low_hold_ns = least(antp_ao21_x_low_off_hold_ns, antp_ao21_x_low_on_hold_ns)
let antp_ao21_x_hold_ns = least(antp_ao21_x_high_hold_ns, antp_ao21_x_low_hold_ns)
let antp_ao21_x_high_moved_pct = most(antp_ao21_x_high_off_moved_pct, antp_ao21_x_high_on_moved_pct)
let antp_ao21_x_low_moved_pct = most(antp_ao21_x_low_off_moved_pct, antp_ao21_x_low_on_moved_pct)

* Take the worst start of AP
let antp_ao21_ap_hold_ns = least(least(antp_ao21_ap_a1_hold_ns, antp_ao21_ap_a2_hold_ns), least(antp_ao21_ap_low_hold_ns, antp_ao21_ap_share_hold_ns))

print antp_ao21_x_hold_ns antp_ao21_ap_hold_ns
print antp_ao21_x_high_hold_ns antp_ao21_x_low_hold_ns antp_ao21_x_high_moved_pct antp_ao21_x_low_moved_pct
print antp_ao21_ap_a1_hold_ns antp_ao21_ap_a2_hold_ns antp_ao21_ap_low_hold_ns antp_ao21_ap_share_hold_ns
print antp_ao21_ap_a1_moved_pct antp_ao21_ap_a2_moved_pct antp_ao21_ap_low_moved_pct antp_ao21_ap_share_moved_pct
print antp_ao21_ap_share_start_pct
print antp_ao21_x_high_off_hold_ns antp_ao21_x_high_on_hold_ns antp_ao21_x_low_off_hold_ns antp_ao21_x_low_on_hold_ns
print antp_ao21_ap_a1_input_start_pct antp_ao21_ap_a2_input_start_pct antp_ao21_ap_low_input_start_pct antp_ao21_ap_share_input_start_pct
print antp_ao21_ap_a1_input_end_pct antp_ao21_ap_a2_input_end_pct antp_ao21_ap_low_input_end_pct antp_ao21_ap_share_input_end_pct
.endc
.end
