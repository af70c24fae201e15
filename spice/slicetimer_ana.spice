* ---------------------------------------------------------------------------
* slicetimer_ana.spice    analog channel: front end, ring supply, conversion, always-on
* ---------------------------------------------------------------------------

.subckt slicetimer_ana sipm_in ibias vref rst_n pd thr4 thr3 thr2 thr1 thr0 stop cal_en cal_start
+ busy load work5 work4 work3 work2 work1 work0
+ capture rst_sw_n q8 q7 q6 q5 q4 q3 q2 q1 q0 c6 c5 c4 c3 c2 c1 c0 half overflow started
+ code_raw11 code_raw10 code_raw9 code_raw8 code_raw7 code_raw6 code_raw5 code_raw4
+ code_raw3 code_raw2 code_raw1 code_raw0 valid_raw ready_raw cal_done_raw
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid ready cal_done vring vdd_sw vdd vss

* bias and power-down
xpdb     pdb pd                                        vdd vss sg13g2_inv_1
xbias    ibias nbias pd pdb vdd vss                    bias

* front end and discriminator
xfe      sipm_in fe_out vg ntail nbias pd pdb vdd vss  fe
xdisc    fe_out vg nbias ntail thr4 thr3 thr2 thr1 thr0 hit pd pdb vdd vss disc

* ring supply
xreg     vref vring vring vcode5 vcode4 vcode3 vcode2 vcode1 vcode0 nbias pd pdb vdd vss reg

* conversion
xconv    hit stop cal_start cal_en pd rst_sw_n
+        capture started q8 q7 q6 q5 q4 q3 q2 q1 q0 c6 c5 c4 c3 c2 c1 c0 half overflow
+        run en_main en_dummy stop_gated vring vdd_sw vdd vss conversion

* always-on cells
xalways  pd rst_n stop_gated busy load work5 work4 work3 work2 work1 work0
+        vcode5 vcode4 vcode3 vcode2 vcode1 vcode0 rst_sw_n
+        code_raw11 code_raw10 code_raw9 code_raw8 code_raw7 code_raw6 code_raw5 code_raw4
+        code_raw3 code_raw2 code_raw1 code_raw0 valid_raw ready_raw cal_done_raw
+        code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+        valid ready cal_done vdd_sw vdd vss always_on

* estimated wire load between blocks
* An ideal capacitor stands for routing that is not drawn yet; it carries no device.
cwire_fe      fe_out    vss 20f

.ends slicetimer_ana
