* Clock cells at a fanout of four, and their drive against the kit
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

* begin ckinv8
* ramp and first copy
vckinv8_in ckinv8_in 0 pulse(0 {vdd} 0.2n 30p 30p 0.6n 1.2n)
xckinv8_first ckinv8_in ckinv8_a vdd vss CKINV8

* cell measured and its side copies
xckinv8_dut ckinv8_a ckinv8_y vdd vss CKINV8
xckinv8_side1 ckinv8_a ckinv8_s1 vdd vss CKINV8
xckinv8_side2 ckinv8_a ckinv8_s2 vdd vss CKINV8
xckinv8_side3 ckinv8_a ckinv8_s3 vdd vss CKINV8

* four loads
xckinv8_load1 ckinv8_y ckinv8_l1 vdd vss CKINV8
xckinv8_load2 ckinv8_y ckinv8_l2 vdd vss CKINV8
xckinv8_load3 ckinv8_y ckinv8_l3 vdd vss CKINV8
xckinv8_load4 ckinv8_y ckinv8_l4 vdd vss CKINV8

* fanout of every side copy and load
xckinv8_s1a ckinv8_s1 ckinv8_s1a vdd vss CKINV8
xckinv8_s1b ckinv8_s1 ckinv8_s1b vdd vss CKINV8
xckinv8_s1c ckinv8_s1 ckinv8_s1c vdd vss CKINV8
xckinv8_s1d ckinv8_s1 ckinv8_s1d vdd vss CKINV8
xckinv8_s2a ckinv8_s2 ckinv8_s2a vdd vss CKINV8
xckinv8_s2b ckinv8_s2 ckinv8_s2b vdd vss CKINV8
xckinv8_s2c ckinv8_s2 ckinv8_s2c vdd vss CKINV8
xckinv8_s2d ckinv8_s2 ckinv8_s2d vdd vss CKINV8
xckinv8_s3a ckinv8_s3 ckinv8_s3a vdd vss CKINV8
xckinv8_s3b ckinv8_s3 ckinv8_s3b vdd vss CKINV8
xckinv8_s3c ckinv8_s3 ckinv8_s3c vdd vss CKINV8
xckinv8_s3d ckinv8_s3 ckinv8_s3d vdd vss CKINV8
xckinv8_l1a ckinv8_l1 ckinv8_l1a vdd vss CKINV8
xckinv8_l1b ckinv8_l1 ckinv8_l1b vdd vss CKINV8
xckinv8_l1c ckinv8_l1 ckinv8_l1c vdd vss CKINV8
xckinv8_l1d ckinv8_l1 ckinv8_l1d vdd vss CKINV8
xckinv8_l2a ckinv8_l2 ckinv8_l2a vdd vss CKINV8
xckinv8_l2b ckinv8_l2 ckinv8_l2b vdd vss CKINV8
xckinv8_l2c ckinv8_l2 ckinv8_l2c vdd vss CKINV8
xckinv8_l2d ckinv8_l2 ckinv8_l2d vdd vss CKINV8
xckinv8_l3a ckinv8_l3 ckinv8_l3a vdd vss CKINV8
xckinv8_l3b ckinv8_l3 ckinv8_l3b vdd vss CKINV8
xckinv8_l3c ckinv8_l3 ckinv8_l3c vdd vss CKINV8
xckinv8_l3d ckinv8_l3 ckinv8_l3d vdd vss CKINV8
xckinv8_l4a ckinv8_l4 ckinv8_l4a vdd vss CKINV8
xckinv8_l4b ckinv8_l4 ckinv8_l4b vdd vss CKINV8
xckinv8_l4c ckinv8_l4 ckinv8_l4c vdd vss CKINV8
xckinv8_l4d ckinv8_l4 ckinv8_l4d vdd vss CKINV8

* output stages held at the other rail, own and sg13g2_inv_8
vckinv8_pd_own ckinv8_ypd_own 0 {vdd}
vckinv8_pu_own ckinv8_ypu_own 0 0
xckinv8_pd_own vdd ckinv8_ypd_own vdd vss CKINV8
xckinv8_pu_own vss ckinv8_ypu_own vdd vss CKINV8
vckinv8_pd_kit ckinv8_ypd_kit 0 {vdd}
vckinv8_pu_kit ckinv8_ypu_kit 0 0
xckinv8_pd_kit ckinv8_ypd_kit vdd vdd vss sg13g2_inv_8
xckinv8_pu_kit ckinv8_ypu_kit vss vdd vss sg13g2_inv_8
* end ckinv8

* begin ckbuf4
* ramp and first copy
vckbuf4_in ckbuf4_in 0 pulse(0 {vdd} 0.2n 30p 30p 0.6n 1.2n)
xckbuf4_first ckbuf4_in ckbuf4_a vdd vss CKBUF4

