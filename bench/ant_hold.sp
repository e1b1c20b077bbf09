* ANTP_BUF and ANTN_BUF floating-node hold time, clock stopped in the floating phase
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
vclk_x clk_x 0 pwl(0 0 1n 0 {1n + ramp} {vdd} {close} {vdd} {close + ramp} 0)
vclk_ap clk_ap 0 pwl(0 {vdd} 1n {vdd} {1n + ramp} 0 {close} 0 {close + ramp} {vdd})
vclk_y clk_y 0 pwl(0 {vdd} 1n {vdd} {1n + ramp} 0 {close} 0 {close + ramp} {vdd})
vclk_an clk_an 0 pwl(0 0 1n 0 {1n + ramp} {vdd} {close} {vdd} {close + ramp} 0)

* Ideal inputs, moving once the closing edge is over
* Suffixes a0 and a1 give the level of A in the floating phase.
va_high a_high 0 {vdd}
va_low a_low 0 0
va_fall a_fall 0 pwl(0 {vdd} {close + ramp} {vdd} {close + 2 * ramp} 0)
va_rise a_rise 0 pwl(0 0 {close + ramp} 0 {close + 2 * ramp} {vdd})

* ANTP X floating while CLK is low, each loaded by one ANTN_BUF A input
xantp_x_high_a0 clk_x a_fall antp_x_high_a0 vdd vss ANTP_BUF
xantp_x_high_a1 clk_x a_high antp_x_high_a1 vdd vss ANTP_BUF
xantp_x_low_a0 clk_x a_low antp_x_low_a0 vdd vss ANTP_BUF
xantp_x_low_a1 clk_x a_rise antp_x_low_a1 vdd vss ANTP_BUF
xload_x_high_a0 clk_x antp_x_high_a0 next_x_high_a0 vdd vss ANTN_BUF
xload_x_high_a1 clk_x antp_x_high_a1 next_x_high_a1 vdd vss ANTN_BUF
xload_x_low_a0 clk_x antp_x_low_a0 next_x_low_a0 vdd vss ANTN_BUF
xload_x_low_a1 clk_x antp_x_low_a1 next_x_low_a1 vdd vss ANTN_BUF

* ANTP AP floating high while CLK is high and A is low
* A is the Y of an ANTN_BUF that passes on the same clock. The evaluating
* edge of the ANTP is the closing edge of the ANTN, so A floats low from
* then on, lifted by the edge and then by leakage, and drives nothing else.
xdrive_ap clk_ap a_high antp_ap_a vdd vss ANTN_BUF
xantp_ap clk_ap antp_ap_a antp_ap_x vdd vss ANTP_BUF
xload_ap clk_ap antp_ap_x next_ap vdd vss ANTN_BUF

* The same with A held at ground, for the hand calculation
xantp_ap_ideal clk_ap a_low antp_ap_ideal_x vdd vss ANTP_BUF
xload_ap_ideal clk_ap antp_ap_ideal_x next_ap_ideal vdd vss ANTN_BUF

* ANTN Y floating while CLK is high, each loaded by one ANTP_BUF A input
xantn_y_high_a0 clk_y a_low antn_y_high_a0 vdd vss ANTN_BUF
xantn_y_high_a1 clk_y a_rise antn_y_high_a1 vdd vss ANTN_BUF
xantn_y_low_a0 clk_y a_fall antn_y_low_a0 vdd vss ANTN_BUF
xantn_y_low_a1 clk_y a_high antn_y_low_a1 vdd vss ANTN_BUF
xload_y_high_a0 clk_y antn_y_high_a0 next_y_high_a0 vdd vss ANTP_BUF
xload_y_high_a1 clk_y antn_y_high_a1 next_y_high_a1 vdd vss ANTP_BUF
xload_y_low_a0 clk_y antn_y_low_a0 next_y_low_a0 vdd vss ANTP_BUF
xload_y_low_a1 clk_y antn_y_low_a1 next_y_low_a1 vdd vss ANTP_BUF

* ANTN AN floating low while CLK is low and A is low
* A is the X of an ANTP_BUF that stops on the same clock, so it floats low
* after the ANTN's evaluating edge. The ANTP's own A rises once that edge
* is over, which lifts X a little faster than a steady A.
xdrive_an clk_an a_rise antn_an_a vdd vss ANTP_BUF
xantn_an clk_an antn_an_a antn_an_y vdd vss ANTN_BUF
xload_an clk_an antn_an_y next_an vdd vss ANTP_BUF

.control
set num_threads=1

* Run one second in a single pass
* The tight trtol and reltol at the top keep the steps after the edges
* short. At ff_hot the figures agree with a run of 5 ps steps within 0.1%,
* except AP with its floating A, which comes out 0.8% shorter.
tran 1p 1 0 1m
define least(p, q) (p + q - abs(p - q)) / 2
let full = v(vdd)[0]
let end_time = vecmax(time)

