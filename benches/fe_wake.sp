fe wake bench
* ---------------------------------------------------------------------------
* fe_wake.sp    front-end settling, start mask and false starts after pd
* ---------------------------------------------------------------------------
* The front end is released from power-down with the SiPM attached and the
* chip's bias mirror driving ibias, as in the macro. The first run has no
* hit, so every rising edge of hit is a false start. Its last 50 ns give the
* settled values. The second run puts a single photon 5 ns after the mask
* opens, which must give exactly one hit. The third puts 20 photons 10 ns
* before it, so the comparator is still high when the mask opens, and 20 more
* 50 ns after it. Only the second may give a hit.
*
* fe_settle_ns   out stays within one threshold step (2.5 mV) of its settled
*                value
* ref_settle_ns  the threshold (ref) stays within one step of its settled value
* vg_settle_ns   vg stays within 1 % of its settled value
* boost_end_ns   the boost of the fe bias ends
* preset_end_ns  the threshold preset inside disc ends
* clamp_end_ns   the clamp of the threshold string to out ends
* mask_open_ns   armed rises inside disc
* mask_margin_ns mask_open_ns minus the later of fe_settle_ns and
*                ref_settle_ns, must be positive
* open_margin_mv out minus ref when the mask opens
* overlap_edges  rising edges of hit in the third run
* overlap_late_ns  its first rising edge after the second hit
* Times are from pd release.

.param release = 50n
.param hit_at  = 10u
.param hit2_at = 10u
.param pe      = 1

.include $ROOT/benches/chip.inc

* supplies and controls
Vdd      vdd       0  {vdd}
Vchip    vchip     0  {vdd}
Vpd_src  pd_src    0  pwl(0 {vdd} {release} {vdd} {release+0.2n} 0)
Rpd      pd_src    pd 1k
Vthr1    thr1      0  {vdd}

* pd inverter as in the macro, and the regulator's mirror unit on nbias
xpdb     pdb pd vdd 0 sg13g2_inv_1
xchip    ibias vchip chip_bias
xregunit vdd nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

xbias  ibias nbias pd pdb vdd 0 bias
xsipm  in sipm amp={pe} start={hit_at} start2={hit2_at}
xfe    in out vg ntail nbias pd pdb vdd 0 fe
xdisc  out vg nbias ntail 0 0 0 thr1 0 hit pd pdb vdd 0 disc
xinv   hitb hit vdd 0 sg13g2_inv_1
xnand  gated hit hitb vdd 0 sg13g2_nand2_1

.control
set num_threads=1
save v(vdd) v(pd) v(out) v(xdisc.stage2) v(xdisc.tap0) v(xdisc.ref) v(vg) v(in) v(nbias) v(ntail) v(hit) v(xdisc.armed) v(xfe.boost) v(xfe.pbias) v(xdisc.presetting) v(xdisc.clamping)

* ---------------------------------------------------------------------------
* No hit: settling, mask and false starts
* ---------------------------------------------------------------------------
* A 0.5 ns step moved the threshold's tail by 0.1 mV, about 9 ns of its settling
* at fast_hot, so the step is 0.1 ns.
tran 0.1n 3.05u
meas tran supply     avg v(vdd)           from=0 to=40n
meas tran release    when v(pd)='supply/2' fall=1
meas tran out_end    avg v(out)           from=3.0u to=3.05u
meas tran vg_end     avg v(vg)            from=3.0u to=3.05u
meas tran ref_end    avg v(xdisc.ref)     from=3.0u to=3.05u
meas tran t_open     when v(xdisc.armed)='supply/2' rise=1
meas tran t_boost    when v(xfe.boost)='supply/2' fall=1
meas tran t_preset   when v(xdisc.presetting)='supply/2' fall=1
meas tran t_clamp    when v(xdisc.clamping)='supply/2' fall=1
let out_outside = abs(v(out) - out_end) gt 2.5e-3
let ref_outside = abs(v(xdisc.ref) - ref_end) gt 2.5e-3
let vg_outside = abs(v(vg) - vg_end) gt 0.01*vg_end
let fe_settle_ns = 1e9*(vecmax(out_outside*time) - release)
let ref_settle_ns = 1e9*(vecmax(ref_outside*time) - release)
let vg_settle_ns = 1e9*(vecmax(vg_outside*time) - release)
let mask_open_ns = 1e9*(t_open - release)
let boost_end_ns = 1e9*(t_boost - release)
let preset_end_ns = 1e9*(t_preset - release)
let clamp_end_ns = 1e9*(t_clamp - release)
let settled_ns = fe_settle_ns
if ref_settle_ns > fe_settle_ns
  let settled_ns = ref_settle_ns
