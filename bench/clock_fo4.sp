* Clock cells at a fanout of four, drive against the kit
vdd vdd 0 {vdd}
vss vss 0 0

* CKBUF4 fanout-of-four chain
vckbuf4_in ckbuf4_in 0 pulse(0 {vdd} 0.2n 30p 30p 0.6n 1.2n)
xckbuf4_drive ckbuf4_in ckbuf4_a vdd vss CKBUF4
xckbuf4_side1 ckbuf4_a ckbuf4_s1 vdd vss CKBUF4
xckbuf4_side2 ckbuf4_a ckbuf4_s2 vdd vss CKBUF4
xckbuf4_side3 ckbuf4_a ckbuf4_s3 vdd vss CKBUF4
xckbuf4_dut ckbuf4_a ckbuf4_x vdd vss CKBUF4
xckbuf4_load1 ckbuf4_x ckbuf4_l1 vdd vss CKBUF4
xckbuf4_load2 ckbuf4_x ckbuf4_l2 vdd vss CKBUF4
xckbuf4_load3 ckbuf4_x ckbuf4_l3 vdd vss CKBUF4
xckbuf4_load4 ckbuf4_x ckbuf4_l4 vdd vss CKBUF4

* CKBUF4 second stage loads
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

* CKBUF4 and sg13g2_buf_4 output stages, each output held at the rail it pulls away from
vckbuf4_pd ckbuf4_pd 0 {vdd}
vckbuf4_pu ckbuf4_pu 0 0
xckbuf4_pd vss ckbuf4_pd vdd vss CKBUF4
xckbuf4_pu vdd ckbuf4_pu vdd vss CKBUF4
vckbuf4_kit_pd ckbuf4_kit_pd 0 {vdd}
vckbuf4_kit_pu ckbuf4_kit_pu 0 0
xckbuf4_kit_pd ckbuf4_kit_pd vss vdd vss sg13g2_buf_4
xckbuf4_kit_pu ckbuf4_kit_pu vdd vdd vss sg13g2_buf_4

* CKBUF16 fanout-of-four chain
vckbuf16_in ckbuf16_in 0 pulse(0 {vdd} 0.2n 30p 30p 0.6n 1.2n)
xckbuf16_drive ckbuf16_in ckbuf16_a vdd vss CKBUF16
xckbuf16_side1 ckbuf16_a ckbuf16_s1 vdd vss CKBUF16
xckbuf16_side2 ckbuf16_a ckbuf16_s2 vdd vss CKBUF16
xckbuf16_side3 ckbuf16_a ckbuf16_s3 vdd vss CKBUF16
xckbuf16_dut ckbuf16_a ckbuf16_x vdd vss CKBUF16
xckbuf16_load1 ckbuf16_x ckbuf16_l1 vdd vss CKBUF16
xckbuf16_load2 ckbuf16_x ckbuf16_l2 vdd vss CKBUF16
xckbuf16_load3 ckbuf16_x ckbuf16_l3 vdd vss CKBUF16
xckbuf16_load4 ckbuf16_x ckbuf16_l4 vdd vss CKBUF16

* CKBUF16 second stage loads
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

* CKBUF16 and sg13g2_buf_16 output stages, each output held at the rail it pulls away from
vckbuf16_pd ckbuf16_pd 0 {vdd}
vckbuf16_pu ckbuf16_pu 0 0
xckbuf16_pd vss ckbuf16_pd vdd vss CKBUF16
xckbuf16_pu vdd ckbuf16_pu vdd vss CKBUF16
vckbuf16_kit_pd ckbuf16_kit_pd 0 {vdd}
vckbuf16_kit_pu ckbuf16_kit_pu 0 0
xckbuf16_kit_pd ckbuf16_kit_pd vss vdd vss sg13g2_buf_16
xckbuf16_kit_pu ckbuf16_kit_pu vdd vdd vss sg13g2_buf_16

.control
set num_threads=1

* on-currents
op
let ckbuf4_pull_down = abs(i(vckbuf4_pd))
let ckbuf4_pull_up = abs(i(vckbuf4_pu))
let ckbuf4_kit_down = abs(i(vckbuf4_kit_pd))
let ckbuf4_kit_up = abs(i(vckbuf4_kit_pu))
let ckbuf4_drive_error_pct = 100 * abs((ckbuf4_pull_down + ckbuf4_pull_up) / (ckbuf4_kit_down + ckbuf4_kit_up) - 1)
let ckbuf4_down_error_pct = 100 * abs(ckbuf4_pull_down / ckbuf4_kit_down - 1)
let ckbuf4_up_error_pct = 100 * abs(ckbuf4_pull_up / ckbuf4_kit_up - 1)
print ckbuf4_drive_error_pct ckbuf4_down_error_pct ckbuf4_up_error_pct
let ckbuf16_pull_down = abs(i(vckbuf16_pd))
let ckbuf16_pull_up = abs(i(vckbuf16_pu))
let ckbuf16_kit_down = abs(i(vckbuf16_kit_pd))
let ckbuf16_kit_up = abs(i(vckbuf16_kit_pu))
let ckbuf16_drive_error_pct = 100 * abs((ckbuf16_pull_down + ckbuf16_pull_up) / (ckbuf16_kit_down + ckbuf16_kit_up) - 1)
let ckbuf16_down_error_pct = 100 * abs(ckbuf16_pull_down / ckbuf16_kit_down - 1)
let ckbuf16_up_error_pct = 100 * abs(ckbuf16_pull_up / ckbuf16_kit_up - 1)
print ckbuf16_drive_error_pct ckbuf16_down_error_pct ckbuf16_up_error_pct

* delays at half the supply, A to X
tran 1p 1.6n
let half = 0.5 * v(vdd)[0]
meas tran ckbuf4_rise_delay trig v(ckbuf4_a) val=$&half rise=1 targ v(ckbuf4_x) val=$&half rise=1
meas tran ckbuf4_fall_delay trig v(ckbuf4_a) val=$&half fall=1 targ v(ckbuf4_x) val=$&half fall=1
let ckbuf4_rise_ps = 1e12 * ckbuf4_rise_delay
let ckbuf4_fall_ps = 1e12 * ckbuf4_fall_delay
let ckbuf4_balance_pct = 200 * abs(ckbuf4_rise_ps - ckbuf4_fall_ps) / (ckbuf4_rise_ps + ckbuf4_fall_ps)
print ckbuf4_rise_ps ckbuf4_fall_ps ckbuf4_balance_pct
meas tran ckbuf16_rise_delay trig v(ckbuf16_a) val=$&half rise=1 targ v(ckbuf16_x) val=$&half rise=1
meas tran ckbuf16_fall_delay trig v(ckbuf16_a) val=$&half fall=1 targ v(ckbuf16_x) val=$&half fall=1
let ckbuf16_rise_ps = 1e12 * ckbuf16_rise_delay
let ckbuf16_fall_ps = 1e12 * ckbuf16_fall_delay
let ckbuf16_balance_pct = 200 * abs(ckbuf16_rise_ps - ckbuf16_fall_ps) / (ckbuf16_rise_ps + ckbuf16_fall_ps)
print ckbuf16_rise_ps ckbuf16_fall_ps ckbuf16_balance_pct
.endc
.end
