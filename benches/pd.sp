pd bench
* ---------------------------------------------------------------------------
* pd.sp    supply current in power-down with the code held
* ---------------------------------------------------------------------------
* The macro starts in the state of a long power-down: vdd_sw collapsed, vring
* discharged and the corner's code in the always-on register. vdd_sw starting
* at 0 V puts the whole supply across the open header, the largest leakage it
* can have, where a long power-down would leave vdd_sw a little above 0 V. The
* supply current is averaged twice: with the stop clock still running at
* 15.4 MHz, then with it held low.

.include $ROOT/spice/reg.spice
.include $ROOT/spice/gate.spice
.include $ROOT/spice/counter.spice
.include $ROOT/spice/conversion.spice
.include $ROOT/spice/always_on.spice
.include $ROOT/spice/slicetimer_ana.spice
.include $ROOT/spice/slicetimer.spice
.include $ROOT/benches/chip.inc
.include $ROOT/benches/corner_code.inc

* supplies and bias
vdd      vdd      0 {vdd}
vchip    vchip    0 {vdd}
xbias    ibias vchip chip_bias
vref     vref_src 0 0.40
rref     vref_src vref 10k

* control pins through 50 ohm, power-down throughout
vpd      pd_src    0 {vdd}
rpd      pd_src    pd 50
vrst     rst_n_src 0 {vdd}
rrst     rst_n_src rst_n 50
vcalen   cal_en_src 0 0
rcalen   cal_en_src cal_en 50
vcalst   cal_start_src 0 0
rcalst   cal_start_src cal_start 50
vbusy    busy_src  0 0
rbusy    busy_src  busy 50
vload    load_src  0 0
rload    load_src  load 50
vwork5   work5_src 0 0
rwork5   work5_src work5 50
vwork4   work4_src 0 0
rwork4   work4_src work4 50
vwork3   work3_src 0 0
rwork3   work3_src work3 50
vwork2   work2_src 0 0
rwork2   work2_src work2 50
vwork1   work1_src 0 0
rwork1   work1_src work1 50
vwork0   work0_src 0 0
rwork0   work0_src work0 50

* threshold 4, static
vthr4    thr4     0 0
vthr3    thr3     0 0
vthr2    thr2     0 {vdd}
vthr1    thr1     0 0
vthr0    thr0     0 0

* stop clock through 50 ohm, running until 400 ns
vstop    stop_src 0 pulse(0 {vdd} 5n 100p 100p 32.37n 64.94n 6)
rstop    stop_src stop 50

* no SiPM hits
xsipm    sipm_in sipm amp=0

xdut sipm_in ibias vref rst_n pd thr4 thr3 thr2 thr1 thr0 stop cal_en cal_start busy load
+    work5 work4 work3 work2 work1 work0
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+    valid ready cal_done vring vdd 0 slicetimer

* long power-down: vdd_sw and vring at 0 V, the corner's code committed
* (bit 5 is stored inverted)
.ic v(xdut.vdd_sw)=0 v(vring)=0
.ic v(xdut.xana.xalways.xreg5.net5)={(1-bit5)*vdd} v(xdut.xana.xalways.xreg4.net5)={bit4*vdd}
.ic v(xdut.xana.xalways.xreg3.net5)={bit3*vdd}     v(xdut.xana.xalways.xreg2.net5)={bit2*vdd}
.ic v(xdut.xana.xalways.xreg1.net5)={bit1*vdd}     v(xdut.xana.xalways.xreg0.net5)={bit0*vdd}

.model readout_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout.vvp"]

.control
set num_threads=1
option klu
save i(vdd) v(vring) v(xdut.vdd_sw) v(xdut.xana.vcode5) v(xdut.xana.vcode4) v(xdut.xana.vcode3)
+ v(xdut.xana.vcode2) v(xdut.xana.vcode1) v(xdut.xana.vcode0)
tran 0.5n 700n
meas tran idd_running avg i(vdd) from=135n to=395n
meas tran idd_held    avg i(vdd) from=500n to=700n
meas tran vring_pd    find v(vring) at=700n
meas tran vdd_sw_pd   find v(xdut.vdd_sw) at=700n
* the larger of the two currents; both are negative as the source delivers them
let idd_ua = -0.5e6 * (idd_running + idd_held - abs(idd_running - idd_held))
let running_ua = -1e6 * idd_running
let held_ua = -1e6 * idd_held
print running_ua held_ua idd_ua
meas tran code5_v find v(xdut.xana.vcode5) at=700n
meas tran code4_v find v(xdut.xana.vcode4) at=700n
meas tran code3_v find v(xdut.xana.vcode3) at=700n
meas tran code2_v find v(xdut.xana.vcode2) at=700n
meas tran code1_v find v(xdut.xana.vcode1) at=700n
meas tran code0_v find v(xdut.xana.vcode0) at=700n
rusage time
.endc
.end
