* ---------------------------------------------------------------------------
* ring_freeze.sp    park, start, freeze and hold of the MGRO ring
* ---------------------------------------------------------------------------
.param vring_set = 0.84
.param freeze_at = 8.33n

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd      vdd        0  {vdd}
Vring    vring_src  0  {vring_set}
Rring    vring_src  vring  2
Cdecap   vring      0  200p

* ---------------------------------------------------------------------------
* Control: two runs from park, each frozen at a different phase and held
* ---------------------------------------------------------------------------
* park     released 0.4 ns, asserted 19 ns, released 22 ns
* en       1.0 to freeze_at (8.33 ns), 23.0 to 28.71 ns
* en and enb come from complementary sources with equal edges. The freeze
* sweep moves freeze_at earlier by up to 0.35 ns; the hold values at 8.7 ns
* stay after it.
Vpark    park_src   0  pwl(0 {vdd} 0.4n {vdd} 0.43n 0 19n 0 19.03n {vdd} 22n {vdd} 22.03n 0)
Ven      en_src     0  pwl(0 0 1n 0 1.03n {vdd} {freeze_at} {vdd} {freeze_at+30p} 0 23n 0 23.03n {vdd} 28.71n {vdd} 28.74n 0)
Venb     enb_src    0  pwl(0 {vdd} 1n {vdd} 1.03n 0 {freeze_at} 0 {freeze_at+30p} {vdd} 23n {vdd} 23.03n 0 28.71n 0 28.74n {vdd})
Xbpark   park       park_src   vdd 0 sg13g2_buf_1
Xipark   parkb      park_src   vdd 0 sg13g2_inv_1
Ren      en_src     en         500
Renb     enb_src    enb        500

* ---------------------------------------------------------------------------
* Ring with its loads
* ---------------------------------------------------------------------------
Xring    en enb park parkb n0 n1 n2 n3 n4 n5 n6 n7 n8 tap vring vdd 0 mgro_core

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

Xls      tap out outb vring vdd 0 cnt_ls
Xbit0    c0 c0b out  c0b vdd vdd 0 sg13g2_dfrbp_1
Xhalf    h0 h0b outb h0b vdd vdd 0 sg13g2_dfrbp_1

.include sg13g2_stdcell.spice

.control
set num_threads=1
save v(vdd) v(enb) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(vring) v(en) v(xring.en_ring) v(xring.enb_ring)
tran 10p 31n

meas tran vring_avg avg v(vring) from=2n to=30n
let th = vring_avg/2
meas tran vdd_avg avg v(vdd) from=0 to=30n
let vhalf = vdd_avg/2

* enable skew between the NMOS and PMOS gate lines of the stages
meas tran t_en_rise   when v(xring.en_ring)=vhalf  rise=1
meas tran t_enb_fall  when v(xring.enb_ring)=vhalf fall=1
meas tran t_en_fall   when v(xring.en_ring)=vhalf  fall=1
meas tran t_enb_rise  when v(xring.enb_ring)=vhalf rise=1
meas tran t_en_port_rise  when v(en)=vhalf  rise=1
meas tran t_enb_port_fall when v(enb)=vhalf fall=1
meas tran t_en_port_fall  when v(en)=vhalf  fall=1
meas tran t_enb_port_rise when v(enb)=vhalf rise=1
let en_delay_ps  = (t_en_rise - t_en_port_rise)*1e12
let enb_delay_ps = (t_enb_fall - t_enb_port_fall)*1e12
let en_off_delay_ps  = (t_en_fall - t_en_port_fall)*1e12
let enb_off_delay_ps = (t_enb_rise - t_enb_port_rise)*1e12
let start_skew_ps  = (t_enb_fall - t_en_rise)*1e12
let freeze_skew_ps = (t_enb_rise - t_en_fall)*1e12