* cell measured and its side copies
xckbuf4_dut ckbuf4_a ckbuf4_x vdd vss CKBUF4
xckbuf4_side1 ckbuf4_a ckbuf4_s1 vdd vss CKBUF4
xckbuf4_side2 ckbuf4_a ckbuf4_s2 vdd vss CKBUF4
xckbuf4_side3 ckbuf4_a ckbuf4_s3 vdd vss CKBUF4

* four loads
xckbuf4_load1 ckbuf4_x ckbuf4_l1 vdd vss CKBUF4
xckbuf4_load2 ckbuf4_x ckbuf4_l2 vdd vss CKBUF4
xckbuf4_load3 ckbuf4_x ckbuf4_l3 vdd vss CKBUF4
xckbuf4_load4 ckbuf4_x ckbuf4_l4 vdd vss CKBUF4

* fanout of every side copy and load
xckbuf4_s1a ckbuf4_s1 ckbuf4_s1a vdd vss CKBUF4
xckbuf4_s1b ckbuf4_s1 ckbuf4_s1b vdd vss CKBUF4
xckbuf4_s1c ckbuf4_s1 ckbuf4_s1c vdd vss CKBUF4
xckbuf4_s1d ckbuf4_s1 ckbuf4_s1d vdd vss CKBUF4
xckbuf4_s2a ckbuf4_s2 ckbuf4_s2a vdd vss CKBUF4
xckbuf4_s2b ckbuf4_s2 ckbuf4_s2b vdd vss CKBUF4
xckbuf4_s2c ckbuf4_s2 ckbuf4_s2c vdd vss CKBUF4
xckbuf4_s2d ckbuf4_s2 ckbuf4_s2d vdd vss CKBUF4
xckbuf4_s3a ckbuf4_s3 ckbuf4_s3a vdd vss CKBUF4
xckbuf4_s3b ckbuf4_s3 ckbuf4_s3b vdd vss CKBUF4
xckbuf4_s3c ckbuf4_s3 ckbuf4_s3c vdd vss CKBUF4
xckbuf4_s3d ckbuf4_s3 ckbuf4_s3d vdd vss CKBUF4
xckbuf4_l1a ckbuf4_l1 ckbuf4_l1a vdd vss CKBUF4
xckbuf4_l1b ckbuf4_l1 ckbuf4_l1b vdd vss CKBUF4
xckbuf4_l1c ckbuf4_l1 ckbuf4_l1c vdd vss CKBUF4
xckbuf4_l1d ckbuf4_l1 ckbuf4_l1d vdd vss CKBUF4
xckbuf4_l2a ckbuf4_l2 ckbuf4_l2a vdd vss CKBUF4
xckbuf4_l2b ckbuf4_l2 ckbuf4_l2b vdd vss CKBUF4
xckbuf4_l2c ckbuf4_l2 ckbuf4_l2c vdd vss CKBUF4
xckbuf4_l2d ckbuf4_l2 ckbuf4_l2d vdd vss CKBUF4
xckbuf4_l3a ckbuf4_l3 ckbuf4_l3a vdd vss CKBUF4
xckbuf4_l3b ckbuf4_l3 ckbuf4_l3b vdd vss CKBUF4
xckbuf4_l3c ckbuf4_l3 ckbuf4_l3c vdd vss CKBUF4
xckbuf4_l3d ckbuf4_l3 ckbuf4_l3d vdd vss CKBUF4
xckbuf4_l4a ckbuf4_l4 ckbuf4_l4a vdd vss CKBUF4
xckbuf4_l4b ckbuf4_l4 ckbuf4_l4b vdd vss CKBUF4
xckbuf4_l4c ckbuf4_l4 ckbuf4_l4c vdd vss CKBUF4
xckbuf4_l4d ckbuf4_l4 ckbuf4_l4d vdd vss CKBUF4

* output stages held at the other rail, own and sg13g2_buf_4
vckbuf4_pd ckbuf4_pd 0 {vdd}
vckbuf4_pu ckbuf4_pu 0 0
xckbuf4_pd vss ckbuf4_pd vdd vss CKBUF4
xckbuf4_pu vdd ckbuf4_pu vdd vss CKBUF4
vckbuf4_kit_pd ckbuf4_kit_pd 0 {vdd}
vckbuf4_kit_pu ckbuf4_kit_pu 0 0
xckbuf4_kit_pd ckbuf4_kit_pd vss vdd vss sg13g2_buf_4
xckbuf4_kit_pu ckbuf4_kit_pu vdd vdd vss sg13g2_buf_4
* end ckbuf4

* begin ckbuf16
* ramp and first copy
vckbuf16_in ckbuf16_in 0 pulse(0 {vdd} 0.2n 30p 30p 0.6n 1.2n)
xckbuf16_first ckbuf16_in ckbuf16_a vdd vss CKBUF16

