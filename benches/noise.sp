noise bench
* ---------------------------------------------------------------------------
* noise.sp    interval jitter of front end, disc, ring and ring supply
* ---------------------------------------------------------------------------
* An estimate from .noise, not a transient noise run. Every share is noise
* integrated from 100 kHz, because slower noise acts as baseline wander or
* as a drift of the calibrated LSB. jitter_ps is the root sum of squares of
* the shares at a 20 ns interval, and jitter_57ns_ps at 57 ns.
*
* Front end and discriminator: a DC current sunk from the input holds the
* comparator at its decision point (stage2 at half supply). The noise at
* stage1 there is divided by the stage1 slope of a pulse of one
* photoelectron at the same point (stage1_slope_mv_ns). It moves the start
* edge alone, so it is the same at 20 ns and 57 ns. noise_split.py splits
* it by block from each device's contribution.
*
* Ring supply: the regulator at the corner's own code with the vring/2
* divider and the ring as a noiseless conductance equal to its measured
* dI/dV. The interval error is T S v/V, where v is vring's noise averaged
* over the interval (weight sinc^2(f T)) and S = d ln(LSB)/d ln(vring) is
* measured on a free-running mgro_core 10 mV either side of vring.
*
* Ring: a second mgro_core has all nine nodes held at one voltage, so every
* stage sees its own output on its inputs, and the voltage is swept to the
* point where a node's stage carries no current. The noise current into n0
* there, weighted by sinc^2(f T), is integrated to the charge noise that the
* stages add over T, and the node capacitance times the edge slope turns it
* into time. The capacitance is the ring's charge per period over 9 nodes
* and vring, so crowbar current makes it, and the ring's share, an
* underestimate.

Vdd      vdd       0  {vdd}
Vpd      pd        0  0
Vpdb     pdb       0  {vdd}
Vthr1    thr1      0  {vdd}
Ibias    0  ibias  10u
Ihold    in  0  dc 0 ac 0

xbias  ibias nbias pd pdb vdd 0 bias
.param photoelectrons=1
.csparam photoelectrons={photoelectrons}
xsipm  in sipm amp={photoelectrons} start=20n
xfe    in out vg ntail nbias pd pdb vdd 0 fe
xdisc  out vg nbias ntail 0 0 0 thr1 0 hit pd pdb vdd 0 disc
xinv   hitb hit vdd 0 sg13g2_inv_1
xnand  gated hit hitb vdd 0 sg13g2_nand2_1

* ring supply at the own code
.include $ROOT/spice/reg.spice
.include $ROOT/benches/corner_code.inc
.param vprobe=0 ringvdd=0 slope=1n vfloor=0 vheld=0 heldvdd=0
vreference reference 0 dc 0.40 ac 0
rreference reference vref 10k
vcode5 vcode5 0 {vdd*bit5}
vcode4 vcode4 0 {vdd*bit4}
vcode3 vcode3 0 {vdd*bit3}
vcode2 vcode2 0 {vdd*bit2}
vcode1 vcode1 0 {vdd*bit1}
vcode0 vcode0 0 {vdd*bit0}
xreg vref vring vring vcode5 vcode4 vcode3 vcode2 vcode1 vcode0 nbias pd pdb vdd 0 reg
xrefhi  vring ref 0 rppd w=0.5u l=77u m=1 b=0
xreflo  ref   0   0 rppd w=0.5u l=77u m=1 b=0
xrefcap ref   0     cap_cmim w=20u l=20u m=1
vfloor  floor 0 {vfloor}
gring   vring floor vring floor {slope}

* ring on its own supplies, running from 2 ns
* Both stay at 0 V outside the ring's own runs, because a parked ring makes
* the operating points of the bisections above fall back on source stepping.
vring_probe ring_supply 0 {vprobe}
vring_vdd   ring_vdd    0 {ringvdd}
vpark  park  0 pwl(0 {ringvdd} 1n {ringvdd} 1.1n 0)
vparkb parkb 0 pwl(0 0 1n 0 1.1n {ringvdd})
ven    en    0 pwl(0 0 2n 0 2.1n {ringvdd})
venb   enb   0 pwl(0 {ringvdd} 2n {ringvdd} 2.1n 0)
xring en enb park parkb n0 n1 n2 n3 n4 n5 n6 n7 n8 tap ring_supply ring_vdd 0 mgro_core

