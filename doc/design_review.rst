==================================
slicetimer design review findings
==================================

.. Design review of the slicetimer plan and of its changes.

1 Review of the plan
====================

The plan was reviewed before any design work against the specification. The table below gives
each failing case that the review found, its severity, the fix now in the plan (doc/architecture
of the project, section numbers as given there) and the test or run that covers it, with its
result. A result names the run that made it; every one is a schematic simulation unless it says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - Counter wrap at the range edge flagged valid; a slow stop clock or a fast trial code wraps the six-bit count.
     - serious
     - A seventh count bit from the carry and a sticky overflow bit after it; valid is low on overflow; stop clock 15.4 MHz within 2 %.
     - `benches/review.py r1` at tt, 70 ns stop period: a 57 ns interval reads 1090 and a 60 ns one 1149, both valid and 50.85 ps apart per code; an interval beyond the seven-bit full scale reads valid low (code 115, overflow). The chan row range_57ns is met at all three corners. The controller half comes with the controller.
   * - R2
     - valid raised for a period with no hit, and for a hit in the dead time.
     - serious
     - started records whether the ring ran at the stop edge; valid needs it.
     - `benches/review.py r1` at tt: an empty period and a hit 2.06 ns after a stop edge (inside the dead time, rearm at 4.33 ns) both read valid low. The readout testbench checks the same in Icarus (tests/readout_tb.sv, 0 failures).
   * - R3
     - The dummy ring leaves a load gap at every freeze and starts in an unknown mode.
     - serious
     - The dummy's enable is the main enable inverted; it is parked while the main ring runs and while the switched logic is in reset.
     - `benches/review.py r3` at tt, 30 ns with the hit 7 ns and 25 ns after the previous stop edge, after a conversion and after an empty period: codes 562 to 563, so the four agree within one code, which is the quantization of a single shot (a 0.2 LSB check needs the model's code density). vring moves at most 0.25 mV at a hit and 0.18 mV at a stop edge, under 0.5 mV. The slow_cold and fast_hot runs and the five-seed wake run are not made yet.
   * - R4
     - Power-down current with the stop clock still running.
     - serious
     - stop and cal_start are gated by pd on the always-on supply, ahead of every register.
     - pd bench at fast_hot, whole channel with every vdd cell as transistors: 0.91 uA with the stop clock running and 0.78 uA with it held, code 52 held on vcode (`signoff sim signoff/slicetimer.toml pd --corner fast_hot`). Met.
   * - R5
     - Leakage of the always-on logic and of decap fill at 85 C, fast process.
     - serious
     - Only the code register, reset hold, isolation and clamps stay on vdd; the logic flow fills with fill cells only.
     - leakage bench at fast_hot, one transistor-level instance of each sg13g2 cell type: dfrbp 22 to 31 nA, and2 5 to 9 nA, mux2 8 to 11 nA, over their input states. The pd row is met with this logic (R4).
   * - R6
     - The slow downward step of vring corrupts the search; a pd during the search holds a trial code.
     - serious
     - The controller waits six stop periods after each trial code; the search runs in a working register and commits at the end.
     - reg_step with the dummy ring as load, settling to 1 mV: 32 to 16 in 691 ns, 48 to 40 in 181 ns, 63 to 0 in 1694 ns at slow_cold; 165, 109 and 629 ns at fast_hot (schematic, before the tap change of the ring core). The controller half comes with the controller.
   * - R7
     - A search that does not end on the nearest code breaks the 4 % LSB budget.
     - serious
     - A final conversion at the two codes that bracket 800, keeping the nearer.
     - Comes with the controller (not built; cal_ctrl in signoff/pending).
   * - R8
     - Wake-up tied to the stop frequency, and logic without reset.
     - moderate
     - Stop clock specified within 2 %; ready on the 13th gated stop edge; rst_n and the reset hold.
     - wake_clock at tt with pd released 0.1 ns after a stop edge (`benches/review.py r8`): at 15.09 MHz vring is within 1 % at 430 ns, ready rises at 667 ns and the first valid code comes at 800 ns; at 15.71 MHz 426, 705 and 769 ns. These runs start vdd_sw from the operating point, so the readout's worst-state wake was not applied. The wake bench of CI starts vdd_sw collapsed: at 15.09 MHz vring is within 1 % at 408 ns (tt) and 336 ns (fast_hot), ready rises at 800 ns and the first valid code comes at 866 ns at both. At slow_cold no valid code came within the run (wake in signoff/pending). ready rises on the 12th gated edge, one before the plan's 13th (ready_edge_count in signoff/pending). The r8 runs also showed a false start of the discriminator from 300 to 750 ns while the front end's bias ramps (disc_false_start in signoff/pending).
   * - R9
     - The wake and whole-channel decks exceed the CPU budget.
     - serious
     - A slice of the whole channel is timed before the benches are fixed; readout in d_cosim; chan split in parallel runs; the CI log prints each bench's CPU time.
     - Not met for the wake deck. Whole-channel CPU time per simulated ns, from the chan parts (212 ns each, one thread): 2.7 to 3.1 s at tt, up to 4.0 s at slow_cold and 3.5 s at fast_hot, so each part takes at most 14 min. In CI the chan parts took at most 841 s and the wake deck (1010 ns) 2232 s (slow_cold), 2744 s (tt) and 3243 s (fast_hot), over the 15 min a deck, and the whole CI took 58 min on 8 cores (deck_time in signoff/pending). `make check` prints every bench's CPU time after its sign-off run.

2 Review of the changed plan
============================

The plan changed after the first review (stop clock 15.4 MHz, seven-bit count with overflow,
reset hold, code select). A second paper review was made of the changed plan against the
specification alone. Its cases are listed below with what the design does about each. Cases
S2, S3, M2, M5 and the controller half of M3 concern parts that are not built yet, so their
rules are in the plan and the parts stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 52

   * - No
     - Failing case
     - Severity
     - Status
   * - S1
     - Whole-channel decks estimated at 40 to 120 min each, over the 15 min a deck and 30 min for CI.
     - serious
     - Partly wrong in size. Each chan part (three conversions, 212 ns) took 576 to 652 s at tt, after settle decks of the regulator alone (`signoff sim signoff/slicetimer.toml chan --corner tt`). The wake deck is the long one; see R9.
   * - S2
     - A calibration started at wake-up reads its first trial before vring has settled.
     - serious
     - Not built yet. The controller accepts cal_en only while ready is high (plan, section 3); ctrl_bench gets a case with cal_en high at wake-up.
   * - S3
     - The model's ring parameters are not tied to the extracted core, so the LSB row can fail by 5 %.
     - serious
     - Not built yet. The model takes its delay against vring from the extracted mgro_core (plan, section 6); model and layout stand in signoff/pending.
   * - M1
     - Rearm at 6.0 ns leaves 0.7 ns of margin at slow_cold, so a 57 ns interval can be lost.
     - moderate
     - Measured rearm 6.26 ns at slow_cold (gate bench), which leaves 0.74 ns at the fastest clock, so the case holds for a layout that adds more than 0.7 ns. The range_57ns row runs at every corner; result met at all three corners (chan, 57 ns right after the dead time at the fastest clock, valid).
   * - M2
     - Six stop periods are too short for a large downward trial step at slow_cold.
     - moderate
     - Still open and held for the controller. The regulator step from 63 to 0 at slow_cold settled to 1 mV in 1694 ns (reg_step), so the wait after a trial code is scaled with the step (plan, section 3).
   * - M3
     - The OTA cannot turn the pass device off at fast_hot, so vring rises while both rings are parked.
     - moderate
     - Both rings are parked only in reset and power-down, where the gate clamp holds the pass device off. Wrong for this OTA: at fast_hot its output reaches 1.11 V at the operating point with the rings standing still (chan settle deck), which turns the pass device off down to the ring's static current..
   * - M4
     - Steps of 0.5 % to 1.5 % at every corner cannot cover 0.60 to 0.95 V with 63 codes.
     - moderate
     - Still open. The string is graded from one estimate and gives steps of 2 % to 2.7 % on the real ring; the requirement stands in signoff/pending.
   * - M5
     - The density bench has no hit count and fails on noise or CPU time.
     - moderate
     - Not built yet. The density bench sweeps the hit time in steps of LSB/20 (plan, section 6).
   * - M6
     - Weak park devices do not settle between re-park and rearm.
     - moderate
     - Wrong for this design. The park devices are minimum length and settle within 2 ns of re-park (ring failure 3); the chan codes at tt sit within 0.69 LSB of their line.
   * - M7
     - The park pattern is not a steady state of the multi-path ring, so the start jumps by 2 to 3 phases.
     - moderate
     - Right, and worse than a fixed offset on the drawn core: the first pulse of n0 came out 340 ps wide against 450 ps and the tap path to the counter swallowed it, so short conversions read invalid (failure 10.2). The park pattern now holds the ring in phase 14 with the wavefront at n5, so n0's first pulse has its full width; the start jump that remains is the same for every conversion and drops out of the endpoint line.
   * - N1
     - The cnt_ls input loads n0 alone.
     - minor
     - Already handled. Every ring node carries the same tap inverter and shifter gates in mgro_core, and the dummy ring has the same cells.
   * - N2
     - The stop period is given two ways.
     - minor
     - Fixed in the plan (63.66 ns to 66.26 ns).
   * - N3
     - The load of the loop bench is not defined.
     - minor
     - Fixed. The loop bench loads vring with rppd resistors of the ring current at half and twice its value and with the parked load alone (plan, section 6).
   * - N4
     - The noise method for the ring is not stated.
     - minor
     - Fixed. The plan (section 6) states the ring's share: the noise current of one node of a second extracted core held at its balance point, over the node charge rate of the running ring. The noise bench prints it at 20 and 57 ns, 0.5 to 2.4 ps at 20 ns; the jitter stretch row stays unmet at 51 to 74 ps, mostly from the front end (signoff/pending).

3 Second review of the plan
===========================

Four further cases were found by reading the plan and the specification. Each is given with the
run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No
     - Case
     - Fix, test and result
   * - C1
     - The switched logic wakes from a collapsed vdd_sw without reset and can load a random working code or raise ready early.
     - Fixed. A reset hold on the always-on supply keeps rst_sw_n low from pd until two gated stop edges after its release, and isolates busy, load and the working code. The wake bench's readout wakes in its worst state (ready high, count full) whenever vdd_sw comes up. Row ready_after_settling; ready rises 392 ns (tt) and 463 ns (fast_hot) after vring is within 1 % (wake, CI); not measured at slow_cold, where no valid code came in the run (signoff/pending).
   * - C2
     - Trial codes of the search have no path to the regulator string.
     - Fixed. An always-on select feeds vcode from the working code while busy is high and the logic is out of reset, and from the code register otherwise. Every chan run converts with busy high and its code on the working pins, so each transistor conversion goes through the select. Row code_retention (retain bench): 0 failures at tt and fast_hot.
   * - C3
     - The macro cannot measure the top of the 57 ns range.
     - Fixed. Stop clock 15.4 MHz within 2 %, a seven-bit count with the overflow after it, ready on the 13th gated edge (the 11th capture). The chan bench converts 57 ns right after the dead time at the fastest clock. Row range_57ns; valid at tt, slow_cold and fast_hot, 0.21, 0.38 and 0.21 LSB off the line of the other codes (chan, CI).
   * - C4
     - Counter overflow during calibration looks like a missing start and can send the search the wrong way.
     - Not built yet. The controller receives started and overflow apart from the code, and a started conversion with overflow counts as above 800 (plan, section 3); cal_ctrl stands in signoff/pending with this rule.

4 Review of the landed channel
==============================

The first channel that converted at every corner was reviewed by reading its netlists, benches,
pending list and CI log, with two short single-block runs. The table below gives each finding,
its severity, the fix and the test or run that covers it, with its result.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - D1
     - Ring-supply noise sets the single-shot error: 90 nV/sqrt(Hz) on vring at fast_hot, 26 to 35 ps rms at 20 ns, and no bench saw it.
     - serious
     - A 5 kOhm rsil string with 1 pF from vring to the tap, an 80 uA amplifier, and a soft start on the reference's own source resistance, with no resistor of its own in the loop.
     - The noise bench prints vring's noise and its share at 20 and 57 ns with S measured at each corner, and noise.jitter_ps sums ring, regulator, front end and discriminator. Regulator share at 20 ns 11.5 ps (tt), 8.6 ps (slow_cold), 11.7 ps (fast_hot), with S and the ring's conductance from the extracted core: unmet by 1.5 to 1.7 ps at tt and fast_hot (reg_noise in signoff/pending).
   * - D2
     - The gate-network zero at 0.84 MHz leaves a 250 ns settling tail, so chan settled for 950 ns.
     - serious
     - Gate zero at 1.8 MHz (30 kOhm, 2.9 pF), 80 uA amplifier, faster soft start.
     - reg_wake to 1 % after pd release: 211, 270 and 174 ns at the own code (tt, slow_cold, fast_hot, schematic core of that time); 283 ns at slow_cold with the extracted core (`signoff sim signoff/slicetimer.toml reg_wake --corner slow_cold`). reg_step, 8 codes either way to 1 mV: 95, 121 and 70 ns. Rows reg_settle and reg_step. chan settles for 300 ns, 107 s of CPU at tt.
   * - D3
     - Loop stability was judged at one code with a load of I/V, while the ring's dI/dV is 3.7 times I/V.
     - serious
     - loop runs at the corner's own code and at codes 0 and 63, with the ring's measured dI/dV at half and twice its current and with the parked load.
     - Worst phase margin 72.9, 80.1 and 68.6 deg (schematic core of that time); 80.1 deg at slow_cold with the extracted core. reg_stability met; the planted fault reg_compensation_small drops it to 34.2 deg at tt.
   * - D4
     - Code steps of 2 to 2.7 %, and 63 steps cannot span the corners at 1.5 %.
     - serious
     - None yet. The step analysis is made (section 3 of the plan): the corners' window of 0.665 V to 0.878 V on the extracted core needs 54 steps of 1.5 % by the integral of S d ln(vring), 62 with the spare codes, while a string graded for the largest S needs 65. The three attempts to reduce the spread of S are not made.
     - Still open (reg_step_size in signoff/pending). With the extracted core S is 2.59 to 3.03 (noise bench), and one code moves the LSB by about 2.7 % near slow_cold's code.
   * - D5
     - Extra node capacitance leaves slow_cold unable to reach 50 ps; code 59 outside the window.
     - serious
     - Interleaved stages at place 4k mod 9, one diffusion strip a stage at 5.1 um, a rotating nine-lane node bus; inputs 1.7 times larger.
     - phase bench on the extracted core: 42.97 ps at slow_cold and 0.93 V (row phase_top_code, at most 44 ps, met). Wiring 25.3 to 25.7 fF a node, more than half to nodes that switch the same way. Every whole-channel deck now simulates the extracted core. slow_cold's code is 58, still outside the window of 6 to 57 with 4 to spare (code_window).
   * - D6
     - The discriminator fires with no hit while the front end wakes; the front end wakes in 1.3 us at slow_cold.
     - serious
     - A start-up kick on nbias, a 16-unit bias boost, a threshold preset and clamp, and a start mask timed from capacitor timers.
     - fe_wake: the mask opens at 264, 326 and 233 ns (tt, slow_cold, fast_hot) with no start without a hit at any corner; rows fe_no_false_start, fe_mask_after_settling, fe_first_hit, fe_mask_overlap and fe_mask_overlap_late met. Whole-channel wake with the extracted core (`signoff sim signoff/slicetimer.toml wake` at each corner): first valid code 499.9, 501.3 and 499.2 ns, ready on the 7th gated stop edge, no start without a hit.
   * - D7
     - Odd and even phases of the frozen ring may differ by 0.2 to 0.4 LSB.
     - serious
     - Measured first, not yet fixed.
     - freeze_sweep on the extracted core, 41 stop edges LSB/10 apart: odd and even differences of 0.68 LSB (tt), 1.06 LSB (slow_cold) and 0.80 LSB (fast_hot) against 0.2 (freeze_asymmetry in signoff/pending); the cause is not fixed.
   * - D8
     - Ideal drive inside the macro, and control pins with no source impedance.
     - moderate
     - The readout's bridges follow the corner's supply and drive buffers on vdd_sw; control pins through 50 Ohm.
     - pd at tt with the extracted core: 0.098 uA (`signoff sim signoff/slicetimer.toml pd --corner tt`).
   * - D9
     - Measurement code read a garbled number and missed failed runs.
     - moderate
     - chanfit rejects a number it cannot read whole; chan.py judges a run by ngspice's exit status and its abort messages.
     - Unit tests with a garbled number, a deck that fails, and the report of a deliberate stop condition.
   * - D10
     - CI took 79 min on 8 cores and 445 CPU minutes.
     - serious
     - chan converts one interval a deck from the settled supply, three decks at a time, longest first, each from an operating point found once and given as a starting guess; the wake deck ends when valid rises and runs with trtol 7, which moved its figures by 0.12 ns at most; the power deck comes up through the pins like chan.
     - Partly met. The CI run of commit 8b53e58 took 27.5 minutes on 8 cores (limit 30), and its longest deck, the wake deck at fast_hot, 19.2 minutes of CPU (limit 20); it took 206.4 CPU minutes by make check's count against 150, of which chan takes 57 to 63 minutes a corner by signoff's log (ci_cost in signoff/pending). trtol 7 moves chan's codes by 4 to 7 LSB, so chan keeps ngspice's own setting.
   * - D11
     - Pending rows that were not true, and misses that were not listed.
     - moderate
     - ready_edge_count resolved: the release overlapped the falling stop edge and made an early gated edge. The input resistance and the code window are listed.
     - signoff/pending rewritten against the runs named in this table.
   * - D12
     - CI did not install patch; the README's test command was CI itself.
     - minor
     - .ci/run installs make, python3 and patch; the README's test command is make check.
     - The CI run of commit c7d3368 on a clean clone with an empty HOME installed its packages and ran make check; both configurations ended SIGNOFF OPEN, with linearity_tt, linearity, disc_offset, wake, pd_current, power and reg_stability met at every corner that they name.

5 Review of the repaired plan
============================

The plan changed after the review of the landed channel: the front end's wake-up, the reworked
regulator, ready on the 5th capture and the drawn ring core. A fresh paper review of the changed
plan against the specification alone found the cases below. The front end's wake timers, the
regulator's zero and waits, the arithmetic of ready when the early edge counts and the node bus
of the core were worked through with no fault found.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - No
     - Failing case
     - Severity
     - Status
   * - V1
     - Codes 0 to 63 span 0.60 to 0.95 V, a ratio of 1.58; with S of 2.8 to 2.9 the LSB changes 3.6 times over 63 steps, a mean step of 2 %, so the 1.5 % step fails and the nearest-code term of the LSB budget grows to about 1 %.
     - serious
     - Open, as D4 (reg_step_size).
   * - V2
     - The 40u pass device was sized on the first core's current; the drawn core needs about 0.71 mA at slow_cold with the string, and triode scaling gives about 0.63 mA at 0.20 V, so vring sags and the LSB is 4 % long.
     - serious
     - Partly shown wrong for the loop and the settling: with the extracted core at slow_cold the loop keeps 80.1 deg and reg_wake settles in 283 ns at the own code, with 0.53 mA of ring current. Code 63 gives 0.910 V with the core loaded (reg_wake) against 0.924 V (loop), which the phase bench does not yet take. Listed as pass_headroom.
   * - V3
     - The schematic puts the whole 25.7 fF of wire to vss, so the schematic ring is 1.4 times slow and the codes and loads taken from it are wrong.
     - moderate
     - Fixed. Every whole-channel deck simulates the extracted core, and the corner codes are 40, 58 and 14 from the extracted phase and the string's DC sweep.
   * - V4
     - The soft start is the reference's source resistance on 4 pF, so a source of over 19 kOhm makes the supply settle after ready, and a stiff source leaves no soft start.
     - moderate
     - Partly fixed. The vref port is specified with a 10 kOhm source, which every bench now uses. The runs at 0 Ohm and at the largest allowed source are not made (vref_source in signoff/pending).
   * - V5
     - The threshold preset always goes to tap 2; at code 31 the threshold is still 3.7 mV off when the mask opens at slow_cold.
     - moderate
     - Open. fe_wake runs at code 2 only (fe_wake_codes in signoff/pending).
   * - V6
     - Odd and even code widths of 0.68, 1.34 and 0.66 LSB and a free-running spread of 0.37 LSB exceed the linearity budget for the circuit.
     - moderate
     - Open, as D7 (freeze_asymmetry).
   * - V7
     - The wake deck at 2 to 5 s a ns and the chan decks do not fit 20 min a deck and 150 CPU minutes.
     - serious
     - Partly fixed: one interval a chan deck and a wake deck that ends at the first valid code. The CI run of commit eca704b took 239.1 CPU minutes and 36.0 minutes on 8 cores; ci_cost stays listed.
   * - V8
     - The power line of the regulator with the ring is 0.4 mW in the plan against about 1.0 mW with the drawn core and the 5 kOhm string.
     - minor
     - Plan corrected (section 5). The power row is judged by the power bench.
   * - V9
     - A calibration abandoned after eight unstarted conversions has no output that says so.
     - minor
     - Held for the controller, which is not built (cal_ctrl in signoff/pending).
   * - V10
     - The specification names a 6-bit rppd string; the reworked string is rsil.
     - moderate
     - Open. rppd at 5 kOhm cannot be drawn with segments of 20 Ohm, and an rppd string of about 80 kOhm brings back the noise of D1; listed as reg_string_material.
   * - V11
     - A pd released while stop is high races the release of the reset hold against the early gated edge, which may or may not count.
     - minor
     - Open. The wake bench releases 2 ns after a falling edge (the late case); both release phases are not yet run (review_runs).

6 Review of the start phase, the arm latch and the bridges
==========================================================

The plan changed again when the drawn core was merged: the ring parks in phase 14 with the
wavefront at n5, the discriminator's start mask ends in a latch, and the co-simulated readout
keeps the last known level of each input. A fresh paper review of the changed plan against the
specification alone found the cases below. The park pattern's decode, the code's continuity
across the rise of n0, the half-bit correction at the first rise, a hit right at the stop edge,
the longest accepted interval, calibration overflow at the fastest trial, a photon right after
the mask, pd during a hit, a pile-up across the mask end and a clean slow edge through the
bridges were worked through with no fault found.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - No
     - Failing case
     - Severity
     - Status
   * - W1
     - The ring starts at code 14, so a search toward code 800 at the 40 ns calibration interval lands on 786 transitions and an LSB 1.8 % long, which with the other lines of the LSB budget exceeds the 4 % row.
     - serious
     - Fixed. The readout takes the start phase off (code 18 R + phi - 14), so a hit at the stop edge reads 0; a ring found behind its start wraps and reads invalid. The readout's testbench checks every code of the range and the case behind the start.
   * - W2
     - If the arm latch were set by the mask's end as an event gated by the second stage, a pulse across the mask end would leave it unset and the channel dead until the next power-down.
     - moderate
     - Not a fault of the circuit, whose set is the level of the mask's Schmitt output and the second stage both low; the plan now says so. fe_wake's third run puts 20 photons across the mask end and 20 more 50 ns later (rows fe_mask_overlap and fe_mask_overlap_late).
   * - W3
     - Holding the last known level hides an unresolved latch output or a non-monotonic capture edge that a real flip-flop would take as a random value or two edges.
     - moderate
     - Open. The capture edge comes from a standard-cell AND and crosses the band in tens of picoseconds; a limit on how long a level is held, and a failure on a band event near capture, are not built (cosim_unknown_band in signoff/pending).
   * - W4
     - The three wavefront nodes flip almost together at the start, so codes 1 and 2 are narrow or decode to a pattern off the fundamental mode, and a code-density sweep from zero would show a DNL near -1 there.
     - moderate
     - Held for the density bench, which is not built: its sweep is to start at 2 ns, as the linearity row does, and the model is to carry the start transient measured on the extracted core.
   * - W5
     - With stop edges missing, a count of 127 corrected to 128 reads valid past 2290, and a wrapped count corrected back to 127 reads invalid.
     - minor
     - No fix. Both need more than 127 ring periods, which one stop period of at most 66.26 ns never holds.
   * - W6
     - The plan gave two valid ranges, counts without the start code, and the name armed for both a conversion step and the latch.
     - minor
     - Fixed in the plan: one range (0 to 2290), the step is called idle, and n0 is named as the fifth node to cross.

7 Review of the faster park and rearm
=====================================

The conversion sequence changed so that a hit 6.66 ns after a stop edge, the earliest hit of a
57 ns interval at the fastest stop clock, is taken on a parked ring at slow_cold: park follows the
clear directly, the park devices and their drivers are wider, the re-park and rearm taps are
shorter, and the corner codes moved by one. A fresh paper review of the changed plan against the
specification alone found the cases below. The dead time against the 57 ns hit, the longest
interval, hits before re-park and during the clear, the park NAND in reset and across power-down,
the half bit during reset and the wake timing were worked through with no fault found. Its other
findings concern parts that the change did not touch and that signoff/pending already lists
(ring_current, code_window, freeze_asymmetry and crossings).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - No
     - Failing case
     - Severity
     - Status
   * - X1
     - At slow_cold a hit 6.66 ns after a stop edge was not taken (rearm 6.75 ns), and one 7.07 ns after it read 11 codes low and valid (5 ps step), since park ended 8.2 to 9.6 ns after the edge.
     - serious
     - Fixed: rearm 5.93 ns, park 5.82 ns. The rearm bench (rows rearm_taken, rearm_linearity) takes all four hits within 0.76 LSB at every corner and at ss, 1.08 V, 85 C.
   * - X2
     - At tt and fast_hot rearm comes 0.16 ns and 0.25 ns before park has settled, so a hit in that gap (an interval of 59.5 to 63.2 ns) is taken on a ring not yet parked, and only one hand-run point checks it.
     - moderate
     - Open (rearm_gap in signoff/pending). A rearm that waits for park would need a park-done signal; a longer rearm tap scaled to fast_hot lands at 6.61 ns at slow_cold. A hit 0.05 ns after rearm read the same code as a late one at tt and fast_hot (hand runs).
   * - X3
     - Capture leads the fall of clear_n by 0.23 ns at fast_hot, which with the counter's reset-to-output is the whole hold margin of the readout's capture registers, and no row checks that path.
     - moderate
     - Open (capture_hold in signoff/pending), for the flow script of the logic, which is not built.
   * - X4
     - The faster park of the main ring and of the dummy takes its charge from vring in a shorter time, and the rearm bench's ideal vring cannot show the step.
     - moderate
     - Open. The charge moved is unchanged, about 0.8 mV on the 235 pF of vring by estimate; the step at the hit and the stop edge is measured by the review runs, which are not run at every corner (review_runs).
   * - X5
     - The wider park devices slow the ring by 1.6 %, which takes 0.7 ps from the margin of phase_top_code and leaves the loaded code 63 at slow_cold further short of 44 ps.
     - moderate
     - Open, as ring_current: 43.64 ps at 0.93 V (phase bench, extracted core), while code 63 gives 0.910 V loaded.