end
let mask_margin_ns = mask_open_ns - settled_ns

* rising edges of hit, one pass over the samples
let level = v(hit)
let points = length(level)
let false_starts = 0
let high = 0
let index = 0
while index < points
  if level[index] > supply/2
    if high = 0
      let false_starts = false_starts + 1
    end
    let high = 1
  else
    let high = 0
  end
  let index = index + 1
end

* margin against a start at the mask opening, settled value 5 mV at code 2
let margin = v(out) - v(xdisc.ref)
meas tran margin_open find margin at=t_open
let open_margin_mv = 1000*margin_open
echo "fe_settle_ns = $&fe_settle_ns"
echo "ref_settle_ns = $&ref_settle_ns"
echo "vg_settle_ns = $&vg_settle_ns"
echo "boost_end_ns = $&boost_end_ns"
echo "preset_end_ns = $&preset_end_ns"
echo "clamp_end_ns = $&clamp_end_ns"
echo "mask_open_ns = $&mask_open_ns"
echo "mask_margin_ns = $&mask_margin_ns"
echo "open_margin_mv = $&open_margin_mv"
echo "false_starts = $&false_starts"
wrdata wake.txt v(out) v(xdisc.tap0) v(vg) v(in) v(nbias) v(ntail) v(hit) v(xdisc.armed) v(xdisc.ref) v(xfe.boost) v(xfe.pbias) v(xdisc.presetting) v(xdisc.clamping)

* ---------------------------------------------------------------------------
* A single photon 5 ns after the mask opens
* ---------------------------------------------------------------------------
let first_hit = t_open + 5n
let stop_at = first_hit + 60n
let overlap_hit = t_open - 10n
let overlap_hit2 = t_open + 50n
let overlap_stop = t_open + 110n
let half = supply/2
set first_hit = $&first_hit
set stop_at = $&stop_at
set overlap_hit = $&overlap_hit
set overlap_hit2 = $&overlap_hit2
set overlap_stop = $&overlap_stop
set half = $&half
alterparam hit_at = $first_hit
reset
tran 0.1n $stop_at
meas tran t_cross when v(out)=v(xdisc.ref) fall=1 from=$first_hit
meas tran t_hit   when v(hit)=$half rise=1
let level = v(hit)
let points = length(level)
let edges = 0
let high = 0
let index = 0
while index < points
  if level[index] > $half
    if high = 0
      let edges = edges + 1
    end
    let high = 1
  else
    let high = 0
  end
  let index = index + 1
end
let first_hit_edges = edges
wrdata hit.txt v(out) v(xdisc.ref) v(hit) v(xdisc.armed)
let first_hit_delay_ns = 1e9*(t_hit - t_cross)
echo "first_hit_edges = $&first_hit_edges"
echo "first_hit_delay_ns = $&first_hit_delay_ns"

* ---------------------------------------------------------------------------
* 20 photons 10 ns before the mask opens and 50 ns after it
* ---------------------------------------------------------------------------
alterparam hit_at = $overlap_hit
alterparam hit2_at = $overlap_hit2
alterparam pe = 20
reset
tran 0.1n $overlap_stop
let level = v(hit)
let points = length(level)
let edges = 0
let high = 0
let index = 0
while index < points
  if level[index] > $half
    if high = 0
      let edges = edges + 1
    end
    let high = 1
  else
    let high = 0
  end
  let index = index + 1
end
let overlap_edges = edges
meas tran t_late when v(hit)=$half rise=1
let overlap_late_ns = 1e9*(t_late - $overlap_hit2)
wrdata overlap.txt v(out) v(xdisc.ref) v(hit) v(xdisc.armed) v(xdisc.stage2)
echo "overlap_edges = $&overlap_edges"
echo "overlap_late_ns = $&overlap_late_ns"
.endc
.end
