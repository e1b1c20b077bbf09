* ANT evaluation clock-to-output
.param ramp = {0.174n / 0.6}
.param half_ramp = {0.087n / 0.6}

* Metal2 wire of 20 um
* The values come from the SG13G2 technology LEF, layer Metal2: RPERSQ 0.103 ohm,
* CPERSQDIST 1.81E-05 pF/um2 and EDGECAPACITANCE 4.47E-05 pF/um, on a 0.20 um wide track.
.param wire_res = {0.103 * 20 / 0.2}
.param wire_cap = {20 * 0.2 * 1.81e-17 + 2 * 20.2 * 4.47e-17}

vdd vdd 0 {vdd}
vss vss 0 0

* clock with 4 ns phases
vclk clk 0 pulse(0 {vdd} {4n - half_ramp} {ramp} {ramp} {4n - ramp} 8n)

* ANTP data, moved while CLK is low
vap ap_in 0 pwl(0 0 10n 0 {10n + ramp} {vdd} 18n {vdd} {18n + ramp} 0)

* ANTN data, moved while CLK is high
van an_in 0 pwl(0 0 14n 0 {14n + ramp} {vdd} 30n {vdd} {30n + ramp} 0)

* ANTP into five ANTN inputs
xantp clk ap_in xp vdd vss ANTP_BUF
cxp_near xp 0 {wire_cap / 2}
rxp xp xp_far {wire_res}
cxp_far xp_far 0 {wire_cap / 2}
xpload1 clk xp_far pload1 vdd vss ANTN_BUF
xpload2 clk xp_far pload2 vdd vss ANTN_BUF
xpload3 clk xp_far pload3 vdd vss ANTN_BUF
xpload4 clk xp_far pload4 vdd vss ANTN_BUF
xpload5 clk xp_far pload5 vdd vss ANTN_BUF

* ANTN into five ANTP inputs
xantn clk an_in yn vdd vss ANTN_BUF
cyn_near yn 0 {wire_cap / 2}
ryn yn yn_far {wire_res}
cyn_far yn_far 0 {wire_cap / 2}
xnload1 clk yn_far nload1 vdd vss ANTP_BUF
xnload2 clk yn_far nload2 vdd vss ANTP_BUF
xnload3 clk yn_far nload3 vdd vss ANTP_BUF
xnload4 clk yn_far nload4 vdd vss ANTP_BUF
xnload5 clk yn_far nload5 vdd vss ANTP_BUF

.control
set num_threads=1

* Cap the step at 10 ps. With free steps the run stalls at the start of the
* ANTP data ramp (timestep too small on vss).
tran 1p 37n 0 10p
let half = 0.5 * v(vdd)[0]

* measure ANTP pass at 12n and stop at 20n
meas tran antp_pass trig v(clk) val=$&half rise=1 td=11n targ v(xp) val=$&half rise=1 td=11n
meas tran antp_stop trig v(clk) val=$&half rise=1 td=19n targ v(xp) val=$&half fall=1 td=19n

* measure ANTN pass at 16n, held low Y at 24n, stop at 32n
meas tran antn_pass trig v(clk) val=$&half fall=1 td=15n targ v(yn) val=$&half fall=1 td=15n
meas tran antn_stop trig v(clk) val=$&half fall=1 td=31n targ v(yn) val=$&half rise=1 td=31n
meas tran antn_low_peak max v(yn) from=23.8n to=28n

let antp_pass_ns = 1e9 * antp_pass
let antp_stop_ns = 1e9 * antp_stop
let antn_pass_ns = 1e9 * antn_pass
let antn_stop_ns = 1e9 * antn_stop

* pick the slower case of each cell
let antp_clk_to_x_ns = antp_pass_ns
if antp_stop_ns > antp_pass_ns
  let antp_clk_to_x_ns = antp_stop_ns
end
let antn_clk_to_y_ns = antn_pass_ns
if antn_stop_ns > antn_pass_ns
  let antn_clk_to_y_ns = antn_stop_ns
end

let antn_glitch_pct = 100 * antn_low_peak / v(vdd)[0]
print antp_pass_ns antp_stop_ns antn_pass_ns antn_stop_ns
print antp_clk_to_x_ns antn_clk_to_y_ns antn_glitch_pct
.endc
.end
