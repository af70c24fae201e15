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

8. At slow_cold a hit 6.66 ns after a conversion's stop edge, the earliest hit of a 57 ns interval at the fastest stop clock, was not taken, and hits up to 8.2 ns after it started the ring from a partly parked state (rearm bench, conversion part with the extracted cores; in a run by hand of the same part at a 5 ps maximum step, a hit 7.07 ns after the stop edge read 11 codes low and valid). Rearm came 6.75 ns after the stop edge, and the nodes reached their park pattern within 10 % only at 8.2 to 9.6 ns. Park waited on the run flip-flop's reset after the clear, the minimum park devices (0.15 and 0.3 um) and their drivers took 4 ns at slow_cold and ss, 1.08 V, 85 C, and the re-park and rearm taps spread with the RC corners. Fix: park is the NAND of run and clear_n, the park devices are 0.45 and 1.2 um with drivers three times minimum, the clear gates are a21oi_2, and the re-park and rearm sections are shorter, so rearm comes at 5.93 ns and park at 5.82 ns at slow_cold, and every hit of the bench reads within 0.76 LSB of its line at every corner and at ss, 1.08 V, 85 C. The wider park devices slow the ring by 1.6 %, so the corner codes moved from 40, 58 and 14 to 41, 59 and 15.

9. After that change the wake deck at tt counted a ring start without a hit: run rose to 0.61 V 0.6 ns after pd release (CI run of commit 1c01600). While vdd_sw ramps, the run flip-flop's output follows the supply until its reset, which is made on vdd_sw too, takes hold; before the change it had peaked at 0.60 V, just under the half-supply threshold. Fix: run is the flip-flop's output ANDed with rst_sw_n from the always-on reset hold, which is low throughout the ramp; run now peaks at 0.37 V while vdd_sw passes 0.71 V, and the wake deck at tt counts no start without a hit.

## 4 Wake-up

1. After pd release at tt the discriminator output rose at 300 ns with no SiPM hit and stayed high until 750 ns, while the front end's gate bias was still ramping (0.06 V at 100 ns, 0.37 V at 310 ns). It started the main ring falsely, and hits between 510 and 709 ns gave no start, so the first valid code came from the hit at 775 ns. The cause is the order in which the front end and the discriminator's baseline replica come up. Fix: the wake sequence of section 8, after which the wake deck shows no false start at tt, slow_cold and fast_hot.
2. In wake runs that start vdd_sw from the operating point, ready rose after 8 captures at 15.09 MHz and 9 at 15.71 MHz instead of 11, although the capture pins showed only the expected pulses up to 320 ns. With vdd_sw started collapsed, as in the wake bench, ready rises on the 12th gated edge. The double count of slow capture edges (section 10, entry 6) fits these early rises, but this setup was not run again.
3. The wake deck was stopped by a 40 minute limit at first, since it takes about 44 min of CPU at tt. Its limit is now 120 min, and the deck time stands in signoff/pending.
4. A trial deck with hits closer than about 25 ns lost some, since the discriminator stays high for about 25 ns after a 20 photoelectron hit while the front end recovers. Every bench keeps hits at least 37 ns apart.


## 5 Benches

