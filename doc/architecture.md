# slicetimer architecture

## 1 Design

slicetimer is a one-channel SiPM timing macro for IHP SG13G2, built from sg13_lv devices on a
1.2 V supply. The fast output current of an analog SiPM enters a common-gate current buffer whose
rppd load turns it into a voltage pulse. A two-stage continuous-time comparator fires on the
leading edge of that pulse against a trimmed threshold. Its output (hit) starts a multi-path gated
ring oscillator (MGRO), and the next rising edge of the stop clock freezes it. Nine
sense-amplifier latches read the frozen ring phase, and a ripple counter holds the number of
completed ring periods. The readout turns both into a 12-bit code of 50 ps LSB. Codes up to 2286
are valid, so every interval that the stop clock allows (up to 60.3 ns) is measured.

The ring runs from its own supply vring, made from the reference pin vref by a single-stage OTA
and a PMOS pass device. A 6-bit rppd string in the feedback path sets vring and is the
calibration knob. The calibration controller converts a 40 ns reference interval and
binary-searches the supply code until the conversion reads 800. The committed code sits in a
six-bit register on the always-on supply, so it survives power-down.

The signal flow is shown below.

```
 sipm_in --> fe --> disc --hit--+           thr[4:0] --> disc (threshold string)
 cal_start --(pd gate)--------- +
 stop -------(pd gate)----------+--> gate --en, park--> mgro_core (main)   mgro_core (dummy)
                                      |                     | n0..n8
 vref --> reg (OTA, pass, string) --vring-------------------+--------------------+
            ^ vcode[5:0]                                    +--> sa_latch x9 --+
   vcode select <-- code register (always on)               +--> cnt_ls --> counter (7 b, half bit, overflow)
            ^ trial code, busy                                                 |
 cal_ctrl <-+-- code, started, overflow <-- readout <-- capture word ----------+
 (readout, cal_ctrl, gate, counter, latches and cnt_ls on vdd_sw behind a header that pd opens)
```

## 2 Ports

The macro has the ports below. Digital ports are vdd-level CMOS.

| Port        | Direction | Description                                                            |
|-------------|-----------|------------------------------------------------------------------------|
| vdd, vss    | supply    | 1.08 V to 1.32 V, -20 C to 85 C                                        |
| sipm_in     | in        | SiPM fast output (current), AC-coupled by the SiPM's own capacitance   |
| ibias       | in        | 10 uA bias current from the chip's bias block, into the macro          |
| vref        | in        | 0.40 V regulator reference from the chip's reference, high impedance   |
| rst_n       | in        | asynchronous reset, active low                                         |
| pd          | in        | power-down, active high                                                |
| thr[4:0]    | in        | static discriminator threshold trim                                    |
| stop        | in        | stop clock, 15.4 MHz within 2 % (63.66 ns to 66.26 ns); its rising edge ends a conversion |
| cal_en      | in        | starts a calibration; cal_start replaces the discriminator as start    |
| cal_start   | in        | reference start pulse, 40 ns before a stop edge                        |
| code[11:0]  | out       | conversion result, presented within 10 ns of the stop edge             |
| valid       | out       | ready, a hit started this conversion, and no overflow                  |
| ready       | out       | wake-up done, on the 7th gated stop edge after pd falls                |
| cal_done    | out       | calibration finished and the code committed                            |

Every output is held low while the switched logic is held in reset.

## 3 Blocks

Each block is one file. Leaf cells are xschem schematics, and the levels above are hand-written
SPICE. The blocks are listed below.

| Cell          | Kind          | Function                                                                 |
|---------------|---------------|--------------------------------------------------------------------------|
| bias          | xschem        | ibias into an NMOS diode, nbias for every mirror, off in pd             |
| fe            | xschem        | NMOS common-gate buffer, 0.4 mA, rppd load, input resistance at most 100 ohm |
| disc          | xschem        | two-stage comparator, offset sigma at most 2 mV by design, 5-bit rppd threshold string below a replica of the fe baseline, all off in pd |
| reg_ota       | xschem        | single-stage OTA with PMOS input pair (common mode 0.40 V)              |
| reg_string    | xschem        | graded 64-tap rppd feedback string, tree of tap switches on vcode[5:0]  |
| reg           | SPICE         | reg_ota, PMOS pass device, reg_string, at least 200 pF on vring, pd clamp |
| mgro_stage    | xschem        | one multi-path stage: tri-state inverters from three ring nodes, park devices |
| mgro_core     | xschem        | nine stages, equal loads on every node, enable and park trees with skew under 5 ps |
| sa_latch      | xschem        | StrongARM latch with PMOS input, ring node against vring/2, vdd-level output |
| cnt_ls        | xschem        | level shifter from vring to vdd for the counter clock, delay at most 200 ps |
| gate          | SPICE         | sg13g2 cells: pd gating of stop and cal_start (on vdd), run, stopped and started flip-flops, enable and park of both rings, strobe, capture, re-park and rearm taps |
| counter       | SPICE         | sg13g2_dfrbp_1 ripple counter: six coarse bits and a seventh from their carry, a half bit on the falling edge of n0, a sticky overflow bit on the seventh bit's carry |
| always_on     | SPICE         | vdd_sw header, reset hold of the switched logic, isolation, code register, vcode select, output clamps |
| slicetimer_ana | SPICE        | the analog channel: all of the above, two mgro_core instances, vring/2 divider |
| readout       | SystemVerilog | capture word to code, valid, ready count                                |
| cal_ctrl      | SystemVerilog | binary search toward code 800 in a working register, final nearest-code step, commit |
| model         | SystemVerilog | real-number model of ring, regulator (with its slew) and front end      |

