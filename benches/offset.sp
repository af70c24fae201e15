disc offset bench
* ---------------------------------------------------------------------------
* offset.sp    input-referred offset of disc at one threshold code
* ---------------------------------------------------------------------------
* The input falls slowly through the selected tap, at 10 uV/ns, so the lag
* of the comparator adds well under 0.1 mV. The offset is the input at the
* rising edge of hit minus the threshold at the same instant.

.param center = 0.9
.param span   = 12m
.param ramp   = 2.4u

* supplies and controls
Vdd      vdd       0  {vdd}
Vpd      pd        0  0
Vpdb     pdb       0  {vdd}
Vthr2    thr2      0  {vdd}
Ibias    0  ibias  10u

* gate bias as the fe drives it, and the fe output impedance
Vgate    gate      0  0.64
Rgate    gate      vg 10k
Vramp    source    0  pwl(0 {center+span} 100n {center+span} {100n+ramp} {center-span})
Rsource  source    in 800

xbias  ibias nbias pd pdb vdd 0 bias
xdut   in vg nbias nbias 0 0 thr2 0 0 hit pd pdb vdd 0 disc
xinv   hitb hit vdd 0 sg13g2_inv_1
xnand  gated hit hitb vdd 0 sg13g2_nand2_1

.control
set num_threads=1
save v(in) v(hit) v(xdut.ref) v(vdd)
op
let threshold = v(xdut.ref)
alterparam center = $&threshold
reset
tran 0.5n 2.5u
meas tran supply avg v(vdd) from=0 to=50n
meas tran t_hit when v(hit)='supply/2' rise=1 from=100n
meas tran in_hit  find v(in) at=t_hit
meas tran ref_hit find v(xdut.ref) at=t_hit
let offset_mv = 1000*(in_hit - ref_hit)
echo "offset_mv = $&offset_mv"
rusage time
.endc
.end