1. The first chan deck that brought its state in through the pins read vring 7 mV low at the hit, and it kept drifting by 10 mV over a 50 ns conversion (tt, schematic). The reset pulse clears the code register to 32, which the string sees until the switched logic leaves reset, and both rings stay parked for that time. Fix: the deck starts the select's output nets on the working code, the release edges come at 0.3 and 1.0 ns, and vring starts low by the rise measured in a first run, so that it is at its settled value when the dummy ring starts. A residual drift remained with the regulator of that time, whose gate network settles with a tail of about 250 ns.
2. The wake bench released pd 0.1 ns after the stop pulse began to fall, while stop was still above the gate's threshold, so it made an early gated edge and ready rose one stop edge before the late case. The same overlap explains the earlier finding that ready rose on the 12th stop edge instead of the 13th gated edge. Fix: the release comes after the falling edge has ended.
3. A command bench that exits non-zero loses every figure it printed, so a wake run with no valid code gave no ready margin either. Fix: wake.py prints what it measured and leaves out wake_ns, whose row then fails as not measured.
4. ngspice cuts trtol to 1 in any deck with XSPICE A devices, which the co-simulated readout brings into every whole-channel deck. Setting it back to 7 (`set xtrtol=7`) halved the run time of a chan conversion (93 s to 47 s for the 2 ns interval at tt, rejected time points 317 to 35), but moved the codes at tt by 4 to 7 LSB: 553, 688, 823, 939 and 1075 against 549, 683, 818, 933 and 1068 for 30, 37, 44, 50 and 57 ns (chan.sp at tt, schematic, one run each). That is far over the 0.1 LSB that a solver option may move a code, so the decks keep ngspice's own setting.
5. Once mgro_core was simulated from its layout, the noise deck stopped at every corner, because it held one mgro_stage for the ring's share and the flat extraction holds no stage. Listing the schematic stage beside the core would have taken the ring's share from the schematic. Fix: a second extracted core with n1 to n8 on one held net and n0 behind a 0 V source, which carries the noise current of n0's own stage.
6. At slow_cold the noise deck stopped on its first operating point, at 20 uA of held current in the bisection and at 0 uA in a sweep, once gmin stepping was skipped: source stepping and ngspice's transient start both failed (trouble with node ibias). Fix: the held current is swept (0 to 40 uA, then 1 uA around the crossing in 5 nA steps), so that only the first point needs an operating point of its own, and gmin stepping is allowed again, which finds that point in a few seconds. The runs take 4 to 6 CPU minutes a corner.
7. The block split of the decision-point noise used the device totals that ngspice prints, which integrate each device's summed density apart and missed onoise_total by 1 to 2 % (noise bench at tt and slow_cold). Fix: each device's noise is the sum of its generators, both flicker entries of a PSP device included, which matches onoise_total to rounding.
8. The wake deck took 28.2 minutes of CPU at tt, over the 20 minutes a deck may take, and 17.2 minutes at slow_cold with its release moved to the start of the run (1034.5 s, wake at slow_cold, extracted core). Its figures are times on a scale of nanoseconds and counts of edges, with no code among them. Fix: the wake deck alone sets trtol back to 7, which took 604.5 s at slow_cold, 701.5 s at tt and 730.7 s at fast_hot. At slow_cold it moved the settling time, the rise of ready and the rise of valid by 0.12 ns at most against trtol 1, with the same edges and no false start. The chan decks keep ngspice's setting (entry 4).

## 6 Ring layout

The runs named here are the phase bench (ring_period) on the extracted core at slow_cold and 0.93 V.

1. The first drawn core carried 27 fF of wiring a node and ran at 70.3 ps. Nine shielded metal5 tracks ran the whole 74 um row, and four metal4 stubs a node spanned the whole 18 um bus, so 15 fF of each node went to the shields and rails. Fix: the bus moved into the stage gap and the stubs went (entries 2 and 3).
2. A bus of nine fixed lanes over the stages, without shields, spread the phases from 24 ps to 93 ps. Each lane couples 8 fF to its neighbours, the nodes two phases before and after; the lead neighbour speeds a node up and the lag neighbour holds it back. The end lanes had only one of them, so n0 was slow and n7 fast, and the error ran on round the ring. Fix: lanes that rotate one step a place, so that every node has both neighbours over the same length (spread 30 ps, then 5 ps after entry 4).
3. Neither widening the rotating lanes from 0.55 um to 1.1 um (61.6 ps and 60.9 ps) nor moving them into the stage gap, where the inputs land without stubs (61.9 ps), moved the phase much, because the neighbour coupling, which costs about a third of the same capacitance to ground, fell only as the ground part rose. The length of the row set the wiring. Fix: each stage drawn as one diffusion strip with one-finger inputs, 5.1 um wide instead of 8.2 um, which gave 54.0 ps.
4. Stronger in5 or weaker in1 devices than the weights 1 : 1.4 : 1.8 made the ring run at 220 ps to 280 ps with crossings out of order, a mode other than the fundamental one. Fix: all stage devices and the en and enb drivers scaled together, 1.7 times, which gives 43.0 ps at 646 uA against 360 uA before.
5. The out landing of a stage is a via stack with pads on metal3 and metal5, and the first lane of the next place on the other layer started 0.19 um from it. Fix: the jogs start 0.4 um past the stack.

