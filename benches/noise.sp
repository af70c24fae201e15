noise bench
* ---------------------------------------------------------------------------
* noise.sp    jitter of fe and disc estimated from .noise
* ---------------------------------------------------------------------------
* An estimate from .noise, not a transient noise run. It holds the front end
* and the discriminator only; the ring's own share is not in jitter_ps yet.
* A DC current sunk from the input holds the comparator at its decision
* point (stage2 at half supply). The noise at stage1 there, integrated
* from 100 kHz to 10 GHz, is divided by the stage1 slope of a single-photon
* pulse at the same point. Slower noise acts as baseline wander.

Vdd      vdd       0  {vdd}
Vpd      pd        0  0
Vpdb     pdb       0  {vdd}
Vthr1    thr1      0  {vdd}
Ibias    0  ibias  10u
Ihold    in  0  dc 0 ac 0

xbias  ibias nbias pd pdb vdd 0 bias
xsipm  in sipm amp=1 start=20n
xfe    in out vg ntail nbias pd pdb vdd 0 fe
xdisc  out vg nbias ntail 0 0 0 thr1 0 hit pd pdb vdd 0 disc
xinv   hitb hit vdd 0 sg13g2_inv_1
xnand  gated hit hitb vdd 0 sg13g2_nand2_1

.control
set num_threads=1

* decision point by bisection on the held current
set low = 0
set high = 40e-6
repeat 20
  let middle = ($low + $high)/2
  set middle = $&middle
  alter ihold dc = $middle
  op
  if v(xdisc.stage2) < v(vdd)/2
    set low = $middle
  else
    set high = $middle
  end
end
let held = ($low + $high)/2
set held = $&held
alter ihold dc = $held
op
let held_ua = 1e6*$held
set balance = $&v(xdisc.stage1)
set level = $&v(out)
echo "held_ua = $&held_ua"

* noise at the decision point
noise v(xdisc.stage1) ihold dec 20 100k 10g
set stage1_noise = $&onoise_total
noise v(out) ihold dec 20 100k 10g
set out_noise = $&onoise_total

* slopes of a single-photon pulse at the same point
alter ihold dc = 0
save v(out) v(xdisc.stage1)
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
let jitter_ps = 1e12*$stage1_noise/stage1_slope
let fe_jitter_ps = 1e12*$out_noise/out_slope
echo "stage1_noise_mv = $&stage1_noise_mv"
echo "out_noise_mv = $&out_noise_mv"
echo "out_slope_mv_ns = $&out_slope_mv_ns"
echo "jitter_ps = $&jitter_ps"
echo "fe_jitter_ps = $&fe_jitter_ps"
rusage time
.endc
.end
