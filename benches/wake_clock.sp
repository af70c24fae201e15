wake_clock bench
* ---------------------------------------------------------------------------
* wake_clock.sp    wake-up at a chosen stop period
* ---------------------------------------------------------------------------
* The wake bench with the stop period as its one parameter; benches/review.py
* rewrites the period line for each end of the clock's range. pd is released
* 0.1 ns after a stop edge, and a 30 ns interval is converted in every period
* from the eighth edge on.
* A measure that finds nothing keeps the -1 that it starts from, so a ready or
* valid that never rises reads -1 and the figures after it are left out.

.param period  = 64.94n
.param release = 10.1n

.include $ROOT/spice/reg.spice
.include $ROOT/spice/gate.spice
.include $ROOT/spice/counter.spice
.include $ROOT/spice/conversion.spice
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
vpd      pd       0 pwl(0 {vdd} {release} {vdd} {release+0.1n} 0)
vrst     rst_n    0 {vdd}
vcalen   cal_en   0 0
vcalst   cal_start 0 0
vbusy    busy     0 0
vload    load     0 0
vwork5   work5    0 0
vwork4   work4    0 0
vwork3   work3    0 0
vwork2   work2    0 0
vwork1   work1    0 0
vwork0   work0    0 0
vthr4    thr4     0 0
vthr3    thr3     0 0
vthr2    thr2     0 {vdd}
vthr1    thr1     0 0
vthr0    thr0     0 0

* stop clock through 50 ohm, first edge at 10 ns
vstop    stop_src 0 pulse(0 {vdd} 10n 100p 100p {period/2} {period})
rstop    stop_src stop 50

* hits 30 ns before stop edges 8 to 15 after release
xsipm    sipm_in sipm amp=20 start={10n+8*period-30n} start2={10n+9*period-30n}
+        start3={10n+10*period-30n} start4={10n+11*period-30n} start5={10n+12*period-30n}
+        start6={10n+13*period-30n} start7={10n+14*period-30n} start8={10n+15*period-30n}

xdut sipm_in ibias vref rst_n pd thr4 thr3 thr2 thr1 thr0 stop cal_en cal_start busy load
+    work5 work4 work3 work2 work1 work0
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+    valid ready cal_done vring vdd 0 slicetimer

* code 52 committed before power-down, bit 5 stored inverted
.ic v(xdut.xana.xalways.xreg5.net5)=0      v(xdut.xana.xalways.xreg4.net5)={vdd}
.ic v(xdut.xana.xalways.xreg3.net5)=0      v(xdut.xana.xalways.xreg2.net5)={vdd}
.ic v(xdut.xana.xalways.xreg1.net5)=0      v(xdut.xana.xalways.xreg0.net5)=0

.model readout_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout.vvp"]

.control
set num_threads=1
option klu
save v(vring) v(valid) v(ready) v(pd)
tran 50p 1010n

* settling against the supply at 980 to 1000 ns
meas tran vring_final avg v(vring) from=980n to=1000n
let outside = abs(v(vring) - vring_final) gt 0.01 * vring_final
let t_settled = vecmax(outside * time)
let release_ns = 10.1
let settled_ns = t_settled * 1e9 - release_ns
print release_ns settled_ns

* ready, then the first valid code
let t_ready = -1
let t_valid = -1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_valid when v(valid)=0.6 rise=1
if t_ready > 0
  let ready_ns = t_ready * 1e9 - release_ns
  let ready_margin_ns = ready_ns - settled_ns
  print ready_ns ready_margin_ns
end
if t_valid > 0
  let valid_ns = t_valid * 1e9 - release_ns
  let wake_ns = 0.5 * (settled_ns + valid_ns + abs(settled_ns - valid_ns))
  print valid_ns wake_ns
end
rusage time
.endc
.end