## 7 Mismatch

1. The phase bench read the phase widths in the third period after the ring left park, while a start-up disturbance was still dying out. It gave a spread of 18.7 ps at tt, 5.2 ps at slow_cold and 11.2 ps at fast_hot, where long runs settle at 13.5 ps, 1.5 ps and 2.8 ps (ring_period on the extracted core, 12 ns, without mismatch). Fix: the widths are taken in the sixth period, which is within 0.2 ps of the settled values, and the deck ends at 8 ns instead of 40 ns, because nothing after the seventh rise of n0 was measured.
2. The latch offset search lost its bracket after the first step. A vector made by let belongs to the plot of the analysis before it, and the next tran opens a new plot where it is no longer found. Fix: the bracket and the trial value are kept in shell variables (set).
3. A search that loaded the circuit again for every step (alterparam and reset) cost about 6 s of CPU a sample. Fix: alter on the input source, which keeps the circuit and its mismatch draw, and a 10 ps time step, which moved one of six offsets by one search step (0.16 mV) against a 2 ps step. A sample now costs about 1 s.
4. A ±40 mV search range left two of 30 latch samples out of range, since the offset sigma is about 18 mV. Fix: ±100 mV in 10 steps of 0.2 mV.
5. With mismatch the ring's phase widths spread by 8 to 56 ps (8 seeds a corner, extracted), far over the 0.2 LSB that the plan allows for unequal phase widths. The per-stage delays, the mean of a node's rising and falling phase, spread by only 3 to 12 ps. Most of the spread is a split between the rising and the falling crossing of each node at vring/2 (9 to 10 ps rms at tt and fast_hot, 4 ps at slow_cold), which mismatch moves strongly at the low overdrive of 0.67 to 0.78 V. Not fixed; listed in signoff/pending.

## 8 Front-end wake-up

These come from fe_wake runs on the schematics of bias, fe and disc.

