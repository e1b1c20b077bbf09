* ANTN_AO21 schematic sizing sweep at ss and ss_cold
.lib cornerMOSlv.lib mos_ss
.include ../cdl/ANTP_BUF.cdl
.param vdd=1.08
.param ramp = {0.174n / 0.6}
.param half_ramp = {0.087n / 0.6}

* Widths in um, changed by the control block
* Each device takes as few fingers as the row allows: NMOS gates up to
* 1.65 um tall, PMOS gates up to 1.70 um. The N-block bulks go to VSS, or
* with bulk=1 to the source of each device, the switched bulk of the next
* release.
.param pair=2.4 nb1=2.4 nm3n=2.4 nm2n=0.7 pm1n=1.6 pm2n=0.22 pm3n=0.4 pm4n=1.2 nm1n=1.0 bulk=0

* Metal2 wire of 20 um, as in the ANT evaluation testbench
.param wire_res = {0.103 * 20 / 0.2}
.param wire_cap = {20 * 0.2 * 1.81e-17 + 2 * 20.2 * 4.47e-17}

* ANTN_AO21 with its widths as parameters
.subckt ANTN_AO21_SIZED CLK A1 A2 B1 Y VDD VSS
XPM1N TOP CLK VDD VDD sg13_lv_pmos w={pm1n * 1u} l=0.13u ng={ceil(pm1n / 1.7)}
.if (bulk == 1)
XNB1 TOP B1 AN AN sg13_lv_nmos w={nb1 * 1u} l=0.13u ng={ceil(nb1 / 1.65)}
XNA1 TOP A1 MID MID sg13_lv_nmos w={pair * 1u} l=0.13u ng={ceil(pair / 1.65)}
XNA2 MID A2 AN AN sg13_lv_nmos w={pair * 1u} l=0.13u ng={ceil(pair / 1.65)}
.else
XNB1 TOP B1 AN VSS sg13_lv_nmos w={nb1 * 1u} l=0.13u ng={ceil(nb1 / 1.65)}
XNA1 TOP A1 MID VSS sg13_lv_nmos w={pair * 1u} l=0.13u ng={ceil(pair / 1.65)}
XNA2 MID A2 AN VSS sg13_lv_nmos w={pair * 1u} l=0.13u ng={ceil(pair / 1.65)}
.endif
XNM1N AN CLK VSS VSS sg13_lv_nmos w={nm1n * 1u} l=0.13u ng={ceil(nm1n / 1.65)}
XPM2N BN AN VDD VDD sg13_lv_pmos w={pm2n * 1u} l=0.13u ng=1
XPM4N Y CLK BN VDD sg13_lv_pmos w={pm4n * 1u} l=0.13u ng={ceil(pm4n / 1.7)}
XNM2N Y AN VSS VSS sg13_lv_nmos w={nm2n * 1u} l=0.13u ng={ceil(nm2n / 1.65)}
XNM3N BN AN VSS VSS sg13_lv_nmos w={nm3n * 1u} l=0.13u ng={ceil(nm3n / 1.65)}
XPM3N AN BN VDD VDD sg13_lv_pmos w={pm3n * 1u} l=0.13u ng=1
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* Clock with 4 ns phases, evaluating every 8 ns from 8 ns
vclk clk 0 pulse(0 {vdd} {4n - half_ramp} {ramp} {ramp} {4n - ramp} 8n)

* Inputs, moved 2 ns into each precharge phase
* Every stop follows a pass and every pass follows a stop, so Y always
* starts from the other rail. The evaluations are: 8 ns all low, 16 ns
* pass through the series pair, 24 ns stop on A1 alone, 32 ns pass through
* B1 alone, 40 ns stop with all low, 48 ns pass through B1 with A2, 56 ns
* stop on A2 alone, 64 ns pass through B1 with A1, 72 ns stop with all low.
va1 a1 0 pwl(0 0 14n 0 {14n + ramp} {vdd} 30n {vdd} {30n + ramp} 0 62n 0 {62n + ramp} {vdd} 70n {vdd} {70n + ramp} 0)
va2 a2 0 pwl(0 0 14n 0 {14n + ramp} {vdd} 22n {vdd} {22n + ramp} 0 46n 0 {46n + ramp} {vdd} 62n {vdd} {62n + ramp} 0)
vb1 b1 0 pwl(0 0 30n 0 {30n + ramp} {vdd} 38n {vdd} {38n + ramp} 0 46n 0 {46n + ramp} {vdd} 54n {vdd} {54n + ramp} 0
+ 62n 0 {62n + ramp} {vdd} 70n {vdd} {70n + ramp} 0)

