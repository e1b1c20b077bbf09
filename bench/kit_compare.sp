* Clock cell against its kit partner at fanout of four, both extracted
vss vss 0 0

* input, falling first, one cycle of 2 ns
vin in 0 pulse({vdd} 0 0.2n 30p 30p 0.97n 2n)

* ugant cell chain, through the own_cell wrapper
vown own 0 {vdd}
vown_dut own_dut 0 {vdd}
xown_drive in own_a own vss own_cell
xown_side1 own_a own_s1 own vss own_cell
xown_side2 own_a own_s2 own vss own_cell
xown_side3 own_a own_s3 own vss own_cell
vown_q own_a own_aq 0
xown_dut own_aq own_z own_dut vss own_cell
xown_load1 own_z own_l1 own vss own_cell
xown_load2 own_z own_l2 own vss own_cell
xown_load3 own_z own_l3 own vss own_cell
xown_load4 own_z own_l4 own vss own_cell

* ugant cell second stage loads
xown_s1a own_s1 own_s1a own vss own_cell
xown_s1b own_s1 own_s1b own vss own_cell
xown_s1c own_s1 own_s1c own vss own_cell
xown_s1d own_s1 own_s1d own vss own_cell
xown_s2a own_s2 own_s2a own vss own_cell
xown_s2b own_s2 own_s2b own vss own_cell
xown_s2c own_s2 own_s2c own vss own_cell
xown_s2d own_s2 own_s2d own vss own_cell
xown_s3a own_s3 own_s3a own vss own_cell
xown_s3b own_s3 own_s3b own vss own_cell
xown_s3c own_s3 own_s3c own vss own_cell
xown_s3d own_s3 own_s3d own vss own_cell
xown_l1a own_l1 own_l1a own vss own_cell
xown_l1b own_l1 own_l1b own vss own_cell
xown_l1c own_l1 own_l1c own vss own_cell
xown_l1d own_l1 own_l1d own vss own_cell
xown_l2a own_l2 own_l2a own vss own_cell
xown_l2b own_l2 own_l2b own vss own_cell
xown_l2c own_l2 own_l2c own vss own_cell
xown_l2d own_l2 own_l2d own vss own_cell
xown_l3a own_l3 own_l3a own vss own_cell
xown_l3b own_l3 own_l3b own vss own_cell
xown_l3c own_l3 own_l3c own vss own_cell
xown_l3d own_l3 own_l3d own vss own_cell
xown_l4a own_l4 own_l4a own vss own_cell
xown_l4b own_l4 own_l4b own vss own_cell
xown_l4c own_l4 own_l4c own vss own_cell
xown_l4d own_l4 own_l4d own vss own_cell

* kit cell chain, through the kit_cell wrapper
vkit kit 0 {vdd}
vkit_dut kit_dut 0 {vdd}
xkit_drive in kit_a kit vss kit_cell
xkit_side1 kit_a kit_s1 kit vss kit_cell
xkit_side2 kit_a kit_s2 kit vss kit_cell
xkit_side3 kit_a kit_s3 kit vss kit_cell
vkit_q kit_a kit_aq 0
xkit_dut kit_aq kit_z kit_dut vss kit_cell
xkit_load1 kit_z kit_l1 kit vss kit_cell
xkit_load2 kit_z kit_l2 kit vss kit_cell
xkit_load3 kit_z kit_l3 kit vss kit_cell
xkit_load4 kit_z kit_l4 kit vss kit_cell

* kit cell second stage loads
xkit_s1a kit_s1 kit_s1a kit vss kit_cell
xkit_s1b kit_s1 kit_s1b kit vss kit_cell
xkit_s1c kit_s1 kit_s1c kit vss kit_cell
xkit_s1d kit_s1 kit_s1d kit vss kit_cell
xkit_s2a kit_s2 kit_s2a kit vss kit_cell
xkit_s2b kit_s2 kit_s2b kit vss kit_cell
xkit_s2c kit_s2 kit_s2c kit vss kit_cell
xkit_s2d kit_s2 kit_s2d kit vss kit_cell
xkit_s3a kit_s3 kit_s3a kit vss kit_cell
xkit_s3b kit_s3 kit_s3b kit vss kit_cell
xkit_s3c kit_s3 kit_s3c kit vss kit_cell
xkit_s3d kit_s3 kit_s3d kit vss kit_cell
xkit_l1a kit_l1 kit_l1a kit vss kit_cell
xkit_l1b kit_l1 kit_l1b kit vss kit_cell
xkit_l1c kit_l1 kit_l1c kit vss kit_cell
xkit_l1d kit_l1 kit_l1d kit vss kit_cell
xkit_l2a kit_l2 kit_l2a kit vss kit_cell
xkit_l2b kit_l2 kit_l2b kit vss kit_cell
xkit_l2c kit_l2 kit_l2c kit vss kit_cell
xkit_l2d kit_l2 kit_l2d kit vss kit_cell
xkit_l3a kit_l3 kit_l3a kit vss kit_cell
xkit_l3b kit_l3 kit_l3b kit vss kit_cell
xkit_l3c kit_l3 kit_l3c kit vss kit_cell
xkit_l3d kit_l3 kit_l3d kit vss kit_cell
xkit_l4a kit_l4 kit_l4a kit vss kit_cell
xkit_l4b kit_l4 kit_l4b kit vss kit_cell
xkit_l4c kit_l4 kit_l4c kit vss kit_cell
xkit_l4d kit_l4 kit_l4d kit vss kit_cell

