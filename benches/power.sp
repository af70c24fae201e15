power bench
* ---------------------------------------------------------------------------
* power.sp    supply power over one stop period, ring running
* ---------------------------------------------------------------------------
* The channel is brought to its armed state through its pins, as in chan.sp: a
* reset pulse, two stop edges that release the switched logic and one empty
* conversion. The supply is averaged over the stop period (15.4 MHz) that
* begins with the empty conversion's edge and holds one 30 ns conversion.
* The dead time at the window's start follows an empty conversion, so it lacks
* the main ring's re-park and the clearing of a counted value. power.py adds
* them from the difference between the 8 ns after the conversion's stop edge
* and the 8 ns after the empty one.
*
* power.py runs chan_settle.sp first and replaces the settled values below,
* which are those of tt, with the corner's own, so the ring supply starts from
* its running state.
*
* The power counts vdd and the bias current that the macro takes from the
* chip's supply. The readout logic runs in d_cosim, so its own flip-flops are
* not counted, only the output buffers that it drives.

.param vring_settled = 0.770 gate_settled = 0.546 zero_settled = 0.547

.param period = {1u/15.4}
.param edge1 = 3.2n
.param edge2 = {edge1 + period}
.param hit = {edge2 - 30n}
.param dead = 8n
.csparam t_edge1 = {edge1}
.csparam t_edge2 = {edge2}
.csparam t_first_dead = {edge1 + dead}
.csparam t_last_dead = {edge2 + dead}
.csparam t_end = {edge2 + dead}
.csparam t_dead_ns = {dead*1e9}
.csparam t_window_ns = {period*1e9}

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
xbias    ibias_chip vchip chip_bias
vbias    ibias_chip ibias 0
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

* stop clock through 50 ohm: release edges at 0.6 and 1.6 ns, then the empty
* conversion's edge and the next one stop period later, at 50 % duty
vstop    stop_src 0 pwl(0 0 0.55n 0 0.65n {vdd} 1.05n {vdd} 1.15n 0
+                       1.55n 0 1.65n {vdd} 2.05n {vdd} 2.15n 0
+                       {edge1-0.05n} 0 {edge1+0.05n} {vdd}
+                       {edge1+period/2-0.05n} {vdd} {edge1+period/2+0.05n} 0
+                       {edge2-0.05n} 0 {edge2+0.05n} {vdd})
rstop    stop_src stop 50

* a SiPM hit of 20 photoelectrons 30 ns before the window's end
xsipm    sipm_in sipm amp=20 start={hit}

xdut sipm_in ibias vref rst_n pd thr4 thr3 thr2 thr1 thr0 stop cal_en cal_start busy load
+    work5 work4 work3 work2 work1 work0
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+    valid ready cal_done vring vdd 0 slicetimer

* settled ring supply, its string already on the working code
* Without the select's outputs on the working code, the amplifier starts
* saturated against the cleared register's code 32, and vring falls 12 mV (tt)
* to 31 mV (slow_cold) in the first 15 ns instead of 4 to 6 mV.
.ic v(vring)={vring_settled} v(xdut.xana.xreg.gate)={gate_settled}
.ic v(xdut.xana.xreg.zero)={zero_settled}
.ic v(xdut.xana.vcode5)={bit5*vdd} v(xdut.xana.vcode4)={bit4*vdd} v(xdut.xana.vcode3)={bit3*vdd}
.ic v(xdut.xana.vcode2)={bit2*vdd} v(xdut.xana.vcode1)={bit1*vdd} v(xdut.xana.vcode0)={bit0*vdd}

.model readout_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout_ready1.vvp"]

.control
set num_threads=1
option klu

* 1 TOhm from every node to ground lets dynamic gmin stepping find the
* operating point at tt and slow_cold, where the dummy ring's park_mid and the
* threshold string's tap13 otherwise leave the matrix singular. At fast_hot the
* logic's latches still defeat it, and ngspice's transient start takes a minute.
* At tt that start fails with the default trapezoidal integration and finishes
* with gear.
option rshunt=1e12
option method=gear

save v(vdd) i(vdd) i(vbias) v(vring) v(xdut.vdd_sw) v(xdut.xana.en_main) v(xdut.xana.en_dummy)
tran 50p $&t_end

* supply, bias current and each ring's enable over the window
meas tran supply avg v(vdd) from=$&t_edge1 to=$&t_edge2
meas tran idd avg i(vdd) from=$&t_edge1 to=$&t_edge2
meas tran ibias avg i(vbias) from=$&t_edge1 to=$&t_edge2
meas tran switched avg v(xdut.vdd_sw) from=$&t_edge1 to=$&t_edge2
meas tran main_on avg v(xdut.xana.en_main) from=$&t_edge1 to=$&t_edge2
meas tran dummy_on avg v(xdut.xana.en_dummy) from=$&t_edge1 to=$&t_edge2
echo window_ns = $&t_window_ns

* dead time after the empty conversion and after the conversion
meas tran idd_first_dead avg i(vdd) from=$&t_edge1 to=$&t_first_dead
meas tran idd_last_dead avg i(vdd) from=$&t_edge2 to=$&t_last_dead
echo dead_ns = $&t_dead_ns

meas tran vring_first find v(vring) at=$&t_edge1
meas tran vring_last find v(vring) at=$&t_edge2
rusage time
.endc
.end
