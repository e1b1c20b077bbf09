* TIEHL levels from every start state of HI and LO
vdd vdd 0 {vdd}
vss vss 0 0

* One cell a start state, each output into three CKINV2 inputs
* The suffix gives the start levels of HI and LO: 0 for ground, m for
* half the supply, 1 for the supply. Half the supply is the balance point
* of a cross-coupled pair, so it is started there too.
xtie_00 hi_00 lo_00 vdd vss TIEHL
xload_hi_00_1 hi_00 hi_00_1 vdd vss CKINV2
xload_hi_00_2 hi_00 hi_00_2 vdd vss CKINV2
xload_hi_00_3 hi_00 hi_00_3 vdd vss CKINV2
xload_lo_00_1 lo_00 lo_00_1 vdd vss CKINV2
xload_lo_00_2 lo_00 lo_00_2 vdd vss CKINV2
xload_lo_00_3 lo_00 lo_00_3 vdd vss CKINV2

xtie_0m hi_0m lo_0m vdd vss TIEHL
xload_hi_0m_1 hi_0m hi_0m_1 vdd vss CKINV2
xload_hi_0m_2 hi_0m hi_0m_2 vdd vss CKINV2
xload_hi_0m_3 hi_0m hi_0m_3 vdd vss CKINV2
xload_lo_0m_1 lo_0m lo_0m_1 vdd vss CKINV2
xload_lo_0m_2 lo_0m lo_0m_2 vdd vss CKINV2
xload_lo_0m_3 lo_0m lo_0m_3 vdd vss CKINV2

xtie_01 hi_01 lo_01 vdd vss TIEHL
xload_hi_01_1 hi_01 hi_01_1 vdd vss CKINV2
xload_hi_01_2 hi_01 hi_01_2 vdd vss CKINV2
xload_hi_01_3 hi_01 hi_01_3 vdd vss CKINV2
xload_lo_01_1 lo_01 lo_01_1 vdd vss CKINV2
xload_lo_01_2 lo_01 lo_01_2 vdd vss CKINV2
xload_lo_01_3 lo_01 lo_01_3 vdd vss CKINV2

xtie_m0 hi_m0 lo_m0 vdd vss TIEHL
xload_hi_m0_1 hi_m0 hi_m0_1 vdd vss CKINV2
xload_hi_m0_2 hi_m0 hi_m0_2 vdd vss CKINV2
xload_hi_m0_3 hi_m0 hi_m0_3 vdd vss CKINV2
xload_lo_m0_1 lo_m0 lo_m0_1 vdd vss CKINV2
xload_lo_m0_2 lo_m0 lo_m0_2 vdd vss CKINV2
xload_lo_m0_3 lo_m0 lo_m0_3 vdd vss CKINV2

xtie_mm hi_mm lo_mm vdd vss TIEHL
xload_hi_mm_1 hi_mm hi_mm_1 vdd vss CKINV2
xload_hi_mm_2 hi_mm hi_mm_2 vdd vss CKINV2
xload_hi_mm_3 hi_mm hi_mm_3 vdd vss CKINV2
xload_lo_mm_1 lo_mm lo_mm_1 vdd vss CKINV2
xload_lo_mm_2 lo_mm lo_mm_2 vdd vss CKINV2
xload_lo_mm_3 lo_mm lo_mm_3 vdd vss CKINV2

xtie_m1 hi_m1 lo_m1 vdd vss TIEHL
xload_hi_m1_1 hi_m1 hi_m1_1 vdd vss CKINV2
xload_hi_m1_2 hi_m1 hi_m1_2 vdd vss CKINV2
xload_hi_m1_3 hi_m1 hi_m1_3 vdd vss CKINV2
xload_lo_m1_1 lo_m1 lo_m1_1 vdd vss CKINV2
xload_lo_m1_2 lo_m1 lo_m1_2 vdd vss CKINV2
xload_lo_m1_3 lo_m1 lo_m1_3 vdd vss CKINV2

