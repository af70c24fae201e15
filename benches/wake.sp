wake bench
* ---------------------------------------------------------------------------
* wake.sp    power-down release to a settled ring supply and a valid code
* ---------------------------------------------------------------------------
* The macro sits in power-down with its corner's code held and is released
* just after a falling stop edge has ended, with the stop clock at its slowest
* (15.09 MHz) by default. That is the late case for the first valid code: the
* release makes no early gated edge, and the first gated edge comes half a
* period later. The switched logic leaves reset on the second gated edge, the
* readout is ready on its fifth capture (the seventh gated edge), and the
* first valid code comes on the eighth. A hit comes 30 ns before every stop
* edge after release. The run ends when valid rises, or at the 9th edge
* without a valid code. vring, ready, valid, run and the gated stop clock are
* written out for benches/wake.py.

.param period  = 66.26n
* The clock starts high and falls at 0.5 ns, so the run spends almost no time in
* power-down. first is the rising edge before it, and the edges after release
* come at first + k period.
.param first   = {0.4n - period/2}
* 2 ns after the falling edge: at slow_cold a release 0.35 ns after it still
* made an early gated edge, through the pin's source resistance and the pd
* inverter's delay
.param release = {first + period/2 + 2n}
.param edges   = 9

.param stop_time = {first + edges*period + 10n}
.csparam t_stop = {stop_time}
.csparam release_ns = {release*1e9}
.csparam first_ns = {first*1e9}
.csparam period_ns = {period*1e9}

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

* control pins through 50 ohm
vpd      pd_src   0 pwl(0 {vdd} {release-0.05n} {vdd} {release+0.05n} 0)
rpd      pd_src   pd 50
vrst     rst_src  0 {vdd}
rrst     rst_src  rst_n 50
vcalen   calen_src 0 0
rcalen   calen_src cal_en 50
vcalst   calst_src 0 0
rcalst   calst_src cal_start 50
vbusy    busy_src 0 0
rbusy    busy_src busy 50
vload    load_src 0 0
rload    load_src load 50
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

* stop clock through 50 ohm
vstop    stop_src 0 pulse({vdd} 0 {first+period/2+0.1n} 100p 100p {period/2-0.2n} {period})
rstop    stop_src stop 50

* a hit 30 ns before every stop edge after release
xsipm    sipm_in sipm amp=20 start={first+period-30n} start2={first+2*period-30n}
+        start3={first+3*period-30n} start4={first+4*period-30n} start5={first+5*period-30n}
+        start6={first+6*period-30n} start7={first+7*period-30n} start8={first+8*period-30n}
+        start9={first+9*period-30n} start10={first+10*period-30n}
+        start11={first+11*period-30n} start12={first+12*period-30n}
+        start13={first+13*period-30n}

xdut sipm_in ibias vref rst_n pd thr4 thr3 thr2 thr1 thr0 stop cal_en cal_start busy load
+    work5 work4 work3 work2 work1 work0
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+    valid ready cal_done vring vdd 0 slicetimer

* vdd_sw has collapsed during the long power-down. Its domain floats behind the
* open header, and the operating point at slow_cold fails without this start.
.ic v(xdut.vdd_sw)=0

* code committed before power-down; bit 5 is stored inverted
.ic v(xdut.xana.xalways.xreg5.net5)={(1-bit5)*vdd} v(xdut.xana.xalways.xreg4.net5)={bit4*vdd}
.ic v(xdut.xana.xalways.xreg3.net5)={bit3*vdd}     v(xdut.xana.xalways.xreg2.net5)={bit2*vdd}
.ic v(xdut.xana.xalways.xreg1.net5)={bit1*vdd}     v(xdut.xana.xalways.xreg0.net5)={bit0*vdd}

.model readout_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout.vvp"]

.control
set num_threads=1
option klu

* ngspice cuts trtol to 1 in any deck with XSPICE devices. Setting it back to 7
* cuts this run by 40 % and moved no wake figure by more than 0.12 ns at
* slow_cold, since they are times of nanoseconds and counts of edges.
set xtrtol=7

save v(vring) v(valid) v(ready) v(xdut.xana.run) v(xdut.xana.stop_gated)
stop when v(valid) > 0.8
tran 50p $&t_stop
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vring) v(ready) v(valid) v(xdut.xana.run) v(xdut.xana.stop_gated)
echo release_ns = $&release_ns
echo first_ns = $&first_ns
echo period_ns = $&period_ns
rusage time
.endc
.end