1. The start mask opened 442 to 739 ns after pd release, because the fe bias and the threshold string settled late and the RC mask timer had to cover slow_cold. Three causes stood out. nbias took 80 ns to charge its 2 pF of mirror gates from 10 uA. vg sat 4 to 5 mV off while boosted and then settled with the 200 ns of the unboosted vg network. The threshold string charged Cref through the 32 kOhm replica from its power-down level, with 85 ns a time constant. Fix: a start-up kick on nbias, a matched boost, and a clamp and preset of the threshold (entries 2 to 5).
2. The boost replica held vg 4 to 5 mV low, since the series switch in the drain of the boost reference set its drain 50 mV below that of Mreference. A matching 1 um switch in the main path then dropped 70 mV against 30 mV for the wide one and turned the error around. Fix: no switch in either drain; the boost reference is turned off at its gate, which is parted from nbias and grounded.
3. Opening the drain of the boost reference at the boost end drove it into triode, and its channel charge pulled nbias down by 10 mV just as the filter bypass opened, which left ntail 1 to 2 mV off for the 290 ns of Rfilter. Fix: entry 2, with the gate link opened before the gate is grounded.
4. Presetting the threshold to the fe output held the comparator at balance. stage2 toggled, kicked nbias through Mtail2 and moved the fe output by 10 to 20 mV in a loop. Fix: the preset goes to tap2, 5 mV below the clamped baseline.
5. A vg replica four times stronger settled vg after the boost within 50 ns but closed a loop at about 16 MHz (vg, input, fe output, comparator, nbias, pbias) that rang at fast_hot with 2 mV on the fe output. Two units rang less but doubled the jitter estimate (noise bench, 53 to 105 ps at tt, 72 to 143 ps at fast_hot). Fix: one unit as before, and a boost that lasts until vg is within 1 mV.
6. The charge of the filter bypass left ntail 0.3 to 0.7 mV off, and every 0.1 mV on ntail moves the threshold by about 0.8 mV at fast_hot. A slow gate edge on the bypass did not help, because its resistance is already far above Rfilter's share while the gate passes threshold. Fix: a 2 um bypass with a 0.9 um dummy on ntail, within 0.6 mV over the corners.
7. RC timers and current timers fed from a 0.5 um mirror device both spread 1.73 times from fast_hot to slow_cold, while the settling spreads less. Fix: timers that charge their capacitors at 2.5 uA from a diode fed by a whole mirror unit, which spread 1.4 times.
8. At slow_cold a single photoelectron 5 ns after the mask was missed whenever the threshold sat 1.5 mV further from the baseline than its settled value. The settled margin there is 8.2 mV (5 mV of code 2 and 3.1 mV of replica error) against a 14.7 mV pulse, and the threshold is kicked 1.7 mV by the pulse. Fix: the boost ends later at slow_cold, so vg leaves the boost within 1 mV. The small margin at slow_cold itself stays.
9. The larger boost mirrors raised the power-down current of fe at fast_hot from 76 nA to 281 nA (fe_pd). Fix: a header of their own and a stacked timer reference, 114 nA. A header a third as wide leaked 85 nA but set vg 2 mV low during the boost, which failed the mask margin at fast_hot. Shorter-channel logic gates were not the cause (0.2 um gates saved 2 nA). fe, disc and bias together stay 62 nA above the 134 nA of before at fast_hot.
10. With the arm latch in the start mask, fe_wake at fast_hot gave a mask margin of -0.04 ns. The threshold came within 2.5 mV of its final value at 219.9 ns, where 202 ns was recorded before, and the mask opened at 219.9 ns. ntail leaves the boost about 0.5 mV above its final value and settles through Rfilter and the mirror gates with a time constant near 300 ns, so the threshold and the fe output creep by 2.5 mV and 1.5 mV over the next microsecond, some 0.1 mV in 10 ns near the mask. A shift of 0.1 mV therefore moves the settling time by about 10 ns. Fix: the mask capacitor's side from 10.1 um to 11.6 um, so the mask opens at 232.8 ns and the margin is 13.0 ns at fast_hot (fe_wake). The tail of ntail itself is not removed.

## 9 Ring-supply regulator

1. A 10 pF feed-forward capacitor from vring to the tap made vring creep for 800 ns after wake-up at slow_cold (reg_wake), because the capacitor charges through the tap tree, some 20 kOhm of 1 um switches at 1.08 V and -20 C. While vring ramped, the tap ran ahead of the string's division and the loop held vring low. Fix: 1 pF, which settles in 270 ns.
2. A lower gate resistance (8 to 12 kOhm, zero at 1.3 to 2.5 MHz) cut vring's noise at tt from 170 uV to 106 to 126 uV, but left 53 to 62 deg at the parked load. Mirrors of 2 to 3 um length and 16 um tree switches lowered the margin further, to 47.5 deg at fast_hot and code 63. Not kept, so the regulator's jitter share stays above 10 ps (see signoff/pending).
3. With 10 pF of feed-forward and 16 um switches the margin came back to 70 deg, but an 8 kOhm network needs 15 pF, which starts from vdd after power-down. The amplifier's 40 uA took about 150 ns to pull it down, and vring settled in 620 ns at slow_cold. The gate network's capacitor must stay small while it starts from vdd.
4. The noise deck's bisection fell back to source stepping on every operating point (about 11 s each) once a parked mgro_core was in the deck. Fix: the ring's supply and control sources sit at 0 V outside its own runs.
5. The ring's current, averaged between rising edges, failed at code 0 at slow_cold (fewer than four periods in 13 ns), and ngspice kept the previous code's value. Fix: an average over a fixed 20 ns window.
6. At slow_cold the noise deck's bisection failed its operating points and fell back on transient ones for over 20 minutes. The ring-supply regulator in the same deck sat in dropout, because its ring conductance started at 1 mS to 0 V (0.9 mA) before the ring was measured. Fix: the conductance starts at 1 nS.

