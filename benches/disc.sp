disc delay bench
* ---------------------------------------------------------------------------
* disc.sp    delay from the fe output crossing to hit, and clean hits
* ---------------------------------------------------------------------------
* Code 2 puts the threshold 5 mV below the baseline, near half a photon.
* Each run counts the rising edges of hit, which must be exactly one.

.param pe = 1

* supplies and controls
Vdd      vdd       0  {vdd}
Vpd      pd        0  0
Vpdb     pdb       0  {vdd}
Vthr1    thr1      0  {vdd}
Ibias    0  ibias  10u

xbias  ibias nbias pd pdb vdd 0 bias
xsipm  in sipm amp={pe} start=20n
xfe    in out vg ntail nbias pd pdb vdd 0 fe
xdisc  out vg nbias ntail 0 0 0 thr1 0 hit pd pdb vdd 0 disc
xinv   hitb hit vdd 0 sg13g2_inv_1
xnand  gated hit hitb vdd 0 sg13g2_nand2_1

.control
set num_threads=1
save v(out) v(hit) v(xdisc.ref) v(vdd)
foreach amount 1 4 16
  alterparam pe = $amount
  reset
  tran 10p 100n
  meas tran supply avg v(vdd) from=0 to=19n
  meas tran t_cross when v(out)=v(xdisc.ref) fall=1 from=20n
  meas tran t_hit when v(hit)='supply/2' rise=1 from=20n
  meas tran t_clear when v(hit)='supply/2' fall=1 from=20n
  let delay_ns = 1e9*(t_hit - t_cross)
  let width_ns = 1e9*(t_clear - t_hit)

  * count rising edges of hit, one pass over the samples
  let level = v(hit)
  let points = length(level)
  let edges = 0
  let high = 0
  let index = 0
  while index < points
    if level[index] > supply/2
      if high = 0
        let edges = edges + 1
      end
      let high = 1
    else
      let high = 0
    end
    let index = index + 1
  end
  echo "delay_{$amount}pe_ns = $&delay_ns"
  echo "width_{$amount}pe_ns = $&width_ns"
  echo "edges_{$amount}pe = $&edges"
end
.endc
.end
