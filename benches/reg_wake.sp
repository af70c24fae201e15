regulator wake-up from power-down
* ---------------------------------------------------------------------------
* reg_wake.sp    regulator wake-up from power-down
* ---------------------------------------------------------------------------
* pd falls at 50 ns for the regulator and the bias cell together, and the
* ring load starts at 60 ns. The settling time runs from 50 ns until vring
* stays within 1 % of its value at 3 us, at the corner's own code and at
* code 63.
*
* A free-running mgro_core is measured first on its own supply at 0.5 V to
* 1.0 V, and its average current against supply, zero below 0.3 V, is the
* load. A running ring in the loop costs about 0.6 s of CPU per ns, and its
* ripple is far below the 1 % band.

.include $ROOT/spice/reg.spice
.include $ROOT/benches/corner_code.inc

.param choice=0 vprobe=0.8
.param i50=0 i60=0 i70=0 i80=0 i90=0 i100=0
.param setting = {choice == 0 ? code : 63}

* supplies and bias
vsupply vdd 0 {vdd}
vpd     pd  0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vpdb    pdb 0 pwl(0 0 50n 0 50.1n {vdd})
iref    vdd ibias 10u
xbias   ibias nbias pd pdb vdd 0 bias

* reference through its source resistance
vreference reference 0 0.40
rreference reference vref 10k

* code under test
vcode5 vcode5 0 {vdd*(floor(setting/32))}
vcode4 vcode4 0 {vdd*(floor(setting/16) - 2*floor(setting/32))}
vcode3 vcode3 0 {vdd*(floor(setting/8) - 2*floor(setting/16))}
vcode2 vcode2 0 {vdd*(floor(setting/4) - 2*floor(setting/8))}
vcode1 vcode1 0 {vdd*(floor(setting/2) - 2*floor(setting/4))}
vcode0 vcode0 0 {vdd*(setting - 2*floor(setting/2))}

xreg vref vring vring vcode5 vcode4 vcode3 vcode2 vcode1 vcode0 nbias pd pdb vdd 0 reg

* loads: vring/2 divider, ring from 60 ns
xrefhi  vring ref 0 rppd w=0.5u l=77u m=1 b=0
xreflo  ref   0   0 rppd w=0.5u l=77u m=1 b=0
xrefcap ref   0     cap_cmim w=20u l=20u m=1
vrun    run   0 pwl(0 0 60n 0 60.1n 1)
.func ramp(v, v1, v2) {min(max((v - v1)/(v2 - v1), 0), 1)}
bring   vring 0 i = v(run)*(i50*ramp(v(vring), 0.3, 0.5) + (i60 - i50)*ramp(v(vring), 0.5, 0.6)
+       + (i70 - i60)*ramp(v(vring), 0.6, 0.7) + (i80 - i70)*ramp(v(vring), 0.7, 0.8)
+       + (i90 - i80)*ramp(v(vring), 0.8, 0.9) + (i100 - i90)*ramp(v(vring), 0.9, 1.0)
+       + (i100 - i90)*max(v(vring) - 1.0, 0)/0.1)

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
  let current_ma = 1000*current
  echo "ring_{$point}_ma = $&current_ma"
end
alterparam vprobe = 0

* wake-up at the own code and at code 63
set worst = 0
foreach choice 0 1
  if $choice = 0
    set label = own
  else
    set label = code63
  end
  alterparam choice = $choice
  reset
  save vring
  tran 1n 3u
  meas tran final find v(vring) at=3u
  let error = abs(v(vring) - final)/final
  meas tran settled when error=0.01 cross=last
  meas tran peak max v(vring)
  let settle_ns = (settled - 50n)/1n
  let overshoot_pct = 100*(peak/final - 1)
  echo "vring_{$label}_v = $&final"
  echo "settle_{$label}_ns = $&settle_ns"
  echo "overshoot_{$label}_pct = $&overshoot_pct"
  if settle_ns > $worst
    set worst = $&settle_ns
  end
end
echo "settle_ns = $worst"
rusage time
.endc
.end