7. After the park devices were widened, the transient start of the noise deck's single-photon run failed at slow_cold (timestep too small), so the jitter there was not measured (CI run of commit 1c01600); the code of the corner was not the cause, since code 58 failed as well. Fix: 1 TOhm from every node to ground before that run (option rshunt), with which the estimate at slow_cold is 51.3 ps as before (noise deck run by hand).

## 10 Whole channel after the merge

1. After the reworked regulator, the drawn core and the front end's wake-up were merged, the operating point of every chan conversion failed gmin and source stepping and was found only by ngspice's transient start, about a minute a deck. The initial conditions that hold the settled supply and the select's outputs make the operating point hard to find, while the same deck without them converges by dynamic gmin stepping in about 13 s. Fix: a first run finds that operating point and writes it out (wrnodev), and every later run of the corner takes it as .nodeset lines, leaving out the nodes held by .ic. With a 1 TOhm shunt on every node (entry 5), which KLU needs to place a nodeset on any node, the runs then converge without stepping. The 2 ns and 57 ns conversions at fast_hot read the same codes (30 and 1112) with the shunt as without it, and the 2 ns one with the guess as without it, vring at the hit within 0.1 uV (runs by hand of the decks of that time); the other conversions and corners are not compared (chan_shunt in signoff/pending).
2. With the same merge the 2 ns and 9 ns chan conversions at tt read valid low and code 4095. The ring started from its park pattern with the wavefront at n0, and a static start is not a steady state of the multi-path ring: n0, n1 and n2 flipped within 5 ps of each other, and the first pulse of n0 lasted 340 ps against 450 ps in steady running (extracted core at tt and 0.77 V, start from park with ideal en). The tap path to the counter, a ratioed level shift with about 380 ps of delay, swallowed that pulse, so the count was one low and the 2 ns code came out negative. Fix: the ring parks in the state of phase 14, with the wavefront at n5, so n0 rises four phases after the start with a first pulse of 525 ps, and the readout reads the code as 18 periods plus the phase. The 2 ns and 9 ns conversions at tt then read valid (chan at tt, extracted core).
3. The wake deck released pd 0.35 ns after the stop pulse began its fall, which at slow_cold still made an early gated edge through the pin's 50 Ohm and the pd inverter. Fix: the release comes 2 ns after the falling edge. In that run ready still rose on the 5th gated edge, not the plan's 7th (entry 8).
4. At fast_hot (1.32 V, vring 0.661 V) the ratioed level shift of the tap path fell in 570 ps and rose in 215 ps, so the taps' low pulses were 95 ps wide and the counter missed the first one: every interval of 9 ns or more read one period (18 LSB) low, and the line was 14.9 LSB off (chan at fast_hot, extracted core). Fix: the level shift's pull-up is 0.3 um wide against 1.3 um for its pull-down, and the tap buffer is 0.6 um on both sides; in ring-only start decks on the extracted core the narrowest tap pulse is then at least 210 ps at tt, slow_cold and fast_hot.
5. At slow_cold every chan conversion's operating point failed gmin and source stepping and ngspice's transient start. A 1 TOhm shunt from every node to ground (option rshunt, 1.2 pA at most) let dynamic gmin stepping find it in some runs but not in the first run of the 2 ns interval. Fix: the shunt together with the starting guess of entry 1.
6. At slow_cold the 2 ns conversion read code 14 with valid low, with the ring running freely after the stop edge. The bench put every hit 6.66 ns after the empty conversion's stop edge, so the 2 ns interval ended 8.66 ns after it. The sequence taps' RC sections still discharged for about 5 ns after rearm, and the new stop edge met d6 and d4 high: stopped cleared itself at once, run stayed set and no capture came (waveform run of the 2 ns deck at slow_cold, extracted core). The stop clock keeps its edges at least 63.66 ns apart, so this is a bench fault. Fix: intervals under 16 ns start later, so that the stop edges stay 20 ns apart.
7. At tt and slow_cold the conversions bowed by 2.1 and 3.2 LSB from the endpoint line, with vring 4.7 and 6.0 mV below its settled value at the hit and moving by 5 to 7 mV during a conversion (chan, extracted core). While the switched logic is held in reset at the start of each deck, both rings are parked and the string sees the cleared register's code 32; when it switches to the working code the amplifier drives the gate up to 90 mV away within 4 ns at slow_cold, and the loop takes its slow tail to come back. Offsetting vring, the gate and the zero so that they were settled when the dummy ring starts left the bow at 3 LSB, because the excursion comes after that. Fix: the hits of the linearity intervals come at 20 ns, after the fast part of the excursion, and vring and the zero, the slow states, start off their settled values by what three short runs measure at 20 ns.
8. ready rose on the 5th gated edge in the wake deck at slow_cold (entry 3). The bridges into d_cosim report a level between their two thresholds as unknown, and Verilog takes both 0 to x and x to 1 as rising edges, so a slow capture edge could count twice toward the five captures. Fix: the readout's wrapper keeps the last known level of each input. ready now rises on the 7th gated edge and valid on the 8th at tt, slow_cold and fast_hot (wake, extracted core).
9. With a release 1 ns before stop falls, at the fastest clock and slow_cold, ready rose on the 8th gated edge counting the early edge at the release, one after the plan's 7th (wake.sp run by hand, extracted core). The reset of the hold's flip-flops lifts with the same pd edge that makes the early gated edge, so the first flip-flop can miss that edge. This only delays ready to the 7th full stop edge, 121.9 ns after vring settled there. Fix: the plan counts the early edge as one the hold may miss, and the ready_edge row is judged in the late case.

