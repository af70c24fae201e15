* ---------------------------------------------------------------------------
* slicetimer.spice    macro top: analog channel and readout logic
* ---------------------------------------------------------------------------
* The readout runs in Icarus through d_cosim; the deck defines its model,
* readout_logic, because the compiled file's path belongs to the run.

.subckt readout_port vdd_sw capture rst_sw_n q8 q7 q6 q5 q4 q3 q2 q1 q0 c6 c5 c4 c3 c2 c1 c0
+ half overflow started code_raw11 code_raw10 code_raw9 code_raw8 code_raw7 code_raw6 code_raw5
+ code_raw4 code_raw3 code_raw2 code_raw1 code_raw0 valid_raw ready_raw vss

* readout, bridges and output stage
* The bridges read vdd_sw-level signals at fixed thresholds, which serve every
* supply corner from 1.08 V to 1.32 V. The readout's outputs leave through
* buffers on vdd_sw, so they follow the corner's supply and fall with vdd_sw
* in power-down, as the readout's own flip-flops would.
.model readout_sense adc_bridge in_low=0.45 in_high=0.65
.model readout_drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

asense [vdd_sw capture rst_sw_n q8 q7 q6 q5 q4 q3 q2 q1 q0 c6 c5 c4 c3 c2 c1 c0 half overflow started]
+      [d_supply d_capture d_rst_n d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+       d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_half d_overflow d_started] readout_sense
alogic [d_supply d_capture d_rst_n d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+       d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_half d_overflow d_started]
+      [d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4
+       d_code3 d_code2 d_code1 d_code0 d_valid d_ready] readout_logic
adrive [d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4
+       d_code3 d_code2 d_code1 d_code0 d_valid d_ready]
+      [logic11 logic10 logic9 logic8 logic7 logic6 logic5 logic4
+       logic3 logic2 logic1 logic0 logic_valid logic_ready] readout_drive

* output stage on vdd_sw
xout11   code_raw11 logic11     vdd_sw vss sg13g2_buf_1
xout10   code_raw10 logic10     vdd_sw vss sg13g2_buf_1
xout9    code_raw9  logic9      vdd_sw vss sg13g2_buf_1
xout8    code_raw8  logic8      vdd_sw vss sg13g2_buf_1
xout7    code_raw7  logic7      vdd_sw vss sg13g2_buf_1
xout6    code_raw6  logic6      vdd_sw vss sg13g2_buf_1
xout5    code_raw5  logic5      vdd_sw vss sg13g2_buf_1
xout4    code_raw4  logic4      vdd_sw vss sg13g2_buf_1
xout3    code_raw3  logic3      vdd_sw vss sg13g2_buf_1
xout2    code_raw2  logic2      vdd_sw vss sg13g2_buf_1
xout1    code_raw1  logic1      vdd_sw vss sg13g2_buf_1
xout0    code_raw0  logic0      vdd_sw vss sg13g2_buf_1
xoutv    valid_raw  logic_valid vdd_sw vss sg13g2_buf_1
xoutr    ready_raw  logic_ready vdd_sw vss sg13g2_buf_1

.ends readout_port

.subckt slicetimer sipm_in ibias vref rst_n pd thr4 thr3 thr2 thr1 thr0 stop cal_en cal_start
+ busy load work5 work4 work3 work2 work1 work0
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid ready cal_done vring vdd vss

xana sipm_in ibias vref rst_n pd thr4 thr3 thr2 thr1 thr0 stop cal_en cal_start
+    busy load work5 work4 work3 work2 work1 work0
+    capture rst_sw_n q8 q7 q6 q5 q4 q3 q2 q1 q0 c6 c5 c4 c3 c2 c1 c0 half overflow started
+    code_raw11 code_raw10 code_raw9 code_raw8 code_raw7 code_raw6 code_raw5 code_raw4
+    code_raw3 code_raw2 code_raw1 code_raw0 valid_raw ready_raw vss
+    code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+    valid ready cal_done vring vdd_sw vdd vss slicetimer_ana

* readout
xread    vdd_sw capture rst_sw_n q8 q7 q6 q5 q4 q3 q2 q1 q0 c6 c5 c4 c3 c2 c1 c0 half overflow started
+        code_raw11 code_raw10 code_raw9 code_raw8 code_raw7 code_raw6 code_raw5 code_raw4
+        code_raw3 code_raw2 code_raw1 code_raw0 valid_raw ready_raw vss readout_port

.ends slicetimer
