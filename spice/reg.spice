* ---------------------------------------------------------------------------
* reg.spice    ring-supply regulator
* ---------------------------------------------------------------------------
* vsense is the string top, tied to vring at the ring so that the loop senses
* the ring supply there and a loop-gain probe can be inserted.

.subckt reg vref vring vsense vcode5 vcode4 vcode3 vcode2 vcode1 vcode0 nbias pd pdb vdd vss

* amplifier and setpoint
xamplifier tap ramp gate nbias pdb vdd vss reg_ota
xstring    vsense tap vcode5 vcode4 vcode3 vcode2 vcode1 vcode0 pdb vdd vss reg_string

* soft start
* The amplifier sees vref through a switch onto 4 pF, which is reset in
* power-down, so vring follows the RC ramp of the reference's own source
* resistance (10 kOhm, about 45 ns). No resistor is added, so nothing but
* the switch stays in series with the reference after the ramp; the noise
* at the input is kT/C of the 4 pF. The series switches keep the reset from
* loading vref in power-down.
xramp_switchn   vref pdb ramp vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xramp_switchp   vref pd  ramp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xramp_capacitor ramp vss cap_cmim w=51u l=51u m=1
xramp_reset     ramp pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* pass device
* 40u/0.15u for the ring and the 5 kOhm string (0.6 mA) at 0.15 V drop
* (ss, 1.08 V, -20 C), and a small gate for a high pole at the amplifier
* output
xpass vring gate vdd vdd sg13_lv_pmos w=40u l=0.15u ng=8 m=1

* gate network
* 30k limits the amplifier gain above the zero at 1.8 MHz, which keeps the
* pole of the pass gate above the crossover. 2.9 pF keeps the tail of the
* zero near 90 ns and lets the amplifier pull the gate down quickly from
* vdd at wake-up. A lower resistance with a larger capacitor cuts the noise
* but loses phase margin at the parked load.
xgate_resistor  gate zero vss rppd w=1u l=116.5u m=1 b=0
xgate_capacitor zero vdd cap_cmim w=44u l=44u m=1

* ring supply decoupling
* 32 x 7.35 pF = 235 pF, at least 212 pF at cap_bcs
xdecap0  vring vss cap_cmim w=70u l=70u m=1
xdecap1  vring vss cap_cmim w=70u l=70u m=1
xdecap2  vring vss cap_cmim w=70u l=70u m=1
xdecap3  vring vss cap_cmim w=70u l=70u m=1
xdecap4  vring vss cap_cmim w=70u l=70u m=1
xdecap5  vring vss cap_cmim w=70u l=70u m=1
xdecap6  vring vss cap_cmim w=70u l=70u m=1
xdecap7  vring vss cap_cmim w=70u l=70u m=1
xdecap8  vring vss cap_cmim w=70u l=70u m=1
xdecap9  vring vss cap_cmim w=70u l=70u m=1
xdecap10 vring vss cap_cmim w=70u l=70u m=1
xdecap11 vring vss cap_cmim w=70u l=70u m=1
xdecap12 vring vss cap_cmim w=70u l=70u m=1
xdecap13 vring vss cap_cmim w=70u l=70u m=1
xdecap14 vring vss cap_cmim w=70u l=70u m=1
xdecap15 vring vss cap_cmim w=70u l=70u m=1
xdecap16 vring vss cap_cmim w=70u l=70u m=1
xdecap17 vring vss cap_cmim w=70u l=70u m=1
xdecap18 vring vss cap_cmim w=70u l=70u m=1
xdecap19 vring vss cap_cmim w=70u l=70u m=1
xdecap20 vring vss cap_cmim w=70u l=70u m=1
xdecap21 vring vss cap_cmim w=70u l=70u m=1
xdecap22 vring vss cap_cmim w=70u l=70u m=1
xdecap23 vring vss cap_cmim w=70u l=70u m=1
xdecap24 vring vss cap_cmim w=70u l=70u m=1
xdecap25 vring vss cap_cmim w=70u l=70u m=1
xdecap26 vring vss cap_cmim w=70u l=70u m=1
xdecap27 vring vss cap_cmim w=70u l=70u m=1
xdecap28 vring vss cap_cmim w=70u l=70u m=1
xdecap29 vring vss cap_cmim w=70u l=70u m=1
xdecap30 vring vss cap_cmim w=70u l=70u m=1
xdecap31 vring vss cap_cmim w=70u l=70u m=1

* power-down clamp
* The amplifier output floats in power-down, so the clamp alone holds the pass gate.
xgate_clamp gate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdischarge  vring pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* wire loads, dropped for LVS
cwire_gate gate vss 20f

.ends reg