* leakage, one instance a state, each on its own supply
vown_low own_low 0 {vdd}
vown_high own_high 0 {vdd}
vkit_low kit_low 0 {vdd}
vkit_high kit_high 0 {vdd}
xown_low vss own_low_z own_low vss own_cell
xown_high own_high own_high_z own_high vss own_cell
xkit_low vss kit_low_z kit_low vss kit_cell
xkit_high kit_high kit_high_z kit_high vss kit_cell

.control
set num_threads=1
set noinit

* leakage power
op
let own_leak_low_pw = -1e12 * v(own_low) * i(vown_low)
let own_leak_high_pw = -1e12 * v(own_high) * i(vown_high)
let kit_leak_low_pw = -1e12 * v(kit_low) * i(vkit_low)
let kit_leak_high_pw = -1e12 * v(kit_high) * i(vkit_high)
let own_leak_mean_pw = (own_leak_low_pw + own_leak_high_pw) / 2
let kit_leak_mean_pw = (kit_leak_low_pw + kit_leak_high_pw) / 2
echo own_leak_low_pw $&own_leak_low_pw
echo own_leak_high_pw $&own_leak_high_pw
echo own_leak_mean_pw $&own_leak_mean_pw
echo kit_leak_low_pw $&kit_leak_low_pw
echo kit_leak_high_pw $&kit_leak_high_pw
echo kit_leak_mean_pw $&kit_leak_mean_pw

* Carry the supply and the leakage over as variables, because vectors of the op plot are out of reach once tran makes its own plot.
let supply_v = v(own)
set supply = $&supply_v
set own_leak = $&own_leak_mean_pw
set kit_leak = $&kit_leak_mean_pw

* one input cycle with edges near 0.2 ns and 1.2 ns
tran 1p 2.2n
let half = 0.5 * $supply

* Count the edges of A by crossing, because A rises first under an inverter driver and falls first under a buffer. The output follows the source through two stages of one sense, so it always falls first.
meas tran own_fall trig v(own_aq) val=$&half cross=1 targ v(own_z) val=$&half fall=1
meas tran own_rise trig v(own_aq) val=$&half cross=2 targ v(own_z) val=$&half rise=1
meas tran kit_fall trig v(kit_aq) val=$&half cross=1 targ v(kit_z) val=$&half fall=1
meas tran kit_rise trig v(kit_aq) val=$&half cross=2 targ v(kit_z) val=$&half rise=1

* input charge of each edge and supply charge of the whole cycle
meas tran own_q_first integ i(vown_q) from=0.1n to=1.1n
meas tran own_q_second integ i(vown_q) from=1.1n to=2.1n
meas tran kit_q_first integ i(vkit_q) from=0.1n to=1.1n
meas tran kit_q_second integ i(vkit_q) from=1.1n to=2.1n
meas tran own_q_supply integ i(vown_dut) from=0.1n to=2.1n
meas tran kit_q_supply integ i(vkit_dut) from=0.1n to=2.1n

* figures
let own_fall_ps = 1e12 * own_fall
let own_rise_ps = 1e12 * own_rise
let kit_fall_ps = 1e12 * kit_fall
let kit_rise_ps = 1e12 * kit_rise

* Sort the two input charges by sign, because A takes charge in while it rises whichever edge comes first.
let own_cap_rise_ff = 1e15 * (abs(own_q_first) + own_q_first + abs(own_q_second) + own_q_second) / 2 / $supply
let own_cap_fall_ff = 1e15 * (abs(own_q_first) - own_q_first + abs(own_q_second) - own_q_second) / 2 / $supply
let kit_cap_rise_ff = 1e15 * (abs(kit_q_first) + kit_q_first + abs(kit_q_second) + kit_q_second) / 2 / $supply
let kit_cap_fall_ff = 1e15 * (abs(kit_q_first) - kit_q_first + abs(kit_q_second) - kit_q_second) / 2 / $supply
let own_energy_fj = -1e15 * $supply * own_q_supply - 1e15 * 2e-9 * $own_leak * 1e-12
let kit_energy_fj = -1e15 * $supply * kit_q_supply - 1e15 * 2e-9 * $kit_leak * 1e-12
echo own_fall_ps $&own_fall_ps
echo own_rise_ps $&own_rise_ps
echo kit_fall_ps $&kit_fall_ps
echo kit_rise_ps $&kit_rise_ps
echo own_cap_rise_ff $&own_cap_rise_ff
echo own_cap_fall_ff $&own_cap_fall_ff
echo kit_cap_rise_ff $&kit_cap_rise_ff
echo kit_cap_fall_ff $&kit_cap_fall_ff
echo own_energy_fj $&own_energy_fj
echo kit_energy_fj $&kit_energy_fj
quit
.endc
.end
