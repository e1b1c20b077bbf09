* ANTP_BUF closing-edge energy cross-check at tt, clock slew 0.0186 ns, load 0.001 pF
.temp 25
.param vdd=1.2 phase=4n clock_ramp={0.0186n / 0.6} data_ramp={0.174n / 0.6}

* Window and probe times for the control block
.csparam supply={vdd}
.csparam phase_length={phase}
.csparam pass_close={4 * phase - clock_ramp / 2}
.csparam stop_close={6 * phase - clock_ramp / 2}
.csparam stop_end={7 * phase - clock_ramp / 2}

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Clock with 4 ns phases, evaluating edges at 4, 12, 20 and 28 ns
vclk clk 0 pulse(0 {vdd} {phase - clock_ramp / 2} {clock_ramp} {clock_ramp} {phase - clock_ramp} {2 * phase})

* Data: stop, pass, stop, pass
* Each move starts as the closing edge ends, as the ANTN stage before launches it,
* so A also moves in both measured precharge phases.
va a 0 pwl(0 0
+ {2 * phase + clock_ramp / 2} 0 {2 * phase + clock_ramp / 2 + data_ramp} {vdd}
+ {4 * phase + clock_ramp / 2} {vdd} {4 * phase + clock_ramp / 2 + data_ramp} 0
+ {6 * phase + clock_ramp / 2} 0 {6 * phase + clock_ramp / 2 + data_ramp} {vdd})

* Cell and load
xdut clk a x vdd vss ANTP_BUF
cload x 0 1f

* Leakage instances, precharging with A low and with A high
* Each has its own supply, so its current is the operating point of that state.
vdd_low vdd_low 0 {vdd}
vdd_high vdd_high 0 {vdd}
xleak_low 0 0 x_low vdd_low vss ANTP_BUF
xleak_high 0 vdd_high x_high vdd_high vss ANTP_BUF

.control
set num_threads=1
tran 1p $&stop_end 0 1p

* Check that the stage passed and then stopped
meas tran x_pass find v(x) at=$&pass_close
meas tran x_stop find v(x) at=$&stop_close
let pass_floor = 0.9 * supply
let stop_ceiling = 0.1 * supply
if x_pass < pass_floor
  echo output failed to pass: X is $&x_pass V at the closing edge
end
if x_stop > stop_ceiling
  echo output failed to stop: X is $&x_stop V at the closing edge
end

* Integrate VDD over each precharge phase, from the start of the closing edge
let pass_end = pass_close + phase_length
meas tran charge_pass integ i(vdd) from=$&pass_close to=$&pass_end
meas tran charge_stop integ i(vdd) from=$&stop_close to=$&stop_end

* Read the leakage of each precharge state
meas tran current_low avg i(vdd_low) from=$&pass_close to=$&stop_end
meas tran current_high avg i(vdd_high) from=$&pass_close to=$&stop_end
let leakage_a_low = -supply * current_low * 1e12
let leakage_a_high = -supply * current_high * 1e12

* Take leakage off and report in pJ
* A falls after the pass and rises after the stop, so each phase takes the
* leakage of the level A moves to.
let after_pass = -supply * charge_pass * 1e12 - leakage_a_low * phase_length
let after_stop = -supply * charge_stop * 1e12 - leakage_a_high * phase_length
let closing_energy = (after_pass + after_stop) / 2
echo FIGURE after_pass $&after_pass
echo FIGURE after_stop $&after_stop
echo FIGURE closing_energy $&closing_energy
echo FIGURE leakage_a_low $&leakage_a_low
echo FIGURE leakage_a_high $&leakage_a_high
quit
.endc
.end
