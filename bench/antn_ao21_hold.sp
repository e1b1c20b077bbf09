* ANTN_AO21 floating-node hold time, clock stopped in the floating phase
.option trtol=1 reltol=1e-5
.param ramp={0.174n / 0.6} close=5n settle=2n
.csparam start_time={close + ramp / 2 + settle}

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Clocks, each stopped after its closing edge at 5 ns
* The operating point at 0 s leaves the precharging outputs floating, and
* ngspice reaches it through its transient fallback. Every measured node
* is driven again before its floating phase.
vclk_y clk_y 0 pwl(0 {vdd} 1n {vdd} {1n + ramp} 0 {close} 0 {close + ramp} {vdd})
vclk_an clk_an 0 pwl(0 {vdd} {close} {vdd} {close + ramp} 0)
vclk_share clk_share 0 pwl(0 {vdd} 1n {vdd} {1n + ramp} 0 3n 0 {3n + ramp} {vdd} {close} {vdd} {close + ramp} 0)

* Ideal inputs, moving once the closing edge is over
va_high a_high 0 {vdd}
va_low a_low 0 0
va_fall a_fall 0 pwl(0 {vdd} {close + ramp} {vdd} {close + 2 * ramp} 0)
va_rise a_rise 0 pwl(0 0 {close + ramp} 0 {close + 2 * ramp} {vdd})

* Inputs of the charge-sharing start
* The stop at 1 ns charges MID through NA1 with A2 low. A1 falls after that
* evaluation closes, and A2 rises as late as the launch rule allows, so MID
* is still high when A2 joins it to AN at the evaluating edge.
va_early a_early 0 pwl(0 {vdd} {3n + ramp} {vdd} {3n + 2 * ramp} 0)
va_late a_late 0 pwl(0 0 {close - ramp} 0 {close} {vdd})

* Input that empties MID through NA2 while CLK is high, then falls, so that
* MID floats low through the evaluation
va_empty a_empty 0 pwl(0 {vdd} 3n {vdd} {3n + ramp} 0)

* Y floating while CLK is high, each loaded by one ANTP_BUF A input
* Suffixes off and on give the N-block in the floating phase, with B1 low
* and A1 and A2 together.
xao21_y_high_off clk_y a_low a_low a_low y_high_off vdd vss ANTN_AO21
xao21_y_high_on clk_y a_rise a_rise a_low y_high_on vdd vss ANTN_AO21
xao21_y_low_off clk_y a_fall a_fall a_low y_low_off vdd vss ANTN_AO21
xao21_y_low_on clk_y a_high a_high a_low y_low_on vdd vss ANTN_AO21
xload_y_high_off clk_y y_high_off next_y_high_off vdd vss ANTP_BUF
xload_y_high_on clk_y y_high_on next_y_high_on vdd vss ANTP_BUF
xload_y_low_off clk_y y_low_off next_y_low_off vdd vss ANTP_BUF
xload_y_low_on clk_y y_low_on next_y_low_on vdd vss ANTP_BUF

* AN floating low while CLK is low and the N-block is off
* Three stop states hold their inputs from the start, and the fourth starts
* with MID high and shared with AN.
xao21_an_a1 clk_an a_high a_low a_low an_a1_y vdd vss ANTN_AO21
xao21_an_a2 clk_an a_low a_high a_low an_a2_y vdd vss ANTN_AO21
xao21_an_low clk_an a_low a_empty a_low an_low_y vdd vss ANTN_AO21
xao21_an_share clk_share a_early a_late a_low an_share_y vdd vss ANTN_AO21
xload_an_a1 clk_an an_a1_y next_an_a1 vdd vss ANTP_BUF
xload_an_a2 clk_an an_a2_y next_an_a2 vdd vss ANTP_BUF
xload_an_low clk_an an_low_y next_an_low vdd vss ANTP_BUF
xload_an_share clk_share an_share_y next_an_share vdd vss ANTP_BUF

.control
set num_threads=1