* Start 2 ns after the closing edge's 50% point (start_time)
* By then the clock feedthrough and the load's own evaluation have settled
* at every corner (the slowest is an ANTN evaluation at ss_cold, 1.5 ns).

* Collect the nodes, mirroring the low ones about the supply
let antp_x_high_a0_wave = v(antp_x_high_a0)
let antp_x_high_a1_wave = v(antp_x_high_a1)
let antp_x_low_a0_wave = full - v(antp_x_low_a0)
let antp_x_low_a1_wave = full - v(antp_x_low_a1)
let antp_ap_wave = v(xantp_ap.ap)
let antp_ap_ideal_wave = v(xantp_ap_ideal.ap)
let antn_y_high_a0_wave = v(antn_y_high_a0)
let antn_y_high_a1_wave = v(antn_y_high_a1)
let antn_y_low_a0_wave = full - v(antn_y_low_a0)
let antn_y_low_a1_wave = full - v(antn_y_low_a1)
let antn_an_wave = full - v(xantn_an.an)

* Measure each node falling away from its rail
* A node pushed past its rail starts from the rail, because its return
* to the rail loses no level. A node that never moves 10% of the supply
* gets the run's length from the start, a lower bound.
foreach node antp_x_high_a0 antp_x_high_a1 antp_x_low_a0 antp_x_low_a1 antp_ap antp_ap_ideal antn_y_high_a0 antn_y_high_a1 antn_y_low_a0 antn_y_low_a1 antn_an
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
end

* Sample the floating inputs of AP and AN at the start and where each hold ends
* ngspice's meas would print each sample as a figure, so the samples are taken
* from the vectors, as the hold times are.
let antp_ap_stop_time = least(start_time + 1e-9 * antp_ap_hold_ns, end_time)
let antn_an_stop_time = least(start_time + 1e-9 * antn_an_hold_ns, end_time)
foreach node antp_ap antn_an
  let wave = v({$node}_a)
  let sample_time = start_time
  let after = time ge sample_time
  let t1 = vecmin(time + 1e3 * (1 - after))
  let t0 = vecmax(time * (time lt t1))
  let w1 = mean(wave * (time eq t1)) * length(wave)
  let w0 = mean(wave * (time eq t0)) * length(wave)
  let {$node}_input_start_pct = 100 * (w0 + (w1 - w0) * (sample_time - t0) / (t1 - t0)) / full
  let sample_time = {$node}_stop_time
  let after = time ge sample_time
  let t1 = vecmin(time + 1e3 * (1 - after))
  let t0 = vecmax(time * (time lt t1))
  let w1 = mean(wave * (time eq t1)) * length(wave)
  let w0 = mean(wave * (time eq t0)) * length(wave)
  let {$node}_input_end_pct = 100 * (w0 + (w1 - w0) * (sample_time - t0) / (t1 - t0)) / full
end

* Take the worst input level, then the worst output level
define most(p, q) (p + q + abs(p - q)) / 2
let antp_x_high_hold_ns = least(antp_x_high_a0_hold_ns, antp_x_high_a1_hold_ns)
let antp_x_low_hold_ns = least(antp_x_low_a0_hold_ns, antp_x_low_a1_hold_ns)
let antn_y_high_hold_ns = least(antn_y_high_a0_hold_ns, antn_y_high_a1_hold_ns)
let antn_y_low_hold_ns = least(antn_y_low_a0_hold_ns, antn_y_low_a1_hold_ns)
let antp_x_hold_ns = least(antp_x_high_hold_ns, antp_x_low_hold_ns)
let antn_y_hold_ns = least(antn_y_high_hold_ns, antn_y_low_hold_ns)
let antp_x_high_moved_pct = most(antp_x_high_a0_moved_pct, antp_x_high_a1_moved_pct)
let antp_x_low_moved_pct = most(antp_x_low_a0_moved_pct, antp_x_low_a1_moved_pct)
let antn_y_high_moved_pct = most(antn_y_high_a0_moved_pct, antn_y_high_a1_moved_pct)
let antn_y_low_moved_pct = most(antn_y_low_a0_moved_pct, antn_y_low_a1_moved_pct)

print antp_x_hold_ns antp_ap_hold_ns antn_y_hold_ns antn_an_hold_ns
print antp_x_high_hold_ns antp_x_low_hold_ns antn_y_high_hold_ns antn_y_low_hold_ns
print antp_x_high_moved_pct antp_x_low_moved_pct antp_ap_moved_pct
print antn_y_high_moved_pct antn_y_low_moved_pct antn_an_moved_pct
print antp_x_high_a0_hold_ns antp_x_high_a1_hold_ns antp_x_low_a0_hold_ns antp_x_low_a1_hold_ns
print antn_y_high_a0_hold_ns antn_y_high_a1_hold_ns antn_y_low_a0_hold_ns antn_y_low_a1_hold_ns
print antp_ap_input_start_pct antp_ap_input_end_pct antn_an_input_start_pct antn_an_input_end_pct
print antp_ap_ideal_hold_ns
.endc
.end