xtie_10 hi_10 lo_10 vdd vss TIEHL
xload_hi_10_1 hi_10 hi_10_1 vdd vss CKINV2
xload_hi_10_2 hi_10 hi_10_2 vdd vss CKINV2
xload_hi_10_3 hi_10 hi_10_3 vdd vss CKINV2
xload_lo_10_1 lo_10 lo_10_1 vdd vss CKINV2
xload_lo_10_2 lo_10 lo_10_2 vdd vss CKINV2
xload_lo_10_3 lo_10 lo_10_3 vdd vss CKINV2

xtie_1m hi_1m lo_1m vdd vss TIEHL
xload_hi_1m_1 hi_1m hi_1m_1 vdd vss CKINV2
xload_hi_1m_2 hi_1m hi_1m_2 vdd vss CKINV2
xload_hi_1m_3 hi_1m hi_1m_3 vdd vss CKINV2
xload_lo_1m_1 lo_1m lo_1m_1 vdd vss CKINV2
xload_lo_1m_2 lo_1m lo_1m_2 vdd vss CKINV2
xload_lo_1m_3 lo_1m lo_1m_3 vdd vss CKINV2

xtie_11 hi_11 lo_11 vdd vss TIEHL
xload_hi_11_1 hi_11 hi_11_1 vdd vss CKINV2
xload_hi_11_2 hi_11 hi_11_2 vdd vss CKINV2
xload_hi_11_3 hi_11 hi_11_3 vdd vss CKINV2
xload_lo_11_1 lo_11 lo_11_1 vdd vss CKINV2
xload_lo_11_2 lo_11 lo_11_2 vdd vss CKINV2
xload_lo_11_3 lo_11 lo_11_3 vdd vss CKINV2

* Hold the start levels through the operating point, then let them go
.ic v(hi_00)=0 v(lo_00)=0
.ic v(hi_0m)=0 v(lo_0m)={vdd / 2}
.ic v(hi_01)=0 v(lo_01)={vdd}
.ic v(hi_m0)={vdd / 2} v(lo_m0)=0
.ic v(hi_mm)={vdd / 2} v(lo_mm)={vdd / 2}
.ic v(hi_m1)={vdd / 2} v(lo_m1)={vdd}
.ic v(hi_10)={vdd} v(lo_10)=0
.ic v(hi_1m)={vdd} v(lo_1m)={vdd / 2}
.ic v(hi_11)={vdd} v(lo_11)={vdd}

.control
set num_threads=1

* Run 50 ns, several times the slowest start (HI low and LO high at ss_cold)
tran 10p 50n
define least(p, q) (p + q - abs(p - q)) / 2
define most(p, q) (p + q + abs(p - q)) / 2
let full = v(vdd)[0]

* Take the lowest HI and the highest LO over the start states at each step
let hi_0 = least(least(v(hi_00), v(hi_0m)), v(hi_01))
let hi_m = least(least(v(hi_m0), v(hi_mm)), v(hi_m1))
let hi_1 = least(least(v(hi_10), v(hi_1m)), v(hi_11))
let hi_worst = least(least(hi_0, hi_m), hi_1)
let lo_0 = most(most(v(lo_00), v(lo_0m)), v(lo_01))
let lo_m = most(most(v(lo_m0), v(lo_mm)), v(lo_m1))
let lo_1 = most(most(v(lo_10), v(lo_1m)), v(lo_11))
let lo_worst = most(most(lo_0, lo_m), lo_1)

* Read the levels at the end of the run
meas tran hi_end find hi_worst at=50n
meas tran lo_end find lo_worst at=50n
let tiehl_hi_low_pct = 100 * hi_end / full
let tiehl_lo_high_pct = 100 * lo_end / full
print tiehl_hi_low_pct tiehl_lo_high_pct

* Find the last time that any cell has HI below 90% or LO above 10% of the supply
let outside = (hi_worst lt 0.9 * full) or (lo_worst gt 0.1 * full)
let tiehl_settle_ns = 1e9 * vecmax(time * outside)
print tiehl_settle_ns
.endc
.end
