fe power-down bench
* ---------------------------------------------------------------------------
* fe_pd.sp    supply current of bias, fe and disc in power-down
* ---------------------------------------------------------------------------
* The chip's bias block is powered down with the macro, so ibias carries no
* current here. The threshold pins hold a code with both levels present.

Vfe      vdd_fe    0  {vdd}
Vdisc    vdd_disc  0  {vdd}
Vbias    vdd_bias  0  {vdd}
Vpd      pd        0  {vdd}
Vpdb     pdb       0  0
Vthr     thr       0  {vdd}
Ibias    0  ibias  0
Rchip    ibias  0  100meg

xbias  ibias nbias pd pdb vdd_bias 0 bias
xsipm  in sipm amp=1 start=1
xfe    in out vg ntail nbias pd pdb vdd_fe 0 fe
xdisc  out vg nbias ntail thr 0 thr 0 thr hit pd pdb vdd_disc 0 disc
xinv   hitb hit vdd_bias 0 sg13g2_inv_1
xnand  gated hit hitb vdd_bias 0 sg13g2_nand2_1

.control
set num_threads=1
save i(vfe) i(vdisc) i(vbias) v(hit) v(vdd_fe)
tran 1n 2u
meas tran fe_idd   avg i(vfe)   from=1.5u to=2u
meas tran disc_idd avg i(vdisc) from=1.5u to=2u
meas tran bias_idd avg i(vbias) from=1.5u to=2u
meas tran hit_v    avg v(hit)   from=1.5u to=2u
let fe_pd_ua   = -1e6*fe_idd
let disc_pd_ua = -1e6*disc_idd
let bias_pd_ua = -1e6*bias_idd
echo "fe_pd_ua = $&fe_pd_ua"
echo "disc_pd_ua = $&disc_pd_ua"
echo "bias_pd_ua = $&bias_pd_ua"
.endc
.end