* ANTN_AO21 into five ANTP inputs
xao21 clk a1 a2 b1 y vdd vss ANTN_AO21_SIZED
cy_near y 0 {wire_cap / 2}
ry y y_far {wire_res}
cy_far y_far 0 {wire_cap / 2}
xload1 clk y_far load1 vdd vss ANTP_BUF
xload2 clk y_far load2 vdd vss ANTP_BUF
xload3 clk y_far load3 vdd vss ANTP_BUF
xload4 clk y_far load4 vdd vss ANTP_BUF
xload5 clk y_far load5 vdd vss ANTP_BUF

.control
set num_threads=1
define most(p, q) (p + q + abs(p - q)) / 2
define least(p, q) (p + q - abs(p - q)) / 2

* Points, one a column, widths in um and bulk as above
compose pairs values 2.4 3.2 4.0 4.8 4.8 4.8 4.8 4.8 4.8 4.8 4.8 4.0 3.2 4.8 6.4 4.8 2.4 3.2
compose nb1s values 2.4 2.4 2.4 2.4 2.4 2.4 2.4 2.4 2.4 2.4 1.6 1.6 1.6 1.6 1.6 1.6 2.4 1.6
compose nm3ns values 2.4 2.4 2.4 2.4 3.2 3.2 3.2 3.2 2.4 2.4 1.6 1.6 1.6 1.6 1.6 1.6 2.4 1.6
compose nm2ns values 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 1.6 3.2 3.2 3.2 3.2 3.2 3.2 4.8 0.7 3.2
compose pm1ns values 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 2.4 1.6 1.6 1.6 1.6
compose pm2ns values 0.22 0.22 0.22 0.22 0.22 0.3 0.4 0.22 0.22 0.22 0.22 0.22 0.22 0.22 0.22 0.22 0.22 0.22
compose pm3ns values 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.6 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4
compose pm4ns values 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6 1.2 0.6
compose bulks values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1
let points = length(pairs)

echo "corner pair nb1 nm3n nm2n pm1n pm2n pm3n pm4n bulk pass_series_ns pass_b1_ns stop_ns clk_to_y_ns"

* Run every point at ss (125 C), then at ss_cold (-40 C)
foreach temperature 125 -40
  let point = 0
  while point < points
    set line = ""
    foreach name pair nb1 nm3n nm2n pm1n pm2n pm3n pm4n bulk
      let value = {$name}s[point]
      alterparam $name = $&value
      set line = "$line $&value"
    end
    reset
    option temp = $temperature

    * Cap the step at 10 ps, as in the ANT evaluation testbench
    tran 1p 75n 0 10p
    let half = 0.5 * v(vdd)[0]

    * Mark a crossing that never comes with -1 ns
    let pass_series = -1e-9
    let pass_b1_alone = -1e-9
    let pass_b1_a2 = -1e-9
    let pass_b1_a1 = -1e-9
    let stop_a1 = -1e-9
    let stop_low = -1e-9
    let stop_a2 = -1e-9
    meas tran pass_series trig v(clk) val=$&half fall=1 td=15n targ v(y) val=$&half fall=1 td=15n
    meas tran stop_a1 trig v(clk) val=$&half fall=1 td=23n targ v(y) val=$&half rise=1 td=23n
    meas tran pass_b1_alone trig v(clk) val=$&half fall=1 td=31n targ v(y) val=$&half fall=1 td=31n
    meas tran stop_low trig v(clk) val=$&half fall=1 td=39n targ v(y) val=$&half rise=1 td=39n
    meas tran pass_b1_a2 trig v(clk) val=$&half fall=1 td=47n targ v(y) val=$&half fall=1 td=47n
    meas tran stop_a2 trig v(clk) val=$&half fall=1 td=55n targ v(y) val=$&half rise=1 td=55n
    meas tran pass_b1_a1 trig v(clk) val=$&half fall=1 td=63n targ v(y) val=$&half fall=1 td=63n

    * Mark a crossing in a later phase as missing too
    foreach crossing pass_series pass_b1_alone pass_b1_a2 pass_b1_a1 stop_a1 stop_low stop_a2
      let value = {$crossing}
      if value > 3.8e-9
        let {$crossing} = -1e-9
      end
    end

    * Take the slowest of each kind, rounded to 1 ps
    let series_ns = floor(1e12 * pass_series + 0.5) / 1000
    let b1_ns = floor(1e12 * most(most(pass_b1_alone, pass_b1_a2), pass_b1_a1) + 0.5) / 1000
    let stop_ns = floor(1e12 * most(most(stop_a1, stop_low), stop_a2) + 0.5) / 1000
    let clk_to_y_ns = most(most(series_ns, b1_ns), stop_ns)
    let passes = least(least(pass_series, pass_b1_alone), least(pass_b1_a2, pass_b1_a1))
    let stops = least(least(stop_a1, stop_low), stop_a2)
    if least(passes, stops) < 0
      let clk_to_y_ns = -1
    end
    echo "$temperature$line $&series_ns $&b1_ns $&stop_ns $&clk_to_y_ns"

    * Drop the run, so that the point count is read from the constants again
    destroy $curplot
    let point = point + 1
  end
end
.endc
.end
