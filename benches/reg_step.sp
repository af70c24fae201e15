ring supply response to 8-code steps
* ---------------------------------------------------------------------------
* reg_step.sp    ring supply response to 8-code steps
* ---------------------------------------------------------------------------
* Steps of 8 codes up and down at the corner's own code (at most 55), at the
* bottom (0 and 8) and at the top (55 and 63) of the range, 700 ns apart.
* Settling is to 1 mV of the mean over the last 50 ns of each window. The
* load is the ring's measured current against supply (as in reg_wake) and
* the vring/2 divider, so the ring's ripple is left out.

.include $ROOT/spice/reg.spice
.include $ROOT/benches/corner_code.inc

.param vprobe=0.8
.param i50=0 i60=0 i70=0 i80=0 i90=0 i100=0
.param base = {min(code, 55)}

* supplies and bias
vsupply vdd 0 {vdd}
vpd     pd  0 0
vpdb    pdb 0 {vdd}
iref    vdd ibias 10u
xbias   ibias nbias pd pdb vdd 0 bias

* reference through its source resistance
vreference reference 0 0.40
rreference reference vref 10k

* code sequence, one bit pattern per window, 100 ps edges
vsetting setting 0 pwl(0 {base} 0.7u {base} 0.7001u {base + 8} 1.4u {base + 8} 1.4001u {base}
+        2.1u {base} 2.1001u 0 2.8u 0 2.8001u 8 3.5u 8 3.5001u 0 4.2u 0 4.2001u 55
+        4.9u 55 4.9001u 63 5.6u 63 5.6001u 55)
bcode5 vcode5 0 v={vdd}*(floor(v(setting)/32 + 0.01) - 2*floor(v(setting)/64 + 0.005))
bcode4 vcode4 0 v={vdd}*(floor(v(setting)/16 + 0.01) - 2*floor(v(setting)/32 + 0.005))
bcode3 vcode3 0 v={vdd}*(floor(v(setting)/8 + 0.01) - 2*floor(v(setting)/16 + 0.005))
bcode2 vcode2 0 v={vdd}*(floor(v(setting)/4 + 0.01) - 2*floor(v(setting)/8 + 0.005))
bcode1 vcode1 0 v={vdd}*(floor(v(setting)/2 + 0.01) - 2*floor(v(setting)/4 + 0.005))
bcode0 vcode0 0 v={vdd}*(floor(v(setting) + 0.01) - 2*floor(v(setting)/2 + 0.005))

xreg vref vring vring vcode5 vcode4 vcode3 vcode2 vcode1 vcode0 nbias pd pdb vdd 0 reg

* loads: vring/2 divider and ring
xrefhi  vring ref 0 rppd w=0.5u l=77u m=1 b=0
xreflo  ref   0   0 rppd w=0.5u l=77u m=1 b=0
xrefcap ref   0     cap_cmim w=20u l=20u m=1
.func ramp(v, v1, v2) {min(max((v - v1)/(v2 - v1), 0), 1)}
bring   vring 0 i = i50*ramp(v(vring), 0.3, 0.5) + (i60 - i50)*ramp(v(vring), 0.5, 0.6)
+       + (i70 - i60)*ramp(v(vring), 0.6, 0.7) + (i80 - i70)*ramp(v(vring), 0.7, 0.8)
+       + (i90 - i80)*ramp(v(vring), 0.8, 0.9) + (i100 - i90)*ramp(v(vring), 0.9, 1.0)
+       + (i100 - i90)*max(v(vring) - 1.0, 0)/0.1

* ring on its own supply, running from 2 ns
vring_probe ring_supply 0 {vprobe}
vpark  park  0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vparkb parkb 0 pwl(0 0 1n 0 1.1n {vdd})
ven    en    0 pwl(0 0 2n 0 2.1n {vdd})
venb   enb   0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xring en enb park parkb n0 n1 n2 n3 n4 n5 n6 n7 n8 tap ring_supply vdd 0 mgro_core

.control
set num_threads=1

* ring current against supply
save vring_probe#branch
foreach supply 0.5 0.6 0.7 0.8 0.9 1.0
  alterparam vprobe = $supply
  reset
  tran 20p 23n
  meas tran current avg vring_probe#branch from=3n to=23n
  let current = -current
  let point = 100*$supply
  set point = $&point
  alterparam i{$point} = $&current
end
alterparam vprobe = 0

* code steps
reset
save vring
tran 1n 6.3u
set worst = 0
foreach start 0.7 1.4 2.8 3.5 4.9 5.6
  if $start = 0.7
    set label = own_up
  end
  if $start = 1.4
    set label = own_down
  end
  if $start = 2.8
    set label = bottom_up
  end
  if $start = 3.5
    set label = bottom_down
  end
  if $start = 4.9
    set label = top_up
  end
  if $start = 5.6
    set label = top_down
  end
  let begin = $start*1e-6
  let end = begin + 700n
  let tail = end - 50n
  meas tran final avg v(vring) from=$&tail to=$&end
  let error = abs(v(vring) - final)
  meas tran settled when error=1m cross=last from=$&begin to=$&end
  let settle_ns = (settled - begin)/1n
  echo "step_{$label}_ns = $&settle_ns"
  if settle_ns > $worst
    set worst = $&settle_ns
  end
end
echo "step_ns = $worst"
rusage time
.endc
.end