* second core with every node held
* Nodes n1 to n8 sit on the held net itself and n0 reaches it through a 0 V
* source, so that source carries the current of n0's own stage alone.
vheld_supply held_supply 0 {vheld}
vheld_vdd    held_vdd    0 {heldvdd}
vheld_node   held        0 dc 0 ac 0
vnode0       held        m0 0
hsense       sense       0 vnode0 1
xheld held_vdd 0 0 held_vdd m0 held held held held held held held held held_tap held_supply held_vdd 0 mgro_core

.control
set num_threads=1

* decision point by a coarse and a fine sweep of the held current
* Each point of a sweep starts from the last one, so that only the first
* needs an operating point of its own. At slow_cold a lone operating point at
* 20 uA failed every method.
save v(xdisc.stage2) v(xdisc.stage1) v(out) v(vdd)
dc ihold 0 40u 0.25u
let half = v(vdd)[0]/2
set half = $&half
meas dc coarse when v(xdisc.stage2)=$half cross=1
let from = coarse - 0.5u
let to = coarse + 0.5u
dc ihold $&from $&to 5n
meas dc held when v(xdisc.stage2)=$half cross=1
meas dc stage1_held find v(xdisc.stage1) when v(xdisc.stage2)=$half cross=1
meas dc out_held find v(out) when v(xdisc.stage2)=$half cross=1
set held = $&held
set balance = $&stage1_held
set level = $&out_held
alter ihold dc = $held
let held_ua = 1e6*$held
echo "held_ua = $&held_ua"

* noise at the decision point, each device's share written for noise_split.py
save all
noise v(xdisc.stage1) ihold dec 20 100k 10g 1
set stage1_noise = $&onoise_total
set filetype = ascii
write noise_split.raw
noise v(out) ihold dec 20 100k 10g
set out_noise = $&onoise_total

* slopes of a single-photon pulse at the same point
* At slow_cold the transient start of this run fails (timestep too small) unless
* every node has 1 TOhm to ground; its noise current is far below the others.
alter ihold dc = 0
save v(out) v(xdisc.stage1)
option rshunt=1e12
tran 10p 40n
let stage1_rate = abs(deriv(v(xdisc.stage1)))
let out_rate = abs(deriv(v(out)))
meas tran t_stage1 when v(xdisc.stage1)=$balance cross=1 from=20n
meas tran t_out when v(out)=$level fall=1 from=20n
meas tran stage1_slope find stage1_rate at=t_stage1
meas tran out_slope find out_rate at=t_out
let stage1_noise_mv = 1000*$stage1_noise
let out_noise_mv = 1000*$out_noise
let out_slope_mv_ns = 1e-6*out_slope
let fe_disc_jitter_ps = 1e12*$stage1_noise/stage1_slope
let out_jitter_ps = 1e12*$out_noise/out_slope
let stage1_slope_mv_ns = 1e-6*stage1_slope
set fe_disc = $&fe_disc_jitter_ps
echo "photoelectrons = $&photoelectrons"
echo "stage1_noise_mv = $&stage1_noise_mv"
echo "stage1_slope_mv_ns = $&stage1_slope_mv_ns"
echo "out_noise_mv = $&out_noise_mv"
echo "out_slope_mv_ns = $&out_slope_mv_ns"
echo "fe_disc_jitter_ps = $&fe_disc_jitter_ps"
echo "out_jitter_ps = $&out_jitter_ps"

* vring at the own code
save all
op
set supply = $&v(vring)
set vdd_value = $&v(vdd)
echo "vring_v = $supply"

* ring current, period and edge rate 10 mV either side
save vring_probe#branch n0
let low = $supply - 0.01
let high = $supply + 0.01
set low = $&low
set high = $&high
alterparam ringvdd = $vdd_value
alterparam vprobe = $low
reset
tran 5p 13n
meas tran current avg vring_probe#branch from=3n to=13n
meas tran first when v(n0)=$low/2 rise=3
meas tran last when v(n0)=$low/2 rise=8
let rate = abs(deriv(v(n0)))
meas tran edge_rate find rate at=$&last
set edge_rate = $&edge_rate
set current_low = $&current
let period = (last - first)/5
set period_low = $&period
alterparam vprobe = $high
reset
tran 5p 13n
meas tran current avg vring_probe#branch from=3n to=13n
meas tran first when v(n0)=$high/2 rise=3
meas tran last when v(n0)=$high/2 rise=8
set current_high = $&current
let period = (last - first)/5
set period_high = $&period
let ring_a = -($current_low + $current_high)/2
let slope_s = ($current_low - $current_high)/0.02
let floor_v = $supply - ring_a/slope_s
let sensitivity = -ln($period_high/$period_low)/ln($high/$low)
let period_s = ($period_low + $period_high)/2
let period_ns = 1e9*period_s
let node_f = ring_a*period_s/(9*$supply)
set sensitivity = $&sensitivity
set slope = $&slope_s
set floor = $&floor_v
set node_f = $&node_f
let ring_ma = 1000*ring_a
let slope_ms = 1000*slope_s
let node_ff = 1e15*node_f
let edge_mv_ps = 1e-9*$edge_rate
echo "ring_ma = $&ring_ma"
echo "ring_didv_ms = $&slope_ms"
echo "ring_period_ns = $&period_ns"
echo "lsb_sensitivity = $sensitivity"
echo "node_ff = $&node_ff"
echo "edge_mv_ps = $&edge_mv_ps"
save all

