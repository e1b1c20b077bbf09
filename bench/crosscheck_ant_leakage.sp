* ANTP_BUF and ANTN_BUF leakage cross-check at tt, floating output settled after an evaluation
.temp 25
.param vdd=1.2 phase=4n clock_ramp={0.174n / 0.6} data_ramp={0.174n / 0.6}
.param settle=10m window=20m

* Integrate with Gear, because trapezoidal steps of a millisecond ring on the
* floating nodes by tens of nanoamperes, hundreds of times the leakage
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18

* Probe times for the control block
.csparam supply={vdd}
.csparam close_start={2 * phase - clock_ramp / 2}
.csparam window_start={settle}
.csparam window_middle={settle + window / 2}
.csparam window_end={settle + window}

* Supply and ground, one VDD an instance so that each current is its own
vss vss 0 0
vdd_p_pass vdd_p_pass 0 {vdd}
vdd_p_stop vdd_p_stop 0 {vdd}
vdd_p_high vdd_p_high 0 {vdd}
vdd_p_low vdd_p_low 0 {vdd}
vdd_n_pass vdd_n_pass 0 {vdd}
vdd_n_stop vdd_n_stop 0 {vdd}
vdd_n_high vdd_n_high 0 {vdd}
vdd_n_low vdd_n_low 0 {vdd}

* ANTP_BUF clock, one evaluating phase from 4 ns to 8 ns, then stopped low
vclk_p_pass clk_p_pass 0 pwl(0 0 {phase - clock_ramp / 2} 0 {phase + clock_ramp / 2} {vdd}
+ {2 * phase - clock_ramp / 2} {vdd} {2 * phase + clock_ramp / 2} 0)
vclk_p_stop clk_p_stop 0 pwl(0 0 {phase - clock_ramp / 2} 0 {phase + clock_ramp / 2} {vdd}
+ {2 * phase - clock_ramp / 2} {vdd} {2 * phase + clock_ramp / 2} 0)

* ANTP_BUF data, A high throughout, or low while it evaluates and rising
* as the closing edge ends, as the ANTN stage before launches it
va_p_pass a_p_pass 0 {vdd}
va_p_stop a_p_stop 0 pwl(0 0 {2 * phase + clock_ramp / 2} 0 {2 * phase + clock_ramp / 2 + data_ramp} {vdd})

* ANTP_BUF held in !CLK&A, X floating after a pass and after a stop
xp_pass clk_p_pass a_p_pass x_pass vdd_p_pass vss ANTP_BUF
xp_stop clk_p_stop a_p_stop x_stop vdd_p_stop vss ANTP_BUF
cload_p_pass x_pass 0 1f
cload_p_stop x_stop 0 1f

* ANTP_BUF in !CLK&A with X held at each rail by an ideal source
va_p_held a_p_held 0 {vdd}
xp_high 0 a_p_held x_high vdd_p_high vss ANTP_BUF
xp_low 0 a_p_held x_low vdd_p_low vss ANTP_BUF
vx_high x_high 0 {vdd}
vx_low x_low 0 0

* ANTN_BUF clock, one evaluating phase from 4 ns to 8 ns, then stopped high
vclk_n_pass clk_n_pass 0 pwl(0 {vdd} {phase - clock_ramp / 2} {vdd} {phase + clock_ramp / 2} 0
+ {2 * phase - clock_ramp / 2} 0 {2 * phase + clock_ramp / 2} {vdd})
vclk_n_stop clk_n_stop 0 pwl(0 {vdd} {phase - clock_ramp / 2} {vdd} {phase + clock_ramp / 2} 0
+ {2 * phase - clock_ramp / 2} 0 {2 * phase + clock_ramp / 2} {vdd})

* ANTN_BUF data, A low throughout, or high while it evaluates and falling
* as the closing edge ends
va_n_pass a_n_pass 0 pwl(0 {vdd} {2 * phase + clock_ramp / 2} {vdd} {2 * phase + clock_ramp / 2 + data_ramp} 0)
va_n_stop a_n_stop 0 0

* ANTN_BUF held in CLK&!A, Y floating after a pass and after a stop
xn_pass clk_n_pass a_n_pass y_pass vdd_n_pass vss ANTN_BUF
xn_stop clk_n_stop a_n_stop y_stop vdd_n_stop vss ANTN_BUF
cload_n_pass y_pass 0 1f
cload_n_stop y_stop 0 1f

