* CKINV2 at a fanout of four, and its drive against sg13g2_inv_2
vdd vdd 0 {vdd}
vss vss 0 0

* begin ckinv2
* ramp and first copy
vckinv2_in ckinv2_in 0 pulse(0 {vdd} 0.2n 30p 30p 0.6n 1.2n)
xckinv2_first ckinv2_in ckinv2_a vdd vss CKINV2

* cell measured and its side copies
xckinv2_dut ckinv2_a ckinv2_y vdd vss CKINV2
xckinv2_side1 ckinv2_a ckinv2_s1 vdd vss CKINV2
xckinv2_side2 ckinv2_a ckinv2_s2 vdd vss CKINV2
xckinv2_side3 ckinv2_a ckinv2_s3 vdd vss CKINV2

* four loads
xckinv2_load1 ckinv2_y ckinv2_l1 vdd vss CKINV2
xckinv2_load2 ckinv2_y ckinv2_l2 vdd vss CKINV2
xckinv2_load3 ckinv2_y ckinv2_l3 vdd vss CKINV2
xckinv2_load4 ckinv2_y ckinv2_l4 vdd vss CKINV2

* fanout of every side copy and load
xckinv2_s1a ckinv2_s1 ckinv2_s1a vdd vss CKINV2
xckinv2_s1b ckinv2_s1 ckinv2_s1b vdd vss CKINV2
xckinv2_s1c ckinv2_s1 ckinv2_s1c vdd vss CKINV2
xckinv2_s1d ckinv2_s1 ckinv2_s1d vdd vss CKINV2
xckinv2_s2a ckinv2_s2 ckinv2_s2a vdd vss CKINV2
xckinv2_s2b ckinv2_s2 ckinv2_s2b vdd vss CKINV2
xckinv2_s2c ckinv2_s2 ckinv2_s2c vdd vss CKINV2
xckinv2_s2d ckinv2_s2 ckinv2_s2d vdd vss CKINV2
xckinv2_s3a ckinv2_s3 ckinv2_s3a vdd vss CKINV2
xckinv2_s3b ckinv2_s3 ckinv2_s3b vdd vss CKINV2
xckinv2_s3c ckinv2_s3 ckinv2_s3c vdd vss CKINV2
xckinv2_s3d ckinv2_s3 ckinv2_s3d vdd vss CKINV2
xckinv2_l1a ckinv2_l1 ckinv2_l1a vdd vss CKINV2
xckinv2_l1b ckinv2_l1 ckinv2_l1b vdd vss CKINV2
xckinv2_l1c ckinv2_l1 ckinv2_l1c vdd vss CKINV2
xckinv2_l1d ckinv2_l1 ckinv2_l1d vdd vss CKINV2
xckinv2_l2a ckinv2_l2 ckinv2_l2a vdd vss CKINV2
xckinv2_l2b ckinv2_l2 ckinv2_l2b vdd vss CKINV2
xckinv2_l2c ckinv2_l2 ckinv2_l2c vdd vss CKINV2
xckinv2_l2d ckinv2_l2 ckinv2_l2d vdd vss CKINV2
xckinv2_l3a ckinv2_l3 ckinv2_l3a vdd vss CKINV2
xckinv2_l3b ckinv2_l3 ckinv2_l3b vdd vss CKINV2
xckinv2_l3c ckinv2_l3 ckinv2_l3c vdd vss CKINV2
xckinv2_l3d ckinv2_l3 ckinv2_l3d vdd vss CKINV2
xckinv2_l4a ckinv2_l4 ckinv2_l4a vdd vss CKINV2
xckinv2_l4b ckinv2_l4 ckinv2_l4b vdd vss CKINV2
xckinv2_l4c ckinv2_l4 ckinv2_l4c vdd vss CKINV2
xckinv2_l4d ckinv2_l4 ckinv2_l4d vdd vss CKINV2

* output stages held at the other rail, own and sg13g2_inv_2
vckinv2_pd_own ckinv2_ypd_own 0 {vdd}
vckinv2_pu_own ckinv2_ypu_own 0 0
xckinv2_pd_own vdd ckinv2_ypd_own vdd vss CKINV2
xckinv2_pu_own vss ckinv2_ypu_own vdd vss CKINV2
vckinv2_pd_kit ckinv2_ypd_kit 0 {vdd}
vckinv2_pu_kit ckinv2_ypu_kit 0 0
xckinv2_pd_kit ckinv2_ypd_kit vdd vdd vss sg13g2_inv_2
xckinv2_pu_kit ckinv2_ypu_kit vss vdd vss sg13g2_inv_2
* end ckinv2

.control
set num_threads=1

* on-currents
op

* begin ckinv2
let ckinv2_pull_down = abs(i(vckinv2_pd_own))
let ckinv2_pull_up = abs(i(vckinv2_pu_own))
let ckinv2_kit_down = abs(i(vckinv2_pd_kit))
let ckinv2_kit_up = abs(i(vckinv2_pu_kit))
let ckinv2_drive_error_pct = 100 * abs((ckinv2_pull_down + ckinv2_pull_up) / (ckinv2_kit_down + ckinv2_kit_up) - 1)
let ckinv2_down_error_pct = 100 * abs(ckinv2_pull_down / ckinv2_kit_down - 1)
let ckinv2_up_error_pct = 100 * abs(ckinv2_pull_up / ckinv2_kit_up - 1)
print ckinv2_drive_error_pct ckinv2_down_error_pct ckinv2_up_error_pct
* end ckinv2

* delays from A to the output at half the supply
tran 1p 1.6n
let half = 0.5 * v(vdd)[0]

* begin ckinv2
meas tran ckinv2_fall_delay trig v(ckinv2_a) val=$&half rise=1 targ v(ckinv2_y) val=$&half fall=1
meas tran ckinv2_rise_delay trig v(ckinv2_a) val=$&half fall=1 targ v(ckinv2_y) val=$&half rise=1
let ckinv2_fall_ps = 1e12 * ckinv2_fall_delay
let ckinv2_rise_ps = 1e12 * ckinv2_rise_delay
let ckinv2_balance_pct = 200 * abs(ckinv2_rise_ps - ckinv2_fall_ps) / (ckinv2_rise_ps + ckinv2_fall_ps)
print ckinv2_rise_ps ckinv2_fall_ps ckinv2_balance_pct
* end ckinv2
.endc
.end