* ring supply noise with the ring as its measured conductance
alterparam vprobe = 0
alterparam ringvdd = 0
alterparam slope = $slope
alterparam vfloor = $floor
reset
noise v(vring) vreference dec 40 100k 1g
setplot previous
let frequency_points = length(frequency) - 1
let before_last = frequency_points - 1
set last_index = $&frequency_points
set before_last = $&before_last
let density = onoise_spectrum^2
let density_upper = density[1,$last_index]
let density_lower = density[0,$before_last]
let frequency_upper = frequency[1,$last_index]
let frequency_lower = frequency[0,$before_last]
let width = frequency_upper - frequency_lower
let vring_noise_uv = 1e6*sqrt(length(width)*mean(width*(density_upper + density_lower)/2))
echo "vring_noise_uv = $&vring_noise_uv"
foreach interval 20 57
  let upper_x = pi*frequency_upper*$interval*1e-9
  let lower_x = pi*frequency_lower*$interval*1e-9
  let weight_upper = (sin(upper_x)/upper_x)^2
  let weight_lower = (sin(lower_x)/lower_x)^2
  let averaged = sqrt(length(width)*mean(width*(density_upper*weight_upper + density_lower*weight_lower)/2))
  let share_ps = 1e12*$interval*1e-9*$sensitivity*averaged/$supply
  let averaged_uv = 1e6*averaged
  echo "vring_noise_{$interval}ns_uv = $&averaged_uv"
  echo "reg_jitter_{$interval}ns_ps = $&share_ps"
  if $interval = 20
    set reg_20 = $&share_ps
  else
    set reg_57 = $&share_ps
  end
end

* held core's balance point, then the noise current into n0
alterparam vheld = $supply
alterparam heldvdd = $vdd_value
reset
save vnode0#branch
dc vheld_node 0 $supply 2m
meas dc node_balance when i(vnode0)=0
set node_balance = $&node_balance
echo "node_balance_v = $node_balance"
alter vheld_node dc = $node_balance
save all
noise v(sense) vheld_node dec 20 100k 10g
setplot previous
let frequency_points = length(frequency) - 1
let before_last = frequency_points - 1
set last_index = $&frequency_points
set before_last = $&before_last
let density = onoise_spectrum^2
let density_upper = density[1,$last_index]
let density_lower = density[0,$before_last]
let frequency_upper = frequency[1,$last_index]
let frequency_lower = frequency[0,$before_last]
let width = frequency_upper - frequency_lower
foreach interval 20 57
  let upper_x = pi*frequency_upper*$interval*1e-9
  let lower_x = pi*frequency_lower*$interval*1e-9
  let weight_upper = (sin(upper_x)/upper_x)^2
  let weight_lower = (sin(lower_x)/lower_x)^2
  let charge = $interval*1e-9*sqrt(length(width)*mean(width*(density_upper*weight_upper + density_lower*weight_lower)/2))
  let share_ps = 1e12*charge/($node_f*$edge_rate)
  echo "ring_jitter_{$interval}ns_ps = $&share_ps"
  if $interval = 20
    set ring_20 = $&share_ps
  else
    set ring_57 = $&share_ps
  end
end

* all shares at 20 ns and 57 ns
echo "jitter_ps and jitter_57ns_ps are an estimate from .noise, not a transient noise run"
let jitter_ps = sqrt($fe_disc^2 + $reg_20^2 + $ring_20^2)
let jitter_57ns_ps = sqrt($fe_disc^2 + $reg_57^2 + $ring_57^2)
echo "jitter_ps = $&jitter_ps"
echo "jitter_57ns_ps = $&jitter_57ns_ps"
rusage time
.endc
.end
