* ---------------------------------------------------------------------------
* gate.spice    start, stop and strobe sequencing of one conversion
* ---------------------------------------------------------------------------

.subckt gate hit stop cal_start cal_en pd rst_sw_n
+ en_main enb_main park_main parkb_main en_dummy enb_dummy park_dummy parkb_dummy
+ run clear_n strobe capture started stop_gated vdd vdd_sw vss

* input gating, always on
* stop and cal_start are cut here, ahead of every register, so that a clock left
* running in power-down toggles nothing
xstopg   stop_gated  pd stop                       vdd    vss sg13g2_nor2b_1
xcalg    cal_gated   pd cal_start                  vdd    vss sg13g2_nor2b_1

* start select
xsel     start       hit cal_gated cal_en          vdd_sw vss sg13g2_mux2_1
xone     one                                       vdd_sw vss sg13g2_tiehi
xrstinv  rst_sw      rst_sw_n                      vdd_sw vss sg13g2_inv_1

* run, stopped and started
xrun     run_q run_n       start      one     clear_n      vdd_sw vss sg13g2_dfrbp_1
xstopped stopped stopped_n stop_gated one     stop_clear_n vdd_sw vss sg13g2_dfrbp_1
xstarted started started_n stop_gated run_q   clear_n      vdd_sw vss sg13g2_dfrbp_1

* While vdd_sw ramps up after power-down, run_q can follow the supply to half of
* vdd before the reset takes hold. run is therefore held low by the reset hold,
* which sits on the always-on supply and is low throughout the ramp.
xrunhold run         run_q rst_sw_n                vdd_sw vss sg13g2_and2_2

* sequence taps after the stop edge
* Kit RC sections set the taps because they need far fewer devices than chains of
* delay cells. Each section delays by about 0.9 R (C + 6 fF), the 6 fF being the
* inverter and the resistor's own load. Every tap is ANDed with stopped, so all taps
* end together when stopped clears.
xd1a     d1_in   stopped                           vdd_sw vss sg13g2_inv_1
xr1      d1_in   d1_rc   vss  rppd w=0.5e-6 l=39e-6 m=1 b=0
xc1      d1_rc   vss          cap_cmim w=3.2e-6 l=3.2e-6 m=1
xd1b     d1      d1_rc                             vdd_sw vss sg13g2_inv_1

xd3a     d3_in   d1                                vdd_sw vss sg13g2_inv_1
xr3      d3_in   d3_rc   vss  rppd w=0.5e-6 l=78e-6 m=1 b=0
xc3      d3_rc   vss          cap_cmim w=5.1e-6 l=5.1e-6 m=1
xd3b     d3      d3_rc                             vdd_sw vss sg13g2_inv_1

xd4a     d4_in   d3                                vdd_sw vss sg13g2_inv_1
xr4      d4_in   d4_rc   vss  rppd w=0.5e-6 l=20e-6 m=1 b=0
xc4      d4_rc   vss          cap_cmim w=2.0e-6 l=2.0e-6 m=1
xd4b     d4      d4_rc                             vdd_sw vss sg13g2_inv_1

xd6a     d6_in   d4                                vdd_sw vss sg13g2_inv_1
xr6      d6_in   d6_rc   vss  rppd w=0.5e-6 l=39e-6 m=1 b=0
xc6      d6_rc   vss          cap_cmim w=3.6e-6 l=3.6e-6 m=1
xd6b     d6      d6_rc                             vdd_sw vss sg13g2_inv_1

* strobe, capture, re-park and rearm at 1.0, 2.7, 3.2 and 4.0 ns (tt), 5.9 ns at slow_cold
* The counter is cleared from re-park to rearm, while the parked ring holds n0 low,
* and never at the hit, so its first clock edge cannot race a reset release.
xstrobe  strobe_raw  d1 stopped                    vdd_sw vss sg13g2_and2_1
xstrobeb strobe      strobe_raw                    vdd_sw vss sg13g2_buf_4
xcapture capture     d3 stopped                    vdd_sw vss sg13g2_and2_1
xrunclr  clear_n     d4 stopped rst_sw             vdd_sw vss sg13g2_a21oi_2
xstopclr stop_clear_n d6 stopped rst_sw            vdd_sw vss sg13g2_a21oi_2

* enable and park, main ring
xen      en_core     stopped run                   vdd_sw vss sg13g2_nor2b_1
xenm     en_main     en_core                       vdd_sw vss sg13g2_buf_2
xenbm    enb_main    en_core                       vdd_sw vss sg13g2_inv_2
* Park rises with the clear itself rather than after the run flip-flop's reset,
* so that it settles before the earliest hit of a 57 ns interval at slow_cold.
xparkm   park_main   run clear_n                   vdd_sw vss sg13g2_nand2_2
xparkbm  parkb_main  run clear_n                   vdd_sw vss sg13g2_and2_2

* enable and park, dummy ring
* The dummy runs whenever the main ring does not and is parked while it runs, so the
* ring supply sees one ring's load at every instant. Both rings stay parked while the
* switched logic is held in reset, so each starts from the park pattern after pd.
xend     en_dummy    en_core rst_sw                vdd_sw vss sg13g2_nor2_2
xenbd    enb_dummy   en_core rst_sw                vdd_sw vss sg13g2_or2_2
xparkd   park_dummy  en_core rst_sw                vdd_sw vss sg13g2_or2_2
xparkbd  parkb_dummy en_core rst_sw                vdd_sw vss sg13g2_nor2_2

.ends gate
