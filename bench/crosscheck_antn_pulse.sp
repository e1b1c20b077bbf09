* ANTN_BUF evaluating pulse width (CLK low) cross-check at tt, clock slew 0.174 ns, load 0.0156 pF
.temp 25

* The pulse width, the setups of rising and falling A and the data slew, all
* in ns, are given as the parameters width, setup_rise, setup_fall and
* data_slew by scripts/crosscheck.tcl, which reads them from the Liberty.
.param vdd=1.2 phase=4n clock_ramp={0.174n / 0.6} data_ramp={data_slew * 1n / 0.6}
.param open={3 * phase} rise_time={open - setup_rise * 1n} fall_time={open - setup_fall * 1n}

* Probe times for the control block
.csparam supply={vdd}
.csparam begin_time={open - clock_ramp / 2}
.csparam value_close={open + width * 1n}
.csparam half_close={open + width * 0.5n}
.csparam end_time={4 * phase}

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Clocks, each with a 4 ns evaluating phase from 4 ns, a 4 ns precharge phase
* and then an evaluating phase of the stated width or of half of it from 12 ns
* A phase shorter than the ramp is a runt. Its edges are cut at the middle of
* the phase, where the clock turns short of ground, and the falling edge
* stops 0.01 ps short of it, because ngspice refuses two PWL points at one time.
.param value_fall={min(clock_ramp, width * 1n - 0.01p) / 2} value_rise={min(clock_ramp, width * 1n) / 2}
.param half_fall={min(clock_ramp, width * 0.5n - 0.01p) / 2} half_rise={min(clock_ramp, width * 0.5n) / 2}
vclk_value clk_value 0 pwl(0 {vdd}
+ {phase - clock_ramp / 2} {vdd} {phase + clock_ramp / 2} 0
+ {2 * phase - clock_ramp / 2} 0 {2 * phase + clock_ramp / 2} {vdd}
+ {open - clock_ramp / 2} {vdd} {open + value_fall} {vdd * (0.5 - value_fall / clock_ramp)}
+ {open + width * 1n - value_rise} {vdd * (0.5 - value_rise / clock_ramp)}
+ {open + width * 1n + clock_ramp / 2} {vdd})
vclk_half clk_half 0 pwl(0 {vdd}
+ {phase - clock_ramp / 2} {vdd} {phase + clock_ramp / 2} 0
+ {2 * phase - clock_ramp / 2} 0 {2 * phase + clock_ramp / 2} {vdd}
+ {open - clock_ramp / 2} {vdd} {open + half_fall} {vdd * (0.5 - half_fall / clock_ramp)}
+ {open + width * 0.5n - half_rise} {vdd * (0.5 - half_rise / clock_ramp)}
+ {open + width * 0.5n + clock_ramp / 2} {vdd})

* Data of the pass, low through the first evaluation, so that Y starts high,
* and rising at its stated setup before the short phase
va_pass a_pass 0 pwl(0 0 {rise_time - data_ramp / 2} 0 {rise_time + data_ramp / 2} {vdd})

* Data of the stop, high through the first evaluation, so that Y starts low,
* and falling at its stated setup before the short phase
va_stop a_stop 0 pwl(0 {vdd} {fall_time - data_ramp / 2} {vdd} {fall_time + data_ramp / 2} 0)

* Cells and loads
xpass_value clk_value a_pass y_pass_value vdd vss ANTN_BUF
xpass_half clk_half a_pass y_pass_half vdd vss ANTN_BUF
xstop_value clk_value a_stop y_stop_value vdd vss ANTN_BUF
xstop_half clk_half a_stop y_stop_half vdd vss ANTN_BUF
cload_pass_value y_pass_value 0 15.6f
cload_pass_half y_pass_half 0 15.6f
cload_stop_value y_stop_value 0 15.6f
cload_stop_half y_stop_half 0 15.6f

.control
set num_threads=1
tran 1p $&end_time 0 1p

* Read Y before the evaluating edge and at each closing edge
meas tran pass_value_start find v(y_pass_value) at=$&begin_time
meas tran pass_value_level find v(y_pass_value) at=$&value_close
meas tran pass_half_start find v(y_pass_half) at=$&begin_time
meas tran pass_half_level find v(y_pass_half) at=$&half_close
meas tran stop_value_start find v(y_stop_value) at=$&begin_time
meas tran stop_value_level find v(y_stop_value) at=$&value_close
meas tran stop_half_start find v(y_stop_half) at=$&begin_time
meas tran stop_half_level find v(y_stop_half) at=$&half_close

* Report V
echo FIGURE pass_value_start $&pass_value_start
echo FIGURE pass_value_level $&pass_value_level
echo FIGURE pass_half_start $&pass_half_start
echo FIGURE pass_half_level $&pass_half_level
echo FIGURE stop_value_start $&stop_value_start
echo FIGURE stop_value_level $&stop_value_level
echo FIGURE stop_half_start $&stop_half_start
echo FIGURE stop_half_level $&stop_half_level
quit
.endc
.end
