# Design failures

Each entry gives what failed, its cause and the fix. The runs named are schematic simulations.

## 1 Ring

1. Rise and fall phases of the ring alternated between 108 ps and 50 ps. The NMOS enable gate swings to vdd while the PMOS devices see only vring. Fix: PMOS devices much wider than the NMOS (input 1.8 um against 0.85 um, enable 4 um against 1.5 um), checked at all three corners with ring_period.
2. The first sizes reached 50 ps at slow_cold only at 0.98 V, above the 0.95 V that the regulator can give at 1.08 V, because of self-loading at low overdrive. Fix: wider input and enable devices, which reach 50 ps at 0.945 V at the cost of current. This still leaves no margin at the top of the range (see signoff/pending).
3. Park devices of L = 0.3 um left the nodes 190 mV from the start pattern 2 ns after re-park. Fix: minimum-length park devices (NMOS 0.15 um, PMOS 0.3 um wide).
4. Two starts from park differed by up to 10 ps. The pull-up and pull-down nodes of a stage whose three inputs were off floated and kept the state of the last run. Fix: reset devices on both nodes while parked; starts now repeat within 0.06 ps.
5. With en and enb aligned, n1 crossed vring/2 before n0 at the start, because two of its three inputs pull it. Fix: a long-L PMOS in the en driver, so the PMOS enable leads by 26 ps at the start while the freeze edges still meet within 2 ps.
6. The PMOS StrongARM latch did not resolve at slow_cold with 0.3 um inputs, since a 0.6 V gate drive gives about 4 uA/um. Fix: a 1.0 um input pair, which resolves within 1.35 ns.
7. The latch pulled a floating 18 fF ring node up by about 50 mV before deciding, because the tail rising at strobe couples through the input device. Fix: a 0.45 um dummy PMOS on in and ref with source and drain on the inverted strobe; the shift is now under 4 mV at all corners.
8. The first counter flip-flop missed edges. A minimum tap inverter driving a large buffer gave 68 % duty and a 120 ps low pulse. Fix: tap PMOS 0.5 um, n0 buffer 0.9/1.2 um and a lighter cnt_ls input; tap duty is now 47 to 48 %.

## 2 Front end and discriminator

1. A plain common-gate stage showed 127 to 165 ohm at its input, because the load resistance came back through the low output resistance of the short gate device. Fix: an NMOS cascode above the gate device, biased from its own copy at the same current density.
2. The input resistance rose from 101 to 132 ohm above 1 MHz, because vg followed the input through about 1 pF of gate overlap. Fix: 3 pF on vg and 1 pF on the cascode gate. A residual of 124 to 142 ohm at 100 MHz remains (see signoff/pending).
3. The fe tail current was 7 % low, because its mirror device at 0.26 V drain voltage lost current to channel-length modulation against the diode at 0.42 V. Fix: 42 mirror units instead of 40, with the replica scaled to match.
4. The first comparator stage had a gain of about 2. A PMOS load drawn as one 48 um finger needs about 0.2 V more gate drive in this model, which pushed the pair into triode. Fix: 6 um fingers; PMOS fingers are kept at or below 6 um.
5. The comparator took 5 ns at one photoelectron, because a 40 uA first stage was too slow for a 10 mV/ns edge. Fix: a 200 uA first stage with the pair near weak inversion.
6. The replica baseline mismatch had a sigma of 12 mV, because a single 2u/1u replica tail has about 4 % current sigma. Fix: a 4 x 4 stack of mirror units (sigma 4.5 mV) and a half-unit trim resistor for its lower current.
7. The replica sat 3 mV off at tt, because its gate device ran at 0.55 V drain voltage against 0.21 V in fe. Fix: the replica gate device narrowed to 13 um.
8. The replica sat 7.6 mV low at slow_cold. The 0.2 um, 1 uA reference lost 35 % at ss and -20 C, which left the fe input at 0.175 V and its tail out of saturation. Fix: a 2.5 uA reference 0.5 um wide, and 1 um PMOS mirror fingers.
9. Power-down current was 0.16 uA (fe) and 0.52 uA (disc) at fast_hot, because NMOS devices at zero gate drive leak 4 to 23 nA/um at ff and 85 C. Fix: PMOS headers of L = 0.3 um that open in pd, and smaller inverters; now 39 nA and 38 nA.
10. A one-photoelectron hit was missed at slow_cold, because the threshold node was kicked 3 mV along with the input through the reference-side gate capacitance onto a 1 pF node. Fix: 2 pF on the threshold node and 2 um tree switches.

## 3 Sequencing and capture

