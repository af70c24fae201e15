regulator loop gain at three codes and three loads
* ---------------------------------------------------------------------------
* loop.sp    regulator loop gain at three codes and three loads
* ---------------------------------------------------------------------------
* The loop is opened at the sense point with a series voltage and a shunt
* current injection, combined after Middlebrook. It is judged at the corner's
* own code and at codes 0 and 63. A running ring has no operating point, so
* at each code a free-running mgro_core on its own supply gives its current I
* and its slope dI/dV at that code's vring, 10 mV either side. The ring load
* is then a resistor of 1/(k dI/dV) to vring - I/(dI/dV), which draws k I
* with the ring's own incremental conductance, for k = 0.5 and 2. The parked
* load is the vring/2 divider alone (2 x 40 kOhm rppd).

.include $ROOT/spice/reg.spice
.include $ROOT/benches/corner_code.inc

.param choice=0 vinj=0 iinj=0 rload=1g vfloor=0 vprobe=0.8
.param setting = {choice == 0 ? code : choice == 1 ? 0 : 63}

* supplies and bias
vsupply vdd 0 {vdd}
vpd     pd  0 0
vpdb    pdb 0 {vdd}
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

xreg vref vring vsense vcode5 vcode4 vcode3 vcode2 vcode1 vcode0 nbias pd pdb vdd 0 reg

* probe
vprobe vring vsense dc 0 ac {vinj}
iprobe 0 vsense dc 0 ac {iinj}

* loads
vfloor  floor 0 {vfloor}
rload   vring floor {rload}
xrefhi  vring ref 0 rppd w=0.5u l=77u m=1 b=0
xreflo  ref   0   0 rppd w=0.5u l=77u m=1 b=0
xrefcap ref   0     cap_cmim w=20u l=20u m=1

* ring on its own supply, running from 2 ns
vring_probe ring_supply 0 {vprobe}
vpark  park  0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vparkb parkb 0 pwl(0 0 1n 0 1.1n {vdd})
ven    en    0 pwl(0 0 2n 0 2.1n {vdd})
venb   enb   0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xring en enb park parkb n0 n1 n2 n3 n4 n5 n6 n7 n8 tap ring_supply vdd 0 mgro_core

.control
set num_threads=1
set worst = 180
foreach choice 0 1 2
  if $choice = 0
    set label = own
  end
  if $choice = 1
    set label = code0
  end
  if $choice = 2
    set label = code63
  end

  * vring at this code with the parked load
  alterparam choice = $choice
  alterparam rload = 1g
  alterparam vinj = 0
  alterparam iinj = 0
  reset
  op
  set supply = $&v(vring)

  * ring current and slope 10 mV either side
  save vring_probe#branch
  let low = $supply - 0.01
  let high = $supply + 0.01
  set low = $&low
  set high = $&high
  alterparam vprobe = $low
  reset
  tran 20p 23n
  meas tran current avg vring_probe#branch from=3n to=23n
  set current_low = $&current
  alterparam vprobe = $high
  reset
  tran 20p 23n
  meas tran current avg vring_probe#branch from=3n to=23n
  set current_high = $&current
  let ring_a = -($current_low + $current_high)/2
  let slope_s = ($current_low - $current_high)/0.02
  let floor_v = $supply - ring_a/slope_s
  let ring_ma = 1000*ring_a
  let slope_ms = 1000*slope_s
  set slope = $&slope_s
  set floorv = $&floor_v
  echo "vring_{$label}_v = $supply"
  echo "ring_{$label}_ma = $&ring_ma"
  echo "ring_{$label}_didv_ms = $&slope_ms"
  save all

  foreach share 0 0.5 2
    if $share = 0
      set load = parked
      alterparam rload = 1g
    else
      let resistance = 1/($share*$slope)
      set resistance = $&resistance
      alterparam rload = $resistance
    end
    if $share = 0.5
      set load = half
    end
    if $share = 2
      set load = twice
    end
    alterparam vfloor = $floorv
    alterparam vinj = 1
    alterparam iinj = 0
    reset
    ac dec 20 10 1g
    set voltage_plot = $curplot
    alterparam vinj = 0
    alterparam iinj = 1
    reset
    ac dec 20 10 1g
    let tv = -{$voltage_plot}.v(vring)/{$voltage_plot}.v(vsense)
    let ti = -i(vprobe)/(i(vprobe) + 1)
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac ugf when loop_db=0
    meas ac phase find loop_deg when loop_db=0
    let margin = 180 + phase
    let ugf_mhz = ugf/1e6
    echo "pm_{$label}_{$load}_deg = $&margin"
    echo "ugf_{$label}_{$load}_mhz = $&ugf_mhz"
    if margin < $worst
      set worst = $&margin
    end
  end
end

echo "phase_margin_deg = $worst"
rusage time
.endc
.end