* cell measured and its side copies
xckbuf16_dut ckbuf16_a ckbuf16_x vdd vss CKBUF16
xckbuf16_side1 ckbuf16_a ckbuf16_s1 vdd vss CKBUF16
xckbuf16_side2 ckbuf16_a ckbuf16_s2 vdd vss CKBUF16
xckbuf16_side3 ckbuf16_a ckbuf16_s3 vdd vss CKBUF16

* four loads
xckbuf16_load1 ckbuf16_x ckbuf16_l1 vdd vss CKBUF16
xckbuf16_load2 ckbuf16_x ckbuf16_l2 vdd vss CKBUF16
xckbuf16_load3 ckbuf16_x ckbuf16_l3 vdd vss CKBUF16
xckbuf16_load4 ckbuf16_x ckbuf16_l4 vdd vss CKBUF16

* fanout of every side copy and load
xckbuf16_s1a ckbuf16_s1 ckbuf16_s1a vdd vss CKBUF16
xckbuf16_s1b ckbuf16_s1 ckbuf16_s1b vdd vss CKBUF16
xckbuf16_s1c ckbuf16_s1 ckbuf16_s1c vdd vss CKBUF16
xckbuf16_s1d ckbuf16_s1 ckbuf16_s1d vdd vss CKBUF16
xckbuf16_s2a ckbuf16_s2 ckbuf16_s2a vdd vss CKBUF16
xckbuf16_s2b ckbuf16_s2 ckbuf16_s2b vdd vss CKBUF16
xckbuf16_s2c ckbuf16_s2 ckbuf16_s2c vdd vss CKBUF16
xckbuf16_s2d ckbuf16_s2 ckbuf16_s2d vdd vss CKBUF16
xckbuf16_s3a ckbuf16_s3 ckbuf16_s3a vdd vss CKBUF16
xckbuf16_s3b ckbuf16_s3 ckbuf16_s3b vdd vss CKBUF16
xckbuf16_s3c ckbuf16_s3 ckbuf16_s3c vdd vss CKBUF16
xckbuf16_s3d ckbuf16_s3 ckbuf16_s3d vdd vss CKBUF16
xckbuf16_l1a ckbuf16_l1 ckbuf16_l1a vdd vss CKBUF16
xckbuf16_l1b ckbuf16_l1 ckbuf16_l1b vdd vss CKBUF16
xckbuf16_l1c ckbuf16_l1 ckbuf16_l1c vdd vss CKBUF16
xckbuf16_l1d ckbuf16_l1 ckbuf16_l1d vdd vss CKBUF16
xckbuf16_l2a ckbuf16_l2 ckbuf16_l2a vdd vss CKBUF16
xckbuf16_l2b ckbuf16_l2 ckbuf16_l2b vdd vss CKBUF16
xckbuf16_l2c ckbuf16_l2 ckbuf16_l2c vdd vss CKBUF16
xckbuf16_l2d ckbuf16_l2 ckbuf16_l2d vdd vss CKBUF16
xckbuf16_l3a ckbuf16_l3 ckbuf16_l3a vdd vss CKBUF16
xckbuf16_l3b ckbuf16_l3 ckbuf16_l3b vdd vss CKBUF16
xckbuf16_l3c ckbuf16_l3 ckbuf16_l3c vdd vss CKBUF16
xckbuf16_l3d ckbuf16_l3 ckbuf16_l3d vdd vss CKBUF16
xckbuf16_l4a ckbuf16_l4 ckbuf16_l4a vdd vss CKBUF16
xckbuf16_l4b ckbuf16_l4 ckbuf16_l4b vdd vss CKBUF16
xckbuf16_l4c ckbuf16_l4 ckbuf16_l4c vdd vss CKBUF16
xckbuf16_l4d ckbuf16_l4 ckbuf16_l4d vdd vss CKBUF16

* output stages held at the other rail, own and sg13g2_buf_16
vckbuf16_pd ckbuf16_pd 0 {vdd}
vckbuf16_pu ckbuf16_pu 0 0
xckbuf16_pd vss ckbuf16_pd vdd vss CKBUF16
xckbuf16_pu vdd ckbuf16_pu vdd vss CKBUF16
vckbuf16_kit_pd ckbuf16_kit_pd 0 {vdd}
vckbuf16_kit_pu ckbuf16_kit_pu 0 0
xckbuf16_kit_pd ckbuf16_kit_pd vss vdd vss sg13g2_buf_16
xckbuf16_kit_pu ckbuf16_kit_pu vdd vdd vss sg13g2_buf_16
* end ckbuf16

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

