retain bench
* ---------------------------------------------------------------------------
* retain.sp    code register, trial select and isolation through power-down
* ---------------------------------------------------------------------------
* The always-on cells alone, clocked by the gated stop through 50 ohm. Two
* complementary codes are written and held through power-down, a trial code
* is selected by busy, and a load pulse during power-down must not reach the
* register. failures counts the vcode readings that differ from the expected.

.include $ROOT/spice/always_on.spice

vdd      vdd      0 {vdd}
vstop    stop_src 0 pulse(0 {vdd} 10n 100p 100p 32.37n 64.94n)
rstop    stop_src stop_gated 50

* power-on reset, then two pd periods
vrst     rst_n_src 0 pwl(0 0 3n 0 3.1n {vdd})
rrst     rst_n_src rst_n 50
vpd      pd_src    0 pwl(0 0 500n 0 500.1n {vdd} 2500n {vdd} 2500.1n 0 3000n 0 3000.1n {vdd})
rpd      pd_src    pd 50

* code 42 written at 200 ns, trial 21 selected from 300 ns, code 21 written at 2800 ns,
* and a load pulse of code 63 at 3500 ns while powered down
vbusy    busy_src  0 pwl(0 0 300n 0 300.1n {vdd} 2600n {vdd} 2600.1n 0)
rbusy    busy_src  busy 50
vload    load_src  0 pwl(0 0 200n 0 200.1n {vdd} 204n {vdd} 204.1n 0
+                       2800n 0 2800.1n {vdd} 2804n {vdd} 2804.1n 0
+                       3500n 0 3500.1n {vdd} 3504n {vdd} 3504.1n 0)
rload    load_src  load 50
vwork5   work5_src 0 pwl(0 {vdd} 250n {vdd} 250.1n 0 2700n 0 2700.1n 0 3400n 0 3400.1n {vdd})
rwork5   work5_src work5 50
vwork4   work4_src 0 pwl(0 0 250n 0 250.1n {vdd} 2700n {vdd} 2700.1n {vdd} 3400n {vdd} 3400.1n {vdd})
rwork4   work4_src work4 50
vwork3   work3_src 0 pwl(0 {vdd} 250n {vdd} 250.1n 0 2700n 0 2700.1n 0 3400n 0 3400.1n {vdd})
rwork3   work3_src work3 50
vwork2   work2_src 0 pwl(0 0 250n 0 250.1n {vdd} 2700n {vdd} 2700.1n {vdd} 3400n {vdd} 3400.1n {vdd})
rwork2   work2_src work2 50
vwork1   work1_src 0 pwl(0 {vdd} 250n {vdd} 250.1n 0 2700n 0 2700.1n 0 3400n 0 3400.1n {vdd})
rwork1   work1_src work1 50
vwork0   work0_src 0 pwl(0 0 250n 0 250.1n {vdd} 2700n {vdd} 2700.1n {vdd} 3400n {vdd} 3400.1n {vdd})
rwork0   work0_src work0 50

* readout outputs as the switched logic leaves them
vraw     raw      0 0

xdut pd rst_n stop_gated busy load work5 work4 work3 work2 work1 work0
+    vcode5 vcode4 vcode3 vcode2 vcode1 vcode0 rst_sw_n
+    raw raw raw raw raw raw raw raw raw raw raw raw raw raw raw
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+    valid ready cal_done vdd_sw vdd 0 always_on

.control
set num_threads=1
save v(vcode5) v(vcode4) v(vcode3) v(vcode2) v(vcode1) v(vcode0) v(vdd)
tran 1n 4000n
meas tran supply avg v(vdd) from=0 to=100n

* reset, written, trial, pd entry, held, rewritten, held, isolated
compose check_at values 150e-9 290e-9 450e-9 600e-9 2450e-9 2950e-9 3450e-9 3950e-9
compose expected values 32 42 21 42 42 21 21 21
let failures = 0
let k = 0
repeat 8
  let at = check_at[k]
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    meas tran level find v(vcode$bit) at=$&at
    let code = code + (level gt 0.5 * supply) * weight
    let weight = 2 * weight
  end
  let want = expected[k]
  let failures = failures + (code ne want)
  let at_ns = at * 1e9
  echo "check $&k at $&at_ns ns: vcode $&code, expected $&want"
  let k = k + 1
end
print failures
rusage time
.endc
.end
