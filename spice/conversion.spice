* ---------------------------------------------------------------------------
* conversion.spice    sequencing, rings, phase capture and counter
* ---------------------------------------------------------------------------

.subckt conversion hit stop cal_start cal_en pd rst_sw_n
+ capture started q8 q7 q6 q5 q4 q3 q2 q1 q0 c6 c5 c4 c3 c2 c1 c0 half overflow
+ run en_main en_dummy stop_gated vring vdd_sw vdd vss

* sequencing
xgate    hit stop cal_start cal_en pd rst_sw_n
+        en_main enb_main park_main parkb_main en_dummy enb_dummy park_dummy parkb_dummy
+        run clear_n strobe capture started stop_gated vdd vdd_sw vss gate

* main and dummy rings
xmain    en_main enb_main park_main parkb_main n0 n1 n2 n3 n4 n5 n6 n7 n8 tap_main
+        vring vdd_sw vss mgro_core
xdummy   en_dummy enb_dummy park_dummy parkb_dummy d0 d1 d2 d3 d4 d5 d6 d7 d8 tap_dummy
+        vring vdd_sw vss mgro_core

* phase capture
xlatch0  n0 ref strobe q0 qb0 vdd_sw vss sa_latch
xlatch1  n1 ref strobe q1 qb1 vdd_sw vss sa_latch
xlatch2  n2 ref strobe q2 qb2 vdd_sw vss sa_latch
xlatch3  n3 ref strobe q3 qb3 vdd_sw vss sa_latch
xlatch4  n4 ref strobe q4 qb4 vdd_sw vss sa_latch
xlatch5  n5 ref strobe q5 qb5 vdd_sw vss sa_latch
xlatch6  n6 ref strobe q6 qb6 vdd_sw vss sa_latch
xlatch7  n7 ref strobe q7 qb7 vdd_sw vss sa_latch
xlatch8  n8 ref strobe q8 qb8 vdd_sw vss sa_latch

* latch input load on the dummy ring
* The two gates of each latch input (pair device and kickback dummy) are copied on
* the dummy's nodes, so both rings draw the same current from vring.
xdload0a vdd_sw d0 vdd_sw vdd_sw sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xdload0b vdd_sw d0 vdd_sw vdd_sw sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xdload1a vdd_sw d1 vdd_sw vdd_sw sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xdload1b vdd_sw d1 vdd_sw vdd_sw sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xdload2a vdd_sw d2 vdd_sw vdd_sw sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xdload2b vdd_sw d2 vdd_sw vdd_sw sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xdload3a vdd_sw d3 vdd_sw vdd_sw sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xdload3b vdd_sw d3 vdd_sw vdd_sw sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xdload4a vdd_sw d4 vdd_sw vdd_sw sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xdload4b vdd_sw d4 vdd_sw vdd_sw sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xdload5a vdd_sw d5 vdd_sw vdd_sw sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xdload5b vdd_sw d5 vdd_sw vdd_sw sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xdload6a vdd_sw d6 vdd_sw vdd_sw sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xdload6b vdd_sw d6 vdd_sw vdd_sw sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xdload7a vdd_sw d7 vdd_sw vdd_sw sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xdload7b vdd_sw d7 vdd_sw vdd_sw sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xdload8a vdd_sw d8 vdd_sw vdd_sw sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
xdload8b vdd_sw d8 vdd_sw vdd_sw sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1

* latch reference, vring/2
* 2 x 40 kOhm draws 10 uA at 0.8 V; the cap holds ref through the strobe kickback
xrefhi   vring ref vss rppd w=0.5e-6 l=77e-6 m=1 b=0
xreflo   ref   vss vss rppd w=0.5e-6 l=77e-6 m=1 b=0
xrefcap  ref   vss     cap_cmim w=20e-6 l=20e-6 m=1

* counter clock and counter
xcntls   tap_main cnt_clk cnt_clk_n vring vdd_sw vss cnt_ls
xcounter cnt_clk cnt_clk_n clear_n c6 c5 c4 c3 c2 c1 c0 half overflow vdd_sw vss counter

* estimated wire loads between blocks
* Ideal capacitors stand for routing that is not drawn yet; they carry no device.
cwire_hit     hit       vss 15f
cwire_enm     en_main   vss 25f
cwire_enbm    enb_main  vss 25f
cwire_parkm   park_main vss 25f
cwire_parkbm  parkb_main vss 25f
cwire_end     en_dummy  vss 25f
cwire_enbd    enb_dummy vss 25f
cwire_parkd   park_dummy vss 25f
cwire_parkbd  parkb_dummy vss 25f
cwire_strobe  strobe    vss 40f
cwire_ref     ref       vss 30f
cwire_tap     tap_main  vss 10f
cwire_tapd    tap_dummy vss 10f
cwire_clk     cnt_clk   vss 10f
cwire_clkn    cnt_clk_n vss 10f

.ends conversion