* begin ckinv8
let ckinv8_pull_down = abs(i(vckinv8_pd_own))
let ckinv8_pull_up = abs(i(vckinv8_pu_own))
let ckinv8_kit_down = abs(i(vckinv8_pd_kit))
let ckinv8_kit_up = abs(i(vckinv8_pu_kit))
let ckinv8_drive_error_pct = 100 * abs((ckinv8_pull_down + ckinv8_pull_up) / (ckinv8_kit_down + ckinv8_kit_up) - 1)
let ckinv8_down_error_pct = 100 * abs(ckinv8_pull_down / ckinv8_kit_down - 1)
let ckinv8_up_error_pct = 100 * abs(ckinv8_pull_up / ckinv8_kit_up - 1)
print ckinv8_drive_error_pct ckinv8_down_error_pct ckinv8_up_error_pct
* end ckinv8

* begin ckbuf4
let ckbuf4_pull_down = abs(i(vckbuf4_pd))
let ckbuf4_pull_up = abs(i(vckbuf4_pu))
let ckbuf4_kit_down = abs(i(vckbuf4_kit_pd))
let ckbuf4_kit_up = abs(i(vckbuf4_kit_pu))
let ckbuf4_drive_error_pct = 100 * abs((ckbuf4_pull_down + ckbuf4_pull_up) / (ckbuf4_kit_down + ckbuf4_kit_up) - 1)
let ckbuf4_down_error_pct = 100 * abs(ckbuf4_pull_down / ckbuf4_kit_down - 1)
let ckbuf4_up_error_pct = 100 * abs(ckbuf4_pull_up / ckbuf4_kit_up - 1)
print ckbuf4_drive_error_pct ckbuf4_down_error_pct ckbuf4_up_error_pct
* end ckbuf4

* begin ckbuf16
let ckbuf16_pull_down = abs(i(vckbuf16_pd))
let ckbuf16_pull_up = abs(i(vckbuf16_pu))
let ckbuf16_kit_down = abs(i(vckbuf16_kit_pd))
let ckbuf16_kit_up = abs(i(vckbuf16_kit_pu))
let ckbuf16_drive_error_pct = 100 * abs((ckbuf16_pull_down + ckbuf16_pull_up) / (ckbuf16_kit_down + ckbuf16_kit_up) - 1)
let ckbuf16_down_error_pct = 100 * abs(ckbuf16_pull_down / ckbuf16_kit_down - 1)
let ckbuf16_up_error_pct = 100 * abs(ckbuf16_pull_up / ckbuf16_kit_up - 1)
print ckbuf16_drive_error_pct ckbuf16_down_error_pct ckbuf16_up_error_pct
* end ckbuf16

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

* begin ckinv8
meas tran ckinv8_fall_delay trig v(ckinv8_a) val=$&half rise=1 targ v(ckinv8_y) val=$&half fall=1
meas tran ckinv8_rise_delay trig v(ckinv8_a) val=$&half fall=1 targ v(ckinv8_y) val=$&half rise=1
let ckinv8_fall_ps = 1e12 * ckinv8_fall_delay
let ckinv8_rise_ps = 1e12 * ckinv8_rise_delay
let ckinv8_balance_pct = 200 * abs(ckinv8_rise_ps - ckinv8_fall_ps) / (ckinv8_rise_ps + ckinv8_fall_ps)
print ckinv8_rise_ps ckinv8_fall_ps ckinv8_balance_pct
* end ckinv8

* begin ckbuf4
meas tran ckbuf4_rise_delay trig v(ckbuf4_a) val=$&half rise=1 targ v(ckbuf4_x) val=$&half rise=1
meas tran ckbuf4_fall_delay trig v(ckbuf4_a) val=$&half fall=1 targ v(ckbuf4_x) val=$&half fall=1
let ckbuf4_rise_ps = 1e12 * ckbuf4_rise_delay
let ckbuf4_fall_ps = 1e12 * ckbuf4_fall_delay
let ckbuf4_balance_pct = 200 * abs(ckbuf4_rise_ps - ckbuf4_fall_ps) / (ckbuf4_rise_ps + ckbuf4_fall_ps)
print ckbuf4_rise_ps ckbuf4_fall_ps ckbuf4_balance_pct
* end ckbuf4

* begin ckbuf16
meas tran ckbuf16_rise_delay trig v(ckbuf16_a) val=$&half rise=1 targ v(ckbuf16_x) val=$&half rise=1
meas tran ckbuf16_fall_delay trig v(ckbuf16_a) val=$&half fall=1 targ v(ckbuf16_x) val=$&half fall=1
let ckbuf16_rise_ps = 1e12 * ckbuf16_rise_delay
let ckbuf16_fall_ps = 1e12 * ckbuf16_fall_delay
let ckbuf16_balance_pct = 200 * abs(ckbuf16_rise_ps - ckbuf16_fall_ps) / (ckbuf16_rise_ps + ckbuf16_fall_ps)
print ckbuf16_rise_ps ckbuf16_fall_ps ckbuf16_balance_pct
* end ckbuf16
.endc
.end