1. The RC taps of the gate came out about twice as slow as the first estimate of 0.69 RC, and the rearm tap at slow_cold sat at 8.2 ns. That dead time would have rejected intervals above 55.5 ns at the fastest stop clock. The inverters' own load and the resistor's parasitics add about 6 fF to each section, and the logic around the taps adds 0.3 to 0.5 ns at slow_cold. Fix: sections sized from a measured delay of about 0.9 R (C + 6 fF); rearm is now at 4.3 ns (tt) and 6.3 ns (slow_cold).
2. With the ring supply at code 32 (0.72 V at tt) the counter clock never toggled: the cross-coupled level shifter does not switch from a 0.72 V swing at tt. The ring runs at 50 ps only from about 0.84 V at tt, where it does. Fix: the channel runs at the code that gives 50 ps, and the shift moved into the ring core (entry 4).
3. In the whole channel at tt (code 52, vring 0.823 V) the n0 tap low level crept to 0.23 V after two periods and the counter missed almost every period, so codes ranged from 15 to 33 for intervals of 2 to 50 ns. The chain of vring-level inverters could not swing the 10 fF tap wire and the cnt_ls input. Fix: the level shift sits in mgro_core on a small load (a ratioed PMOS 0.45 um against an NMOS 1.3 um, with a low-threshold buffer), so the tap wire and cnt_ls run at vdd. The ring_count bench then counted every period of a 62 ns run from 0.65 V to 0.95 V at tt and fast_hot, and from 0.9 V to 0.95 V at slow_cold.
4. At slow_cold with vring at 0.65 V (a 3.9 ns period, far below the calibrated range) the first n0 rise after the park release gave no counter clock. This point is never used, since slow_cold runs at 50 ps near 0.9 V. It stays as a known limit of the tap shift.
5. The first whole-channel run with a working counter at tt showed 10.4 LSB of linearity error, with the code rate rising from 23.4 to 24.4 codes per ns within each part of the bench. The operating point has the dummy ring standing still with another current than running, and the regulator's gate-network zero near 0.84 MHz leaves a settling tail of about 250 ns, so vring drifted by 10 mV through the run. The cause is the bench's start, not the circuit, which stays at constant load in operation. Fix: the bench first settles the regulator with the dummy ring running for 300 ns and starts each part from that state.
6. With that settle deck the fast_hot run still read 2.29 LSB, because the operating point there holds the pass gate at 1.11 V against 0.83 V with the ring running, and the zero node was still 5 mV of vring away from its end after 300 ns. Fix: a second settle deck that starts both gate-network nodes at the settled gate voltage and runs 700 ns, so the parts start within a fraction of a millivolt of steady state.
7. The wake bench's operating point failed at slow_cold (timestep too small), with singular nodes in the switched domain. vdd_sw floats behind the open header in power-down. Fix: the bench starts vdd_sw at 0 V, the state it reaches in a long power-down.

## 4 Wake-up

1. After pd release at tt the discriminator output rose at 300 ns with no SiPM hit and stayed high until 750 ns, while the front end's gate bias was still ramping (0.06 V at 100 ns, 0.37 V at 310 ns). It started the main ring falsely, and hits between 510 and 709 ns gave no start, so the first valid code came from the hit at 775 ns. The cause is the order in which the front end and the discriminator's baseline replica come up. Not fixed yet; listed in signoff/pending.
2. In wake runs that start vdd_sw from the operating point, ready rose after 8 captures at 15.09 MHz and 9 at 15.71 MHz instead of 11, although the capture pins showed only the expected pulses up to 320 ns. With vdd_sw started collapsed, as in the wake bench, ready rises on the 12th gated edge. Not found yet; listed in signoff/pending.
3. The wake deck was stopped by a 40 minute limit at first, since it takes about 44 min of CPU at tt. Its limit is now 120 min, and the deck time stands in signoff/pending.
4. A trial deck with hits closer than about 25 ns lost some, since the discriminator stays high for about 25 ns after a 20 photoelectron hit while the front end recovers. Every bench keeps hits at least 37 ns apart.


## 5 Benches

1. The first chan deck that brought its state in through the pins read vring 7 mV low at the hit, and it kept drifting by 10 mV over a 50 ns conversion (tt, schematic). The reset pulse clears the code register to 32, which the string sees until the switched logic leaves reset, and both rings stay parked for that time. Fix: the deck starts the select's output nets on the working code, the release edges come at 0.3 and 1.0 ns, and vring starts low by the rise measured in a first run, so that it is at its settled value when the dummy ring starts. A residual drift remained with the regulator of that time, whose gate network settles with a tail of about 250 ns.
2. The wake bench released pd 0.1 ns after the stop pulse began to fall, while stop was still above the gate's threshold, so it made an early gated edge and ready rose one stop edge before the late case. The same overlap explains the earlier finding that ready rose on the 12th stop edge instead of the 13th gated edge. Fix: the release comes after the falling edge has ended.
3. A command bench that exits non-zero loses every figure it printed, so a wake run with no valid code gave no ready margin either. Fix: wake.py prints what it measured and leaves out wake_ns, whose row then fails as not measured.