* Run one second in a single pass, with the step capped at 0.5 ms, as in
* the ANTP_AO21 hold-time testbench
tran 1p 1 0 0.5m
define least(p, q) (p + q - abs(p - q)) / 2
define most(p, q) (p + q + abs(p - q)) / 2
let full = v(vdd)[0]
let end_time = vecmax(time)

* Start 2 ns after the closing edge's 50% point (start_time)

* Collect the nodes, mirroring the low ones about the supply
* MID is high with A1 alone (charged through NA1) and low with every input
* low (emptied through NA2 before the evaluation).
let antn_ao21_y_high_off_wave = v(y_high_off)
let antn_ao21_y_high_on_wave = v(y_high_on)
let antn_ao21_y_low_off_wave = full - v(y_low_off)
let antn_ao21_y_low_on_wave = full - v(y_low_on)
let antn_ao21_an_a1_wave = full - v(xao21_an_a1.an)
let antn_ao21_an_a2_wave = full - v(xao21_an_a2.an)
let antn_ao21_an_low_wave = full - v(xao21_an_low.an)
let antn_ao21_an_share_wave = full - v(xao21_an_share.an)
let antn_ao21_mid_high_wave = v(xao21_an_a1.mid)
let antn_ao21_mid_low_wave = full - v(xao21_an_low.mid)

* Measure each node falling away from its rail
* A node pushed past its rail starts from the rail, because its return
* to the rail loses no level. A node that never moves 10% of the supply
* gets the run's length from the start, a lower bound.
foreach node antn_ao21_y_high_off antn_ao21_y_high_on antn_ao21_y_low_off antn_ao21_y_low_on antn_ao21_an_a1 antn_ao21_an_a2 antn_ao21_an_low antn_ao21_an_share antn_ao21_mid_high antn_ao21_mid_low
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
let antn_ao21_y_high_hold_ns = least(antn_ao21_y_high_off_hold_ns, antn_ao21_y_high_on_hold_ns)
let antn_ao21_y_low_hold_ns = least(antn_ao21_y_low_off_hold_ns, antn_ao21_y_low_on_hold_ns)
let antn_ao21_y_hold_ns = least(antn_ao21_y_high_hold_ns, antn_ao21_y_low_hold_ns)
let antn_ao21_y_high_moved_pct = most(antn_ao21_y_high_off_moved_pct, antn_ao21_y_high_on_moved_pct)
let antn_ao21_y_low_moved_pct = most(antn_ao21_y_low_off_moved_pct, antn_ao21_y_low_on_moved_pct)

* Take the worst start of AN, and the worse level of MID
let antn_ao21_an_hold_ns = least(least(antn_ao21_an_a1_hold_ns, antn_ao21_an_a2_hold_ns), least(antn_ao21_an_low_hold_ns, antn_ao21_an_share_hold_ns))
let antn_ao21_mid_hold_ns = least(antn_ao21_mid_high_hold_ns, antn_ao21_mid_low_hold_ns)

print antn_ao21_y_hold_ns antn_ao21_an_hold_ns antn_ao21_mid_hold_ns
print antn_ao21_y_high_hold_ns antn_ao21_y_low_hold_ns antn_ao21_y_high_moved_pct antn_ao21_y_low_moved_pct
print antn_ao21_an_a1_hold_ns antn_ao21_an_a2_hold_ns antn_ao21_an_low_hold_ns antn_ao21_an_share_hold_ns
print antn_ao21_an_a1_moved_pct antn_ao21_an_a2_moved_pct antn_ao21_an_low_moved_pct antn_ao21_an_share_moved_pct
print antn_ao21_an_share_start_pct
print antn_ao21_mid_high_hold_ns antn_ao21_mid_low_hold_ns antn_ao21_mid_high_moved_pct antn_ao21_mid_low_moved_pct
print antn_ao21_mid_high_start_pct antn_ao21_mid_low_start_pct
print antn_ao21_y_high_off_hold_ns antn_ao21_y_high_on_hold_ns antn_ao21_y_low_off_hold_ns antn_ao21_y_low_on_hold_ns
.endc
.end
