* ---------------------------------------------------------------------------
* ring_period.sp    free-running ring period, phase widths and supply current
* ---------------------------------------------------------------------------
.param vring_set = 0.84

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd      vdd        0  {vdd}
Vring    vring_src  0  {vring_set}
Rring    vring_src  vring  2
Cdecap   vring      0  200p

* ---------------------------------------------------------------------------
* Control: park released at 0.4 ns, en at 1 ns
* ---------------------------------------------------------------------------
* en and enb come from complementary sources with equal edges, so the bench
* shows only the skew that the core adds.
Vpark    park_src   0  pwl(0 {vdd} 0.4n {vdd} 0.43n 0)
Ven      en_src     0  pwl(0 0 1n 0 1.03n {vdd})
Venb     enb_src    0  pwl(0 {vdd} 1n {vdd} 1.03n 0)
Xbpark   park       park_src   vdd 0 sg13g2_buf_1
Xipark   parkb      park_src   vdd 0 sg13g2_inv_1
Ren      en_src     en         500
Renb     enb_src    enb        500

* ---------------------------------------------------------------------------
* Ring with its loads: nine latches in reset, tap wire, counter clocks
* ---------------------------------------------------------------------------
Vcore    vring  vring_core  0
Xring    en enb park parkb n0 n1 n2 n3 n4 n5 n6 n7 n8 tap vring_core vdd 0 mgro_core

Rref1    vring  ref  20k
Rref2    ref    0    20k
Cref     ref    0    1p
Vstrobe  strobe 0    0
Xlat0    n0 ref strobe q0 qb0 vdd 0 sa_latch
Xlat1    n1 ref strobe q1 qb1 vdd 0 sa_latch
Xlat2    n2 ref strobe q2 qb2 vdd 0 sa_latch
Xlat3    n3 ref strobe q3 qb3 vdd 0 sa_latch
Xlat4    n4 ref strobe q4 qb4 vdd 0 sa_latch
Xlat5    n5 ref strobe q5 qb5 vdd 0 sa_latch
Xlat6    n6 ref strobe q6 qb6 vdd 0 sa_latch
Xlat7    n7 ref strobe q7 qb7 vdd 0 sa_latch
Xlat8    n8 ref strobe q8 qb8 vdd 0 sa_latch

Ctap     tap    0  10f
Vls      vdd    vdd_ls    0
Xls      tap out outb vring vdd_ls 0 cnt_ls
Xbit0    c0 c0b out  c0b vdd vdd 0 sg13g2_dfrbp_1
Xhalf    h0 h0b outb h0b vdd vdd 0 sg13g2_dfrbp_1

.include sg13g2_stdcell.spice

.control
set num_threads=1
save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(vring) i(Vring) i(Vcore) i(Vls)
tran 10p 8n

* period over four cycles after start-up
meas tran vring_avg avg v(vring) from=2n to=8n
let th = vring_avg/2
meas tran t_first when v(n0)=th rise=3
meas tran t_last  when v(n0)=th rise=7
let period_ps = (t_last - t_first)/4*1e12
let stage_ps  = period_ps/18
meas tran icore avg i(Vcore) from=t_first to=t_last
meas tran ils avg i(Vls) from=t_first to=t_last
let ring_ua = icore*1e6
let ls_ua = ils*1e6

* The 18 node crossings of the sixth period. In the third period after the
* start the phase widths are still several ps from their final values, and
* from the sixth period on they stay within 0.2 ps.
meas tran e0  when v(n0)=th rise=6
meas tran e1  when v(n1)=th fall=1 td=e0
meas tran e2  when v(n2)=th rise=1 td=e0
meas tran e3  when v(n3)=th fall=1 td=e0
meas tran e4  when v(n4)=th rise=1 td=e0
meas tran e5  when v(n5)=th fall=1 td=e0
meas tran e6  when v(n6)=th rise=1 td=e0
meas tran e7  when v(n7)=th fall=1 td=e0
meas tran e8  when v(n8)=th rise=1 td=e0
meas tran e9  when v(n0)=th fall=1 td=e0
meas tran e10 when v(n1)=th rise=1 td=e0
meas tran e11 when v(n2)=th fall=1 td=e0
meas tran e12 when v(n3)=th rise=1 td=e0
meas tran e13 when v(n4)=th fall=1 td=e0
meas tran e14 when v(n5)=th rise=1 td=e0
meas tran e15 when v(n6)=th fall=1 td=e0
meas tran e16 when v(n7)=th rise=1 td=e0
meas tran e17 when v(n8)=th fall=1 td=e0
meas tran e18 when v(n0)=th rise=7

let phase1  = (e1 - e0)*1e12
let phase2  = (e2 - e1)*1e12
let phase3  = (e3 - e2)*1e12
let phase4  = (e4 - e3)*1e12
let phase5  = (e5 - e4)*1e12
let phase6  = (e6 - e5)*1e12
let phase7  = (e7 - e6)*1e12
let phase8  = (e8 - e7)*1e12
let phase9  = (e9 - e8)*1e12
let phase10 = (e10 - e9)*1e12
let phase11 = (e11 - e10)*1e12
let phase12 = (e12 - e11)*1e12
let phase13 = (e13 - e12)*1e12
let phase14 = (e14 - e13)*1e12
let phase15 = (e15 - e14)*1e12
let phase16 = (e16 - e15)*1e12
let phase17 = (e17 - e16)*1e12
let phase18 = (e18 - e17)*1e12
let phases = vector(18)
let phases[0] = phase1
let phases[1] = phase2
let phases[2] = phase3
let phases[3] = phase4
let phases[4] = phase5
let phases[5] = phase6
let phases[6] = phase7
let phases[7] = phase8
let phases[8] = phase9
let phases[9] = phase10
let phases[10] = phase11
let phases[11] = phase12
let phases[12] = phase13
let phases[13] = phase14
let phases[14] = phase15
let phases[15] = phase16
let phases[16] = phase17
let phases[17] = phase18
let phase_spread_ps = vecmax(phases) - vecmin(phases)

print period_ps stage_ps ring_ua ls_ua phase_spread_ps vring_avg
print phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9
print phase10 phase11 phase12 phase13 phase14 phase15 phase16 phase17 phase18
rusage time totalcputime
.endc
.end