The ring is parked between conversions. After the stop edge freezes it, the sense amplifiers read
the frozen phase, and park then drives every node to the start pattern through weak devices until
the next hit. A frozen ring on floating nodes creeps forward by leakage, by some 0.3 V/us on a node
at 85 C and fast process, so its phase cannot be carried over to the next conversion. The start
pattern is n_k = k mod 2 with the wavefront at n0, one state of the fundamental mode, so every
conversion starts in that mode from phase 0.

The dummy ring is a second mgro_core with the same loads. Its enable is the main enable inverted,
and it is parked while the main ring runs, so the load changes hands at the hit and again at the
stop edge and the regulator sees the same current at every instant. Both rings are parked while
the switched logic is held in reset, so after power-down each starts from the park pattern.

The counter counts rising edges of n0 after cnt_ls. A stop can freeze n0 in mid-transition, so the
counter and the latches can disagree by one period. The half bit toggles on the falling edge of n0,
half a period away, and near the rising edge of n0 the readout uses it to correct the count. With
R the corrected count and phi the phase index (1 to 18, where 18 is the park state), the code is
18 (R - 1) + phi. The six coarse bits and the seventh bit from their carry count to 127 periods,
and the carry of the seventh bit sets the sticky overflow bit. The gate records whether the ring
was running when the stop edge came (started). The readout drives valid only when ready and
started are true and overflow is false.

The logic other than the always-on cells runs on vdd_sw, behind a PMOS header that pd turns off.
The always-on cells are the pd gates of stop and cal_start, the code register (six flip-flops),
the two-flip-flop reset hold, the isolation gates and the output clamps. The pd gate of stop is a
plain AND with not-pd, so a pd released while stop is high makes one early gated edge; the ready
count below allows for it. The reset hold is cleared by pd or rst_n at once and
releases the switched logic (rst_sw_n) on the second gated stop edge after pd falls, when vdd_sw
has long settled. While rst_sw_n is low the load enable, busy flag and trial code from the
switched logic are forced low, so a flip-flop that wakes in a random state can neither load the
code register nor select a trial code, and the outputs are held low.

The string takes its code (vcode) from a select on the always-on supply: the trial code of the
controller's working register while the controller is busy, else the committed code. pd and
reset select the committed code. The controller commits only when a search ends, so a pd or reset
during a search leaves the last committed code. The register resets to code 32, the middle of the
range. The stop and cal_start inputs are gated by pd at the input, so a running system clock toggles
nothing in power-down.

The controller accepts cal_en only while ready is high, so the first trial is never read on a
ring supply that is still settling after wake-up. It receives the code, started and overflow of
every conversion. A started conversion
with overflow counts as above 800, so a trial code that makes the ring far too fast lowers the
supply. A conversion that was not started is repeated, and after eight such conversions the
search is abandoned with the committed code kept and a failure flag set. The controller loads the
register on one stop edge and drops busy on the same or a later edge, so vcode never returns to
the old code, and raises cal_done six periods after that. Conversions during a search are not
flagged valid. rst_n is a power-on reset and clears the register to 32; pd never clears it, so a
system must not pulse rst_n on wake-up.

## 4 Conversion sequence

A conversion runs as follows. Times are after the stop edge unless stated.

| Step      | Time           | Action                                                              |
|-----------|----------------|---------------------------------------------------------------------|
| armed     | before the hit | main ring parked with n0 low, dummy ring running, counter at zero   |
| start     | hit edge       | run set: main enable high and park low, dummy enable low and dummy parked |
| freeze    | 0              | stopped set: main enable low, all stages tri-stated at once, dummy enable high; started records run |
| strobe    | 1 ns           | sense amplifiers resolve the frozen nodes                           |
| capture   | 3 ns           | the readout stores latch outputs, count, half bit, overflow and started |
| re-park   | 4 ns           | run cleared: main park high, counter, half bit and overflow cleared until rearm |
| rearm     | 6 ns           | stopped cleared, strobe low, counter released, a hit is accepted again |

