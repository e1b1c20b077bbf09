* CKINV2 fanout-of-four delay and drive against sg13g2_inv_2
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pulse(0 {vdd} 0.2n 30p 30p 0.6n 1.2n)

* fanout-of-four chain
xdrive in a vdd vss CKINV2
xside1 in s1 vdd vss CKINV2
xside2 in s2 vdd vss CKINV2
xside3 in s3 vdd vss CKINV2
xdut a y vdd vss CKINV2
xload1 y l1 vdd vss CKINV2
xload2 y l2 vdd vss CKINV2
xload3 y l3 vdd vss CKINV2
xload4 y l4 vdd vss CKINV2
xnext1 l1 m1 vdd vss CKINV2
xnext2 l1 m2 vdd vss CKINV2
xnext3 l1 m3 vdd vss CKINV2
xnext4 l1 m4 vdd vss CKINV2

* on-current of each output stage
vpd_own ypd_own 0 {vdd}
vpu_own ypu_own 0 0
xpd_own vdd ypd_own vdd vss CKINV2
xpu_own vss ypu_own vdd vss CKINV2
vpd_kit ypd_kit 0 {vdd}
vpu_kit ypu_kit 0 0
xpd_kit ypd_kit vdd vdd vss sg13g2_inv_2
xpu_kit ypu_kit vss vdd vss sg13g2_inv_2

.control
set num_threads=1
op
let pull_down = abs(i(vpd_own))
let pull_up = abs(i(vpu_own))
let kit_down = abs(i(vpd_kit))
let kit_up = abs(i(vpu_kit))
let drive_error_pct = 100 * abs((pull_down + pull_up) / (kit_down + kit_up) - 1)
let down_error_pct = 100 * abs(pull_down / kit_down - 1)
let up_error_pct = 100 * abs(pull_up / kit_up - 1)
print drive_error_pct down_error_pct up_error_pct
tran 1p 1.6n
let half = 0.5 * v(vdd)[0]
meas tran fall_delay trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran rise_delay trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
let fall_ps = 1e12 * fall_delay
let rise_ps = 1e12 * rise_delay
let balance_pct = 200 * abs(rise_ps - fall_ps) / (rise_ps + fall_ps)
print fall_ps rise_ps balance_pct
.endc
.end
