chan settle bench
* ---------------------------------------------------------------------------
* chan_settle.sp    ring supply settled with the dummy ring running
* ---------------------------------------------------------------------------
* The regulator and both rings, the main one parked and the dummy running
* with its latch-input loads, as in the armed channel. chan takes vring and
* the gate network's nodes, averaged over the last 50 ns of 300 ns, as its starting
* state.

.include $ROOT/spice/reg.spice
.include $ROOT/benches/corner_code.inc

* supplies and static pins
vdd      vdd      0 {vdd}
ibias    0 ibias  10u
vref     vref_src 0 0.40
rref     vref_src vref 10k
vpd      pd       0 0
vpdb     pdb      0 {vdd}
vcode5   vcode5   0 {bit5*vdd}
vcode4   vcode4   0 {bit4*vdd}
vcode3   vcode3   0 {bit3*vdd}
vcode2   vcode2   0 {bit2*vdd}
vcode1   vcode1   0 {bit1*vdd}
vcode0   vcode0   0 {bit0*vdd}

* regulator
xbias    ibias nbias pd pdb vdd 0 bias
xreg     vref vring vring vcode5 vcode4 vcode3 vcode2 vcode1 vcode0 nbias pd pdb vdd 0 reg

* main ring parked, dummy ring running
ven_m    en_m     0 0
venb_m   enb_m    0 {vdd}
vpark_m  park_m   0 {vdd}
vparkb_m parkb_m  0 0
ven_d    en_d     0 {vdd}
venb_d   enb_d    0 0
vpark_d  park_d   0 0
vparkb_d parkb_d  0 {vdd}
xmain    en_m enb_m park_m parkb_m n0 n1 n2 n3 n4 n5 n6 n7 n8 tap_m vring vdd 0 mgro_core
xdummy   en_d enb_d park_d parkb_d d0 d1 d2 d3 d4 d5 d6 d7 d8 tap_d vring vdd 0 mgro_core

* latch inputs on the dummy's nodes, latch reference divider
xload0a vdd d0 vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xload0b vdd d0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xload1a vdd d1 vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xload1b vdd d1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xload2a vdd d2 vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xload2b vdd d2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xload3a vdd d3 vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xload3b vdd d3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xload4a vdd d4 vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xload4b vdd d4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xload5a vdd d5 vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xload5b vdd d5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xload6a vdd d6 vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xload6b vdd d6 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xload7a vdd d7 vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xload7b vdd d7 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xload8a vdd d8 vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xload8b vdd d8 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xrefhi  vring ref 0 rppd w=0.5e-6 l=77e-6 m=1 b=0
xreflo  ref   0   0 rppd w=0.5e-6 l=77e-6 m=1 b=0

* dummy ring started from a running pattern
.ic v(d0)=0 v(d1)=0.8 v(d2)=0 v(d3)=0.8 v(d4)=0 v(d5)=0 v(d6)=0.8 v(d7)=0 v(d8)=0.8

.control
set num_threads=1
option klu
save v(vring) v(xreg.gate) v(xreg.zero)
tran 50p 300n
meas tran settled_vring avg v(vring) from=250n to=300n
meas tran settled_gate avg v(xreg.gate) from=250n to=300n
meas tran settled_zero avg v(xreg.zero) from=250n to=300n
meas tran settled_span pp v(vring) from=250n to=300n
rusage time
.endc
.end
