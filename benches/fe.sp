fe front-end bench
* ---------------------------------------------------------------------------
* fe.sp    input resistance, baseline and single-photon pulse of fe
* ---------------------------------------------------------------------------
* The first chain takes the SiPM pulse, the second measures the input
* resistance without the SiPM capacitance. Each fe drives a disc as load.

.param pe = 1

* supplies and controls
Vfe      vdd_fe    0  {vdd}
Vdisc    vdd_disc  0  {vdd}
Vrest    vdd_rest  0  {vdd}
Vpd      pd        0  0
Vpdb     pdb       0  {vdd}
Vthr0    thr0      0  0
Vthr1    thr1      0  {vdd}
Ibias    0  ibias  10u

* bias
xbias  ibias nbias pd pdb vdd_rest 0 bias

* pulse chain
xsipm  in sipm amp={pe} start=20n
xfe    in out vg ntail nbias pd pdb vdd_fe 0 fe
xdisc  out vg nbias ntail 0 0 0 thr1 thr0 hit pd pdb vdd_disc 0 disc
xinv   hitb hit vdd_rest 0 sg13g2_inv_1
xnand  gated hit hitb vdd_rest 0 sg13g2_nand2_1

* input resistance chain
Iac    0 in2 dc 0 ac 1
xfe2   in2 out2 vg2 ntail2 nbias pd pdb vdd_rest 0 fe
xdisc2 out2 vg2 nbias ntail2 0 0 0 thr1 thr0 hit2 pd pdb vdd_rest 0 disc

.control
set num_threads=1
save v(in) v(out) v(in2) i(vfe) i(vdisc) v(xdisc.tap0) v(xdisc.tap31) v(vdd_fe)

* idle point and single photon
tran 20p 60n
meas tran supply_v    avg v(vdd_fe)       from=15n to=19n
meas tran baseline_v  avg v(out)          from=15n to=19n
meas tran input_v     avg v(in)           from=15n to=19n
meas tran replica_v   avg v(xdisc.tap0)   from=15n to=19n
meas tran bottom_v    avg v(xdisc.tap31)  from=15n to=19n
meas tran fe_idd      avg i(vfe)          from=15n to=19n
meas tran disc_idd    avg i(vdisc)        from=15n to=19n
meas tran out_min     min v(out)          from=20n to=45n
meas tran t20  when v(out)='baseline_v-0.2*(baseline_v-out_min)' fall=1 from=20n
meas tran t80  when v(out)='baseline_v-0.8*(baseline_v-out_min)' fall=1 from=20n
let fall = -deriv(v(out))
meas tran fall_max    max fall            from=20n to=30n

let replica_error_mv = 1000*(replica_v - baseline_v)
let step_mv          = 1000*(replica_v - bottom_v)/31
let amp_1pe_mv       = 1000*(baseline_v - out_min)
let rise_2080_ns     = 1e9*(t80 - t20)
let edge_mv_ns       = 0.6*amp_1pe_mv/rise_2080_ns
let slope_max_mv_ns  = 1e-6*fall_max
let fe_power_mw      = -1000*fe_idd*supply_v
let disc_power_mw    = -1000*disc_idd*supply_v
echo "replica_error_mv = $&replica_error_mv"
echo "step_mv = $&step_mv"
echo "amp_1pe_mv = $&amp_1pe_mv"
echo "rise_2080_ns = $&rise_2080_ns"
echo "edge_mv_ns = $&edge_mv_ns"
echo "slope_max_mv_ns = $&slope_max_mv_ns"
echo "fe_power_mw = $&fe_power_mw"
echo "disc_power_mw = $&disc_power_mw"

* ten photons, for the output range
alterparam pe = 10
reset
tran 20p 60n
meas tran base10  avg v(out)  from=15n to=19n
meas tran min10   min v(out)  from=20n to=45n
let amp_10pe_mv = 1000*(base10 - min10)
echo "amp_10pe_mv = $&amp_10pe_mv"

* input resistance
ac dec 10 10k 1g
meas ac rin_ohm     find vm(in2) at=100k
meas ac rin_hf_ohm  find vm(in2) at=100meg
.endc
.end
