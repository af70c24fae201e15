power bench
* ---------------------------------------------------------------------------
* power.sp    supply power over one conversion period, ring running
* ---------------------------------------------------------------------------
* The channel runs at the tt code (40) with a 30 ns conversion in the measured
* stop period, so one of the two rings runs throughout. The readout logic
* runs in d_cosim and is not counted.

.include $ROOT/spice/reg.spice
.include $ROOT/spice/gate.spice
.include $ROOT/spice/counter.spice
.include $ROOT/spice/always_on.spice
.include $ROOT/spice/slicetimer_ana.spice
.include $ROOT/spice/slicetimer.spice
.include $ROOT/benches/chip.inc

* supplies and static pins
vdd      vdd      0 {vdd}
vchip    vchip    0 {vdd}
xbias    ibias vchip chip_bias
vref     vref_src 0 0.40
rref     vref_src vref 10k
vpd      pd_src    0 0
rpd      pd_src    pd 50
vrst     rst_n_src 0 {vdd}
rrst     rst_n_src rst_n 50
vcalen   cal_en_src 0 0
rcalen   cal_en_src cal_en 50
vcalst   cal_start_src 0 0
rcalst   cal_start_src cal_start 50
vbusy    busy_src  0 {vdd}
rbusy    busy_src  busy 50
vload    load_src  0 0
rload    load_src  load 50
vwork5   work5_src 0 {vdd}
rwork5   work5_src work5 50
vwork4   work4_src 0 0
rwork4   work4_src work4 50
vwork3   work3_src 0 {vdd}
rwork3   work3_src work3 50
vwork2   work2_src 0 0
rwork2   work2_src work2 50
vwork1   work1_src 0 0
rwork1   work1_src work1 50
vwork0   work0_src 0 0
rwork0   work0_src work0 50
vthr4    thr4     0 0
vthr3    thr3     0 0
vthr2    thr2     0 {vdd}
vthr1    thr1     0 0
vthr0    thr0     0 0

* stop clock through 50 ohm, edges at 5, 69.94 and 134.88 ns
vstop    stop_src 0 pulse(0 {vdd} 5n 100p 100p 32.37n 64.94n)
rstop    stop_src stop 50

* one hit 30 ns before the third edge
xsipm    sipm_in sipm amp=20 start=104.88n

xdut sipm_in ibias vref rst_n pd thr4 thr3 thr2 thr1 thr0 stop cal_en cal_start busy load
+    work5 work4 work3 work2 work1 work0
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+    valid ready cal_done vring vdd 0 slicetimer

* start running, with the switched logic out of reset and the dummy ring in its start pattern
.ic v(xdut.xana.xalways.xsync1.net5)={vdd} v(xdut.xana.xalways.xsync2.net5)={vdd}
.ic v(xdut.xana.xgate.xrun.net5)=0 v(xdut.xana.xgate.xstopped.net5)=0
.ic v(xdut.xana.xgate.xstarted.net5)=0
.ic v(xdut.xana.d0)=0 v(xdut.xana.d1)=0.8 v(xdut.xana.d2)=0 v(xdut.xana.d3)=0.8 v(xdut.xana.d4)=0
.ic v(xdut.xana.d5)=0.8 v(xdut.xana.d6)=0 v(xdut.xana.d7)=0.8 v(xdut.xana.d8)=0

.model readout_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout.vvp"]

.control
set num_threads=1
option klu
save i(vdd) v(vdd) v(vring)
tran 50p 136n
meas tran idd avg i(vdd) from=69.94n to=134.88n
meas tran supply avg v(vdd) from=69.94n to=134.88n
let power_mw = -1e3 * idd * supply
print power_mw
rusage time
.endc
.end