The times in the table are the plan. The taps after the stop edge are kit RC sections between
sg13g2 inverters, each ANDed with stopped so that all end together when stopped clears, and they
spread with process and temperature. The counter must have finished rippling before capture (its
seven bits take 1.8 ns at ss, 1.08 V, -20 C after the last n0 edge), and park must have settled
before rearm. The dead time must stay at or below 6.66 ns at every corner, so that with the stop
clock at 15.4 MHz within 2 % (63.66 ns to 66.26 ns) an interval of 57 ns is always accepted. The
longest accepted interval is about 60.3 ns, which is 1205 codes at 50 ps and 1255 at the 48 ps
that the lsb row accepts, well inside the 2287 valid codes. A hit in the dead time is ignored. The
counter is cleared from re-park to rearm, while the parked ring holds n0 low, so no reset is
released at the hit and the first n0 edge cannot race it.

## 5 Budgets

The LSB after calibration must be within 4 % of 50 ps. The search ends by converting at the two
codes that bracket 800 and keeping the nearer one. The budget is shared as follows.

| Contribution                                        | Budget |
|-----------------------------------------------------|--------|
| code step, the search ending on the nearest code    | 0.75 % |
| quantization of the 40 ns conversion (one code)     | 0.13 % |
| start and stop path offset, at most 200 ps          | 0.5 %  |
| model against extracted core                        | 1.5 %  |
| regulator offset and line regulation                | 0.5 %  |
| margin                                              | 0.6 %  |

Each of the eight intervals must lie within 1.5 LSB of the line through the first and last codes.
Quantization of three codes can take up to 1.0 LSB, so the circuit has 0.5 LSB. The vring step at
the hit and at the stop edge is held under 0.5 mV (0.2 LSB), unequal phase widths under 0.2 LSB and
coupling from the discriminator and counter under 0.1 LSB.

Code 0 gives about 0.60 V and code 63 at most 0.95 V at vdd 1.08 V. The string is graded so that
every step moves the LSB by 0.5 % to 1.5 % at every corner. The calibrated code must fall within 6
to 57 at each corner. The loop must keep 60 degrees of phase margin with the ring load at half and
twice its nominal value, where the load is an rppd resistor that draws the running ring's current
at that corner, and with the parked load alone. vring falls only as fast as the ring load
discharges the decap, and the regulator step from code 63 to 0 settles to 1 mV only after
1.7 us at slow_cold. So the controller waits 6 stop periods after a trial code above the last one
and 28 stop periods after one below it, and the model's regulator carries that slew.

Power must stay under 3 mW at the typical corner with the ring running. The planned split is fe
0.5 mW, disc 0.4 mW, reg with the ring 0.4 mW, cnt_ls and counter 0.2 mW, latches, gate and logic
0.1 mW and bias 0.1 mW, for 1.7 mW.

Power-down current must stay under 2 uA at 85 C, fast process, 1.32 V. The kit has no Liberty at
that corner, so the budget comes from transistor-level runs: the always-on cells 0.3 uA, the
vdd_sw header and the pass device 0.6 uA, the rest of the analog 0.5 uA, and margin 0.6 uA. The
logic's flow places fill cells only, never decap cells. In pd the ibias input is opened by a series switch (so the chip's bias current does not flow),
fe, disc and its string, the OTA and the switched supply are off, the pass gate is pulled to vdd
and vring is discharged.

Wake-up must end within 1 us. The switched logic leaves reset on the second gated stop edge, and
the gate ignores that edge, so the readout counts captures from the third. It raises ready on its
5th capture, the 7th gated edge. A pd released while stop is high makes an early gated edge at the
release, so the 7th gated edge falls between 5.5 T_min = 350 ns and 6.5 T_max = 431 ns after pd
falls. vring and the front end's bias must therefore settle within 350 ns at every corner, and the
regulator is sized to settle within 1 % in 300 ns. The first valid code is that of the conversion
ending on the 8th gated edge, presented by 7.5 T_max + 10 ns = 507 ns in the late case, a release
just after a falling stop edge.

Each CI run of a deck must finish within 15 minutes on one thread, and the whole CI within
30 minutes on 8 cores. The readout stays in d_cosim, the decoders are switch trees, and only
measured nodes are saved.

## 6 Verification

The corners are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -20 C, resistors and capacitors wcs)
and fast_hot (ff, 1.32 V, 85 C, bcs). The benches and their figures are fixed by the locked limits
and are listed below.

