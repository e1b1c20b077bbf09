* ANTP_BUF hold of falling A on the evaluating edge, cross-check at tt, clock slew 0.174 ns, load 0.0156 pF
.temp 25

* The hold and the data slew, both in ns, are given as the parameters hold
* and data_slew by scripts/crosscheck.tcl, which reads them from the Liberty.
.param vdd=1.2 phase=4n clock_ramp={0.174n / 0.6} data_ramp={data_slew * 1n / 0.6}
.param open={3 * phase} close={4 * phase}

* Probe times for the control block
.csparam supply={vdd}
.csparam open_time={open}
.csparam begin_time={open - clock_ramp / 2}
.csparam close_time={close}
.csparam end_time={5 * phase}

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Clock with 4 ns phases, evaluating edges at 4 and 12 ns, closing edges at 8 and 16 ns
vclk clk 0 pwl(0 0
+ {phase - clock_ramp / 2} 0 {phase + clock_ramp / 2} {vdd}
+ {2 * phase - clock_ramp / 2} {vdd} {2 * phase + clock_ramp / 2} 0
+ {open - clock_ramp / 2} 0 {open + clock_ramp / 2} {vdd}
+ {close - clock_ramp / 2} {vdd} {close + clock_ramp / 2} 0)

* Data, low through the first evaluation, so that X starts low, and rising
* in the middle of the precharge phase. A falls at the stated hold after the
* evaluating edge, at half of it, and for the reference in the middle of the
* next precharge phase.
va_value a_value 0 pwl(0 0
+ {2.5 * phase - data_ramp / 2} 0 {2.5 * phase + data_ramp / 2} {vdd}
+ {open + hold * 1n - data_ramp / 2} {vdd} {open + hold * 1n + data_ramp / 2} 0)
va_half a_half 0 pwl(0 0
+ {2.5 * phase - data_ramp / 2} 0 {2.5 * phase + data_ramp / 2} {vdd}
+ {open + hold * 0.5n - data_ramp / 2} {vdd} {open + hold * 0.5n + data_ramp / 2} 0)
va_reference a_reference 0 pwl(0 0
+ {2.5 * phase - data_ramp / 2} 0 {2.5 * phase + data_ramp / 2} {vdd}
+ {4.5 * phase - data_ramp / 2} {vdd} {4.5 * phase + data_ramp / 2} 0)

* Cells and loads
xvalue clk a_value x_value vdd vss ANTP_BUF
xhalf clk a_half x_half vdd vss ANTP_BUF
xreference clk a_reference x_reference vdd vss ANTP_BUF
cload_value x_value 0 15.6f
cload_half x_half 0 15.6f
cload_reference x_reference 0 15.6f

.control
set num_threads=1
tran 1p $&end_time 0 1p

* Read X before the evaluating edge and at the closing edge
let middle = 0.5 * supply
let low_ceiling = 0.1 * supply
let high_floor = 0.9 * supply
meas tran reference_start find v(x_reference) at=$&begin_time
meas tran reference_level find v(x_reference) at=$&close_time
meas tran value_start find v(x_value) at=$&begin_time
meas tran value_level find v(x_value) at=$&close_time
meas tran half_start find v(x_half) at=$&begin_time
meas tran half_level find v(x_half) at=$&close_time

* Take the clock-to-X delay of each run whose X rose to its rail in time,
* and give -1 for the others, whose X never crosses or crosses too late
let reference_delay = -1
let value_delay = -1
let half_delay = -1
if (reference_start le low_ceiling) and (reference_level ge high_floor)
  meas tran reference_cross when v(x_reference)=$&middle rise=1 td=$&begin_time
  let reference_delay = (reference_cross - open_time) * 1e9
end
if (value_start le low_ceiling) and (value_level ge high_floor)
  meas tran value_cross when v(x_value)=$&middle rise=1 td=$&begin_time
  let value_delay = (value_cross - open_time) * 1e9
end
if (half_start le low_ceiling) and (half_level ge high_floor)
  meas tran half_cross when v(x_half)=$&middle rise=1 td=$&begin_time
  let half_delay = (half_cross - open_time) * 1e9
end

* Report V and ns
echo FIGURE reference_start $&reference_start
echo FIGURE reference_level $&reference_level
echo FIGURE reference_delay $&reference_delay
echo FIGURE value_start $&value_start
echo FIGURE value_level $&value_level
echo FIGURE value_delay $&value_delay
echo FIGURE half_start $&half_start
echo FIGURE half_level $&half_level
echo FIGURE half_delay $&half_delay
quit
.endc
.end