* start: the first 18 crossings after en rises, twice
meas tran ta when v(en)=vhalf rise=1
meas tran s1_0  when v(n0)=th rise=1 td=ta
meas tran s1_1  when v(n1)=th fall=1 td=ta
meas tran s1_2  when v(n2)=th rise=1 td=ta
meas tran s1_3  when v(n3)=th fall=1 td=ta
meas tran s1_4  when v(n4)=th rise=1 td=ta
meas tran s1_5  when v(n5)=th fall=1 td=ta
meas tran s1_6  when v(n6)=th rise=1 td=ta
meas tran s1_7  when v(n7)=th fall=1 td=ta
meas tran s1_8  when v(n8)=th rise=1 td=ta
meas tran s1_9  when v(n0)=th fall=1 td=ta
meas tran s1_10 when v(n1)=th rise=1 td=ta
meas tran s1_11 when v(n2)=th fall=1 td=ta
meas tran s1_12 when v(n3)=th rise=1 td=ta
meas tran s1_13 when v(n4)=th fall=1 td=ta
meas tran s1_14 when v(n5)=th rise=1 td=ta
meas tran s1_15 when v(n6)=th fall=1 td=ta
meas tran s1_16 when v(n7)=th rise=1 td=ta
meas tran s1_17 when v(n8)=th fall=1 td=ta
meas tran tb when v(en)=vhalf rise=2
meas tran s2_0  when v(n0)=th rise=1 td=tb
meas tran s2_1  when v(n1)=th fall=1 td=tb
meas tran s2_2  when v(n2)=th rise=1 td=tb
meas tran s2_3  when v(n3)=th fall=1 td=tb
meas tran s2_4  when v(n4)=th rise=1 td=tb
meas tran s2_5  when v(n5)=th fall=1 td=tb
meas tran s2_6  when v(n6)=th rise=1 td=tb
meas tran s2_7  when v(n7)=th fall=1 td=tb
meas tran s2_8  when v(n8)=th rise=1 td=tb
meas tran s2_9  when v(n0)=th fall=1 td=tb
meas tran s2_10 when v(n1)=th rise=1 td=tb
meas tran s2_11 when v(n2)=th fall=1 td=tb
meas tran s2_12 when v(n3)=th rise=1 td=tb
meas tran s2_13 when v(n4)=th fall=1 td=tb
meas tran s2_14 when v(n5)=th rise=1 td=tb
meas tran s2_15 when v(n6)=th fall=1 td=tb
meas tran s2_16 when v(n7)=th rise=1 td=tb
meas tran s2_17 when v(n8)=th fall=1 td=tb

let start_diff0  = abs((s2_0 - tb) - (s1_0 - ta))*1e12
let start_diff1  = abs((s2_1 - tb) - (s1_1 - ta))*1e12
let start_diff2  = abs((s2_2 - tb) - (s1_2 - ta))*1e12
let start_diff3  = abs((s2_3 - tb) - (s1_3 - ta))*1e12
let start_diff4  = abs((s2_4 - tb) - (s1_4 - ta))*1e12
let start_diff5  = abs((s2_5 - tb) - (s1_5 - ta))*1e12
let start_diff6  = abs((s2_6 - tb) - (s1_6 - ta))*1e12
let start_diff7  = abs((s2_7 - tb) - (s1_7 - ta))*1e12
let start_diff8  = abs((s2_8 - tb) - (s1_8 - ta))*1e12
let start_diff9  = abs((s2_9 - tb) - (s1_9 - ta))*1e12
let start_diff10 = abs((s2_10 - tb) - (s1_10 - ta))*1e12
let start_diff11 = abs((s2_11 - tb) - (s1_11 - ta))*1e12
let start_diff12 = abs((s2_12 - tb) - (s1_12 - ta))*1e12
let start_diff13 = abs((s2_13 - tb) - (s1_13 - ta))*1e12
let start_diff14 = abs((s2_14 - tb) - (s1_14 - ta))*1e12
let start_diff15 = abs((s2_15 - tb) - (s1_15 - ta))*1e12
let start_diff16 = abs((s2_16 - tb) - (s1_16 - ta))*1e12
let start_diff17 = abs((s2_17 - tb) - (s1_17 - ta))*1e12
let start_diffs = vector(18)
let start_diffs[0] = start_diff0
let start_diffs[1] = start_diff1
let start_diffs[2] = start_diff2
let start_diffs[3] = start_diff3
let start_diffs[4] = start_diff4
let start_diffs[5] = start_diff5
let start_diffs[6] = start_diff6
let start_diffs[7] = start_diff7
let start_diffs[8] = start_diff8
let start_diffs[9] = start_diff9
let start_diffs[10] = start_diff10
let start_diffs[11] = start_diff11
let start_diffs[12] = start_diff12
let start_diffs[13] = start_diff13
let start_diffs[14] = start_diff14
let start_diffs[15] = start_diff15
let start_diffs[16] = start_diff16
let start_diffs[17] = start_diff17

* n0 crosses first, and from the second half period on the crossings follow
* the fundamental order
let start_n0_first = 1
if s1_1 < s1_0
  let start_n0_first = 0
end
if s1_2 < s1_0
  let start_n0_first = 0
end
if s1_3 < s1_0
  let start_n0_first = 0
end
if s1_4 < s1_0
  let start_n0_first = 0
end
if s1_5 < s1_0
  let start_n0_first = 0
end
if s1_6 < s1_0
  let start_n0_first = 0
end
if s1_7 < s1_0
  let start_n0_first = 0
end
if s1_8 < s1_0
  let start_n0_first = 0
end
if s1_9 < s1_0
  let start_n0_first = 0
end
if s1_10 < s1_0
  let start_n0_first = 0
end
if s1_11 < s1_0
  let start_n0_first = 0
end
if s1_12 < s1_0
  let start_n0_first = 0
end
if s1_13 < s1_0
  let start_n0_first = 0
end
if s1_14 < s1_0
  let start_n0_first = 0
end
if s1_15 < s1_0
  let start_n0_first = 0
end
if s1_16 < s1_0
  let start_n0_first = 0
end
if s1_17 < s1_0
  let start_n0_first = 0