| Bench   | Figure                        | Netlist                  | Row                         |
|---------|-------------------------------|--------------------------|-----------------------------|
| chan    | max_error_lsb                 | whole channel            | linearity_tt, linearity     |
| cal     | lsb_ps, model_error_pct       | model, then extracted core | lsb, model_agreement      |
| density | dnl_lsb, inl_lsb              | model, ring mismatch runs | dnl, inl (8 samples)       |
| offset  | offset_mv                     | disc schematic           | disc_offset (30 samples)    |
| wake    | wake_ns                       | whole channel            | wake                        |
| pd      | idd_ua                        | whole channel            | pd_current                  |
| power   | power_mw                      | whole channel            | power                       |
| loop    | phase_margin_deg              | reg                      | reg_stability               |
| noise   | jitter_ps                     | mgro_core, disc, .noise  | jitter (stretch)            |
| ctrl    | failures                      | cal_ctrl around the model | ctrl_bench                 |
| reset   | unknown_outputs               | cal_ctrl and readout in Icarus | ctrl_reset            |
| flow    | setup_slack_ns, hold_slack_ns, route_violations | stock OpenROAD flow | flow_setup, flow_hold, flow_route |

The density bench sweeps the hit time over the range in steps of LSB/20, about 23 000
conversions a sample, so that counting noise stays well below the 0.5 LSB of the dnl row. The
noise bench gives an estimate: .noise of fe and disc at the switching point turned into time
through the edge slope, and the ring's share from each stage's noise over its slope, summed over
the phases of a 20 ns interval.

The calibration code at each corner comes from a command bench that simulates the blocks at that
corner and runs the controller around the model. Until the model exists, the code at each corner
is set in the bench.

## 7 Layout

The MGRO core is drawn by a Magic Tcl script (layout/mgro_core.tcl), which `make layout` runs in
batch to write build/layout/mgro_core.gds. Device sizes sit in one table at the top of the script
and follow the mgro_stage and mgro_core schematics. The main and dummy rings are two instances of
this one cell.

The nine stages stand in one row in the order 0 5 1 6 2 7 3 8 4, so stage k is placed at 2k mod 9
and every node finds its three loads at the same places counted round the ring. Each stage has its
node tap directly below it, and the enable, park and tap drivers sit at the left end. The nodes run
on nine metal5 tracks above the row, each over the full length of the row and with a vss shield
line on both sides. Four metal4 stubs join a node to its track (the driving stage and the three
loads), and every stub spans the full height of the bus. Every node therefore carries the same
wire, and the only coupling between nodes is that of neighbouring stubs, which repeats with the
ring. The ports n0 to n8 are at the right end of the tracks, where the latches attach at the level
above. The control nets run on metal3 tracks in the gap between the P and N rows of every stage.

LVS compares the layout with the schematic netlist from which `make` strips the estimated wire
capacitors (CW0 to CW8, CEN, CENB, CPARK, CPARKB) into build/lvs/mgro_core.spice, because the
drawn wiring replaces them. The schematic keeps them for the channel benches. The sign-off of the
core (signoff/mgro_core.toml, capacitance only) gives the figures below.

| Figure                                    | Value                             |
|-------------------------------------------|-----------------------------------|
| DRC, kit KLayout deck                     | no violation                      |
| LVS, Magic and netgen                     | 166 devices and 17 ports match    |
| Area                                      | 3279 um2                          |
| Wiring, whole cell                        | 366.8 fF                          |
| Wiring of each node n0 to n8              | 26.77 fF to 26.95 fF              |
| Wiring of en_ring, enb_ring               | 33.7 fF, 36.1 fF                  |
| Wiring of park_ring, parkb_ring           | 45.0 fF, 42.6 fF                  |

The drawn wiring is nine times the 3 fF per node that the schematic estimates, and it slows the
ring. The free-running ring bench (benches/ring_period.sp, outside CI) gave the results below on
the schematic and on the extracted core. The phase is the period over 18.

| Corner    | vring  | Phase, schematic | Phase, extracted | Phase spread, schematic | Phase spread, extracted |
|-----------|--------|------------------|------------------|-------------------------|-------------------------|
| tt        | 0.84 V | 41.3 ps          | 62.9 ps          | 5.5 ps                  | 12.7 ps                 |
| slow_cold | 0.95 V | 42.7 ps          | 66.6 ps          | 20.3 ps                 | 33.4 ps                 |

With 27 fF to ground on every node and the control nets at their extracted values, the schematic
runs at 72.4 ps at tt, slower than the extracted core, because part of the drawn wiring couples to
other nodes and to vring. Interpolating between the two schematic runs, about 20 fF to ground on
every node would give the extracted period at tt. At slow_cold the extracted core stays above
50 ps at the highest ring supply that the regulator gives at 1.08 V, so the lsb row cannot pass
there on the extracted core. The stages must be sized against the extracted load, or the row made
shorter, before the core replaces the schematic in the channel benches.