* ANTN_BUF in CLK&!A with Y held at each rail by an ideal source
vclk_n_high clk_n_high 0 {vdd}
vclk_n_low clk_n_low 0 {vdd}
xn_high clk_n_high 0 y_high vdd_n_high vss ANTN_BUF
xn_low clk_n_low 0 y_low vdd_n_low vss ANTN_BUF
vy_high y_high 0 {vdd}
vy_low y_low 0 0

.control
set num_threads=1

* Run 30 ms in steps of at most 20 us
tran 10p $&window_end 0 20u

* Check each evaluation at the start of its closing edge
meas tran p_pass_level find v(x_pass) at=$&close_start
meas tran p_stop_level find v(x_stop) at=$&close_start
meas tran n_pass_level find v(y_pass) at=$&close_start
meas tran n_stop_level find v(y_stop) at=$&close_start
let high_floor = 0.9 * supply
let low_ceiling = 0.1 * supply
if p_pass_level < high_floor
  echo evaluation failed: ANTP_BUF X after a pass is $&p_pass_level V at the closing edge
end
if p_stop_level > low_ceiling
  echo evaluation failed: ANTP_BUF X after a stop is $&p_stop_level V at the closing edge
end
if n_pass_level > low_ceiling
  echo evaluation failed: ANTN_BUF Y after a pass is $&n_pass_level V at the closing edge
end
if n_stop_level < high_floor
  echo evaluation failed: ANTN_BUF Y after a stop is $&n_stop_level V at the closing edge
end

* Take the power of each source at VDD over both halves of the window
* ANTP_BUF draws from VDD and A, ANTN_BUF from VDD and CLK.
let p_pass_current = i(vdd_p_pass) + i(va_p_pass)
let p_stop_current = i(vdd_p_stop) + i(va_p_stop)
let p_high_current = i(vdd_p_high) + i(va_p_held)
let p_low_current = i(vdd_p_low)
let n_pass_current = i(vdd_n_pass) + i(vclk_n_pass)
let n_stop_current = i(vdd_n_stop) + i(vclk_n_stop)
let n_high_current = i(vdd_n_high) + i(vclk_n_high)
let n_low_current = i(vdd_n_low) + i(vclk_n_low)
foreach name p_pass p_stop n_pass n_stop
  meas tran {$name}_first avg {$name}_current from=$&window_start to=$&window_middle
  meas tran {$name}_second avg {$name}_current from=$&window_middle to=$&window_end
  let {$name}_first_pw = -supply * {$name}_first * 1e12
  let {$name}_second_pw = -supply * {$name}_second * 1e12
  let {$name}_pw = ({$name}_first_pw + {$name}_second_pw) / 2
end
foreach name p_high p_low n_high n_low
  meas tran {$name}_mean avg {$name}_current from=$&window_start to=$&window_end
  let {$name}_pw = -supply * {$name}_mean * 1e12
end

* Fail a window whose halves differ by more than 1%
foreach name p_pass p_stop n_pass n_stop
  let drift = abs({$name}_first_pw - {$name}_second_pw)
  let allowed = 0.01 * abs({$name}_pw)
  let first_half = {$name}_first_pw
  let second_half = {$name}_second_pw
  if drift > allowed
    echo settling failed: $name leakage moved from $&first_half to $&second_half pW over the window
  end
end

* Read the floating outputs at the end of the window
* The held instances start in their state, so their first point is the
* operating point that ngspice found for it.
meas tran p_pass_output find v(x_pass) at=$&window_end
meas tran p_stop_output find v(x_stop) at=$&window_end
meas tran n_pass_output find v(y_pass) at=$&window_end
meas tran n_stop_output find v(y_stop) at=$&window_end
let p_operating_point = v(x_pass)[0]
let n_operating_point = v(y_stop)[0]

* Report pW and V
echo FIGURE antp_after_pass $&p_pass_pw
echo FIGURE antp_after_stop $&p_stop_pw
echo FIGURE antn_after_pass $&n_pass_pw
echo FIGURE antn_after_stop $&n_stop_pw
echo FIGURE antp_x_high $&p_high_pw
echo FIGURE antp_x_low $&p_low_pw
echo FIGURE antn_y_high $&n_high_pw
echo FIGURE antn_y_low $&n_low_pw
echo FIGURE antp_x_after_pass $&p_pass_output
echo FIGURE antp_x_after_stop $&p_stop_output
echo FIGURE antn_y_after_pass $&n_pass_output
echo FIGURE antn_y_after_stop $&n_stop_output
echo FIGURE antp_x_operating_point $&p_operating_point
echo FIGURE antn_y_operating_point $&n_operating_point
quit
.endc
.end