## 11 Power bench

1. The power deck started the switched logic and the dummy ring by initial conditions on nodes inside the flip-flops of the reset hold and the gate. After the merge its operating point failed gmin and source stepping, and ngspice's transient start had not finished after 30 minutes at tt (CI run of commit eca704b). Fix: the channel comes up through its pins as in chan (a reset pulse, two release edges and an empty conversion), from the ring supply settled by chan_settle.sp.
2. With that start, gmin and source stepping still failed on a singular matrix at the dummy ring's park_mid and at tap13 of the threshold string, and the operating point came only from ngspice's transient start, about a minute later. Fix: the 1 TOhm shunt of chan (option rshunt), with which dynamic gmin stepping completes (power at tt, extracted core).
3. At fast_hot gmin and source stepping fail even with the shunt, on a singular matrix at nodes of the logic (a select mux of the always-on cells, clear_n, the half bit's clock), and with 10 GOhm shunts as well. ngspice's transient start finds the operating point in about a minute. Not fixed; power.py accepts a finished transient start as chan does, because the reset pulse that follows sets the logic and the bench checks that one conversion ran, that one ring ran at every instant and that vring stayed within 25 mV of its settled value.
4. After the sequence change the power deck's operating point at tt failed gmin and source stepping and ngspice's transient start (timestep too small), and in the CI run of commit 1c01600 the bench had not finished after its 15 minutes. Fix: gear integration, with which the transient start finishes at tt (power deck run by hand) and the bench gives 1.78 mW at slow_cold (signoff sim), and a time-out of 40 minutes, since the tt run takes about 16 minutes on an idle machine (2.08 mW at tt, 2.36 mW at fast_hot).