end
let start_order = 1
if s1_10 < s1_9
  let start_order = 0
end
if s1_11 < s1_10
  let start_order = 0
end
if s1_12 < s1_11
  let start_order = 0
end
if s1_13 < s1_12
  let start_order = 0
end
if s1_14 < s1_13
  let start_order = 0
end
if s1_15 < s1_14
  let start_order = 0
end
if s1_16 < s1_15
  let start_order = 0
end
if s1_17 < s1_16
  let start_order = 0
end
let start_repeat_ps = vecmax(start_diffs)
let start_first_ps  = (s1_0 - ta)*1e12
let start_last_ps   = (s1_17 - ta)*1e12

* hold: every node 0.3 ns and 10.3 ns after the first freeze
meas tran ha0 find v(n0) at=8.7n
meas tran hb0 find v(n0) at=18.7n
meas tran ha1 find v(n1) at=8.7n
meas tran hb1 find v(n1) at=18.7n
meas tran ha2 find v(n2) at=8.7n
meas tran hb2 find v(n2) at=18.7n
meas tran ha3 find v(n3) at=8.7n
meas tran hb3 find v(n3) at=18.7n
meas tran ha4 find v(n4) at=8.7n
meas tran hb4 find v(n4) at=18.7n
meas tran ha5 find v(n5) at=8.7n
meas tran hb5 find v(n5) at=18.7n
meas tran ha6 find v(n6) at=8.7n
meas tran hb6 find v(n6) at=18.7n
meas tran ha7 find v(n7) at=8.7n
meas tran hb7 find v(n7) at=18.7n
meas tran ha8 find v(n8) at=8.7n
meas tran hb8 find v(n8) at=18.7n
let hold_drift = vector(9)
let hold_flip = 0
let hold_drift[0] = abs(hb0 - ha0)*1e3
if (ha0 - th)*(hb0 - th) < 0
  let hold_flip = hold_flip + 1
end
let hold_drift[1] = abs(hb1 - ha1)*1e3
if (ha1 - th)*(hb1 - th) < 0
  let hold_flip = hold_flip + 1
end
let hold_drift[2] = abs(hb2 - ha2)*1e3
if (ha2 - th)*(hb2 - th) < 0
  let hold_flip = hold_flip + 1
end
let hold_drift[3] = abs(hb3 - ha3)*1e3
if (ha3 - th)*(hb3 - th) < 0
  let hold_flip = hold_flip + 1
end
let hold_drift[4] = abs(hb4 - ha4)*1e3
if (ha4 - th)*(hb4 - th) < 0
  let hold_flip = hold_flip + 1
end
let hold_drift[5] = abs(hb5 - ha5)*1e3
if (ha5 - th)*(hb5 - th) < 0
  let hold_flip = hold_flip + 1
end
let hold_drift[6] = abs(hb6 - ha6)*1e3
if (ha6 - th)*(hb6 - th) < 0
  let hold_flip = hold_flip + 1
end
let hold_drift[7] = abs(hb7 - ha7)*1e3
if (ha7 - th)*(hb7 - th) < 0
  let hold_flip = hold_flip + 1
end
let hold_drift[8] = abs(hb8 - ha8)*1e3
if (ha8 - th)*(hb8 - th) < 0
  let hold_flip = hold_flip + 1
end
let hold_drift_mv = vecmax(hold_drift)

* park: error from the start pattern 2 ns after park rises
meas tran pk0 find v(n0) at=21.03n
meas tran pk1 find v(n1) at=21.03n
meas tran pk2 find v(n2) at=21.03n
meas tran pk3 find v(n3) at=21.03n
meas tran pk4 find v(n4) at=21.03n
meas tran pk5 find v(n5) at=21.03n
meas tran pk6 find v(n6) at=21.03n
meas tran pk7 find v(n7) at=21.03n
meas tran pk8 find v(n8) at=21.03n
let park_err = vector(9)
let park_err[0] = abs(pk0 - 0)*1e3
let park_err[1] = abs(pk1 - vring_avg)*1e3
let park_err[2] = abs(pk2 - 0)*1e3
let park_err[3] = abs(pk3 - vring_avg)*1e3
let park_err[4] = abs(pk4 - 0)*1e3
let park_err[5] = abs(pk5 - 0)*1e3
let park_err[6] = abs(pk6 - vring_avg)*1e3
let park_err[7] = abs(pk7 - 0)*1e3
let park_err[8] = abs(pk8 - vring_avg)*1e3
let park_err_mv = vecmax(park_err)

* frozen values at the first freeze, for the record
print ha0 ha1 ha2 ha3 ha4 ha5 ha6 ha7 ha8
print en_delay_ps enb_delay_ps en_off_delay_ps enb_off_delay_ps
print start_skew_ps freeze_skew_ps start_first_ps start_last_ps start_repeat_ps start_n0_first start_order
print park_err
print hold_drift_mv hold_flip park_err_mv vring_avg
rusage time totalcputime
.endc
.end
