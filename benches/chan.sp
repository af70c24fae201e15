chan bench
* ---------------------------------------------------------------------------
* chan.sp    one conversion of a known interval, whole channel
* ---------------------------------------------------------------------------
* The channel is brought to its armed state through its pins: a reset pulse,
* two stop edges that release the switched logic, and one empty conversion
* after which the readout is ready. The next stop edge ends the interval.
*
* The ring supply starts from the end of chan_settle.sp. Both rings are parked
* while the switched logic is held in reset, and the string sees the cleared
* register's code 32 until then, so the amplifier drives the gate away when the
* string switches to the working code, and the loop takes its slow tail to come
* back. vring and the gate network's zero, the slow states, therefore start off
* their settled values by that excursion, so that they are settled at 20 ns;
* chan.py measures the offsets in three short runs, each from the offsets of
* the one before, and sets the hit no earlier than that. The range conversion
* instead takes its hit right after the empty conversion's dead time, 6.66 ns
* after its stop edge, as the longest interval at the fastest stop clock
* (63.66 ns less 57 ns) does.

.param interval = 30n
.param vring_settled = 0.85 gate_settled = 0.30 zero_settled = 0.30
.param vring_offset = 0
.param zero_offset = 0

.param offset_run = 0 op_run = 0
.csparam offset_run = {offset_run}
.csparam op_run = {op_run}

.param hit = 20n
.param edge = {hit + interval}
.param sample = {edge + 8n}
.csparam t_hit = {hit}
.csparam t_check = 20n
.csparam t_check_end = 20.1n
.csparam t_edge = {edge}
.csparam t_sample = {sample}
.csparam t_end = {sample + 0.2n}
.csparam interval_ns = {interval*1e9}
.csparam half = {vdd/2}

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

* control pins through 50 ohm, the corner's code on the working pins with busy high
vrst     rst_src  0 pwl(0 0 0.05n 0 0.1n {vdd})
rrst     rst_src  rst_n 50
vpd      pd_src   0 0
rpd      pd_src   pd 50
vcalen   calen_src 0 0
rcalen   calen_src cal_en 50
vcalst   calst_src 0 0
rcalst   calst_src cal_start 50
vbusy    busy_src 0 {vdd}
rbusy    busy_src busy 50
vload    load_src 0 0
rload    load_src load 50
vwork5   work5_src 0 {bit5*vdd}
rwork5   work5_src work5 50
vwork4   work4_src 0 {bit4*vdd}
rwork4   work4_src work4 50
vwork3   work3_src 0 {bit3*vdd}
rwork3   work3_src work3 50
vwork2   work2_src 0 {bit2*vdd}
rwork2   work2_src work2 50
vwork1   work1_src 0 {bit1*vdd}
rwork1   work1_src work1 50
vwork0   work0_src 0 {bit0*vdd}
rwork0   work0_src work0 50

* threshold 4, static
vthr4    thr4     0 0
vthr3    thr3     0 0
vthr2    thr2     0 {vdd}
vthr1    thr1     0 0
vthr0    thr0     0 0

* stop clock through 50 ohm: release edges at 0.6 and 1.6 ns, the empty
* conversion at 3.2 ns, then the edge that ends the interval
vstop    stop_src 0 pwl(0 0 0.55n 0 0.65n {vdd} 1.05n {vdd} 1.15n 0
+                       1.55n 0 1.65n {vdd} 2.05n {vdd} 2.15n 0
+                       3.15n 0 3.25n {vdd} 6.15n {vdd} 6.25n 0
+                       {edge-0.05n} 0 {edge+0.05n} {vdd})
rstop    stop_src stop 50

* one SiPM hit of 20 photoelectrons
xsipm    sipm_in sipm amp=20 start={hit}

xdut sipm_in ibias vref rst_n pd thr4 thr3 thr2 thr1 thr0 stop cal_en cal_start busy load
+    work5 work4 work3 work2 work1 work0
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+    valid ready cal_done vring vdd 0 slicetimer

* settled ring supply, its string already on the working code
* The select's outputs are held against the cleared register, or vring is 30 mV
* high at the hit at fast_hot. ngspice's warning, while it reads the deck, that
* these nodes do not exist is wrong.
.ic v(vring)={vring_settled + vring_offset} v(xdut.xana.xreg.gate)={gate_settled}
.ic v(xdut.xana.xreg.zero)={zero_settled + zero_offset}
.ic v(xdut.xana.vcode5)={bit5*vdd} v(xdut.xana.vcode4)={bit4*vdd} v(xdut.xana.vcode3)={bit3*vdd}
.ic v(xdut.xana.vcode2)={bit2*vdd} v(xdut.xana.vcode1)={bit1*vdd} v(xdut.xana.vcode0)={bit0*vdd}

.model readout_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout_ready1.vvp"]

.control
set num_threads=1
option klu

* 1 TOhm from every node to ground, 1.2 pA at most. KLU can place a .nodeset
* only on a node that has an element to ground, and the shunt gives every node
* one.
option rshunt=1e12

* The operating point without the initial conditions is written out, and
* chan.py gives it to every later run as .nodeset lines. With the initial
* conditions ngspice found the operating point only by its transient start,
* about a minute a run; from this guess it converges without stepping.
if $&op_run
  op
  wrnodev start.ic
  rusage time
  quit
end

* offset runs: only the supply's excursion after the reset, up to the earliest hit
if $&offset_run
  save v(vring) v(xdut.xana.xreg.zero)
  tran 50p $&t_check_end
  meas tran vring_check find v(vring) at=$&t_check
  meas tran zero_check find v(xdut.xana.xreg.zero) at=$&t_check
  rusage time
  quit
end

save v(vring) v(xdut.xana.xreg.gate) v(xdut.xana.en_dummy) v(valid) v(ready) v(code11) v(code10) v(code9)
+ v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 50p $&t_end
echo interval_ns = $&interval_ns
meas tran code0 find v(code0) at=$&t_sample
meas tran code1 find v(code1) at=$&t_sample
meas tran code2 find v(code2) at=$&t_sample
meas tran code3 find v(code3) at=$&t_sample
meas tran code4 find v(code4) at=$&t_sample
meas tran code5 find v(code5) at=$&t_sample
meas tran code6 find v(code6) at=$&t_sample
meas tran code7 find v(code7) at=$&t_sample
meas tran code8 find v(code8) at=$&t_sample
meas tran code9 find v(code9) at=$&t_sample
meas tran code10 find v(code10) at=$&t_sample
meas tran code11 find v(code11) at=$&t_sample
meas tran valid find v(valid) at=$&t_sample
meas tran ready find v(ready) at=$&t_hit
meas tran t_dummy when v(xdut.xana.en_dummy)=$&half rise=1
meas tran vring_start find v(vring) at=$&t_dummy
meas tran vring_check find v(vring) at=$&t_check
meas tran gate_check find v(xdut.xana.xreg.gate) at=$&t_check
meas tran vring_hit find v(vring) at=$&t_hit
meas tran vring_span pp v(vring) from=$&t_hit to=$&t_edge
rusage time
.endc
.end
