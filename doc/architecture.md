# slicetimer architecture

## 1 Design

slicetimer is a one-channel SiPM timing macro for IHP SG13G2, built from sg13_lv devices on a
1.2 V supply. The fast output current of an analog SiPM enters a common-gate current buffer whose
rppd load turns it into a voltage pulse. A two-stage continuous-time comparator fires on the
leading edge of that pulse against a trimmed threshold. Its output (hit) starts a multi-path gated
ring oscillator (MGRO), and the next rising edge of the stop clock freezes it. Nine
sense-amplifier latches read the frozen ring phase, and a ripple counter holds the number of
completed ring periods. The readout turns both into a 12-bit code of 50 ps LSB. Codes 0 to 2290
are valid, so every interval that the stop clock allows (up to 63.2 ns) is measured.

The ring runs from its own supply vring, made from the reference pin vref by a single-stage OTA
and a PMOS pass device. A 6-bit rppd string in the feedback path sets vring and is the
calibration knob. The calibration controller converts a 40 ns reference interval and
binary-searches the supply code until the conversion reads 800. The committed code sits in a
six-bit register on the always-on supply, so it survives power-down. A calibration holds for the
temperature and supply at which it ran, so a change of either needs a new calibration.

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
| vref        | in        | 0.40 V regulator reference from the chip's reference, 10 kOhm source resistance, which sets the soft start with 4 pF inside reg |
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
| bias          | xschem        | ibias into an NMOS diode, nbias for every mirror, start-up kick, off in pd |
| fe            | xschem        | NMOS common-gate buffer, 0.4 mA, rppd load, input resistance at most 100 ohm, bias boost after pd |
| disc          | xschem        | two-stage comparator, offset sigma at most 2 mV by design, 5-bit rppd threshold string below a replica of the fe baseline, threshold preset, baseline clamp and start mask after pd, all off in pd |
| reg_ota       | xschem        | single-stage OTA, 80 uA, PMOS input pair (common mode 0.40 V)           |
| reg_string    | xschem        | graded 64-tap rsil feedback string of 5 kOhm, tree of tap switches on vcode[5:0], 1 pF from vring to the tap |
| reg           | SPICE         | reg_ota, PMOS pass device, reg_string, gate network, soft start, 235 pF on vring, pd clamp |
| mgro_stage    | xschem        | one multi-path stage: tri-state inverters from three ring nodes, park devices |
| mgro_core     | xschem        | nine stages, equal loads on every node, enable and park trees with skew under 5 ps |
| sa_latch      | xschem        | StrongARM latch with PMOS input, ring node against vring/2, vdd-level output |
| cnt_ls        | xschem        | level shifter from vring to vdd for the counter clock, delay at most 200 ps |
| gate          | SPICE         | sg13g2 cells: pd gating of stop and cal_start (on vdd), run, stopped and started flip-flops, enable and park of both rings, strobe, capture, re-park and rearm taps |
| counter       | SPICE         | sg13g2_dfrbp_1 ripple counter: six coarse bits and a seventh from their carry, a half bit on the falling edge of n0, a sticky overflow bit on the seventh bit's carry |
| always_on     | SPICE         | vdd_sw header, reset hold of the switched logic, isolation, code register, vcode select, output clamps |
| conversion    | SPICE         | gate, two mgro_core instances, sa_latch x9, cnt_ls, counter, vring/2 divider and the wire loads between them |
| slicetimer_ana | SPICE        | the analog channel: bias, fe, disc, reg, conversion and always_on        |
| readout       | SystemVerilog | capture word to code, valid, ready count                                |
| cal_ctrl      | SystemVerilog | binary search toward code 800 in a working register, final nearest-code step, commit |
| model         | SystemVerilog | real-number model of ring, regulator (with its slew) and front end      |

The ring is parked between conversions. After the stop edge freezes it, the sense amplifiers read
the frozen phase, and park then drives every node to the start pattern through its park devices
until the next hit. A frozen ring on floating nodes creeps forward by leakage, by some 0.3 V/us on a node
at 85 C and fast process, so its phase cannot be carried over to the next conversion. The start
pattern (n0 to n8 = 0 1 0 1 0 0 1 0 1) is the state of the fundamental mode as n5 begins to rise,
phase 14, so every conversion starts in that mode. A
static start is not a steady state of the multi-path ring: the three nodes at the wavefront flip
almost together, and the first pulse on the next node is some 25 % short. With the wavefront at n5,
n0 is the fifth node to cross after the start (phase 19) and its first pulse has full width, so the
tap path to the counter sees no short pulse. The readout's code is 18 times the count of n0's rises
plus the phase read by the latches, less the start phase.

The dummy ring is a second mgro_core with the same loads. Its enable is the main enable inverted,
and it is parked while the main ring runs, so the load changes hands at the hit and again at the
stop edge and the regulator sees the same current at every instant. Both rings are parked while
the switched logic is held in reset, so after power-down each starts from the park pattern.

The counter counts rising edges of n0 after cnt_ls. A stop can freeze n0 in mid-transition, so the
counter and the latches can disagree by one period. The half bit toggles on the falling edge of n0,
half a period away, and near the rising edge of n0 the readout uses it to correct the count. With
R the corrected count and phi the phase index (1 to 18), the code is 18 R + phi - 14, so a ring
stopped at its start reads 0 and code 800 at the 40 ns calibration interval means 50 ps. A ring
found behind its start (count 0 and phi under 14) gives a negative code, which reads invalid. The six coarse bits and the seventh bit from their carry count to 127 periods,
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
code register nor select a trial code, and the outputs are held low. The gate's run is the run
flip-flop's output ANDed with rst_sw_n, because while vdd_sw ramps up a flip-flop's output can
follow the supply before its reset, which is made on vdd_sw too, takes hold.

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

The ring-supply regulator is a single-stage OTA with an 80 uA tail that drives the gate of a
40u/0.15u PMOS pass device. The feedback string is 5 kOhm of rsil, 2 um wide and graded in 63
segments, and a tree of 4 um transmission gates picks the tap. A 1 pF capacitor from vring to the
tap carries the loop past the tree. The gate network, 30 kOhm of rppd in series with 2.9 pF to
vdd, limits the amplifier's gain above its zero at 1.8 MHz. The soft start is the reference's own
source resistance (10 kOhm in the benches) on 4 pF at the amplifier's input, reset in power-down,
so after the ramp only a switch stays in series with the reference. vring carries 235 pF. The
string draws 0.12 to 0.19 mA from vring on top of the ring's current. In power-down the gate is
clamped to vdd, vring is discharged and the string and the amplifier carry no current.

The loop is judged at each corner's own code and at codes 0 and 63. The ring is replaced there by
its measured incremental conductance (dI/dV, about 3.7 times I/V) at half and twice its current,
and the parked load is the vring/2 divider alone. Settling is measured with the ring's measured
current against supply as the load. The schematic figures below come from the benches named, one
corner a run. The noise bench runs the extracted ring core, and S is measured on it.

| Figure                                                     | tt       | slow_cold | fast_hot | Bench    |
|------------------------------------------------------------|----------|-----------|----------|----------|
| Own code (benches/corner_code.inc)                         | 40       | 58        | 14       | -        |
| vring at the own code, parked load                         | 0.784 V  | 0.892 V   | 0.665 V  | loop     |
| Ring current at the own code                               | 0.305 mA | 0.324 mA  | 0.273 mA | loop     |
| Ring dI/dV at the own code                                 | 1.60 mS  | 1.49 mS   | 1.52 mS  | loop     |
| Phase margin, worst of codes own, 0 and 63 and three loads | 72.9 deg | 80.1 deg  | 68.6 deg | loop     |
| Settling within 1 % after pd release, own code             | 211 ns   | 270 ns    | 174 ns   | reg_wake |
| Settling within 1 % after pd release, code 63              | 223 ns   | 274 ns    | 190 ns   | reg_wake |
| Settling within 1 mV after an 8-code step, worst           | 95 ns    | 121 ns    | 70 ns    | reg_step |
| vring at code 63 with the ring running                     | 0.926 V  | 0.915 V   | 0.935 V  | reg_wake |
| vring noise from 100 kHz, own code                         | 177 uV   | 147 uV    | 187 uV   | noise    |
| S = d ln(LSB)/d ln(vring), own code                        | 3.03     | 2.94      | 2.59     | noise    |
| Ring-supply jitter at 20 ns                                | 11.5 ps  | 8.6 ps    | 11.7 ps  | noise    |
| Ring-supply jitter at 57 ns                                | 24.6 ps  | 20.4 ps   | 23.6 ps  | noise    |

At tt the regulator draws 0.34 mA of its own from vdd (0.16 mA of it through the string) and
0.64 mA with the ring running at the own code, from an operating point of the schematic with the
ring as its measured conductance, which no bench of the project prints yet. Its vdd pin draws
0.40 uA in power-down at fast_hot (reg_power, power-down part).
At code 63 and slow_cold the pass device is near dropout, and vring sits 10 mV below its value
at the parked load. At tt and fast_hot the ring-supply jitter stays above the 10 ps that the noise budget allows it.
Most of it is the amplifier's noise over the loop's crossover of 7 to 19 MHz. At tt the amplifier
gives 153 uV of the 177 uV, 61 % of that power from its current mirrors and 39 % from its input
pair, while the 10 kOhm reference source on the 4 pF soft-start capacitor adds 54 uV and the tap
tree 66 uV (the noise deck's regulator part alone with the extracted ring's conductance, one .noise
run with each generator's share, tt). Lowering the gate network's gain to narrow the crossover
lost phase margin below 60 deg.

One code step moves the LSB by S times its step in ln(vring), so a step under 1.5 % needs a step in
ln(vring) under 0.0149/S. The corners' codes of 50 ps lie at 0.668 V (fast_hot), 0.780 V (tt) and
0.885 V (slow_cold) on the extracted core (phase bench). The integral of S d ln(vring) over that
window, with S taken linear between the three values of the table above, is 0.80, which is 54
steps of 1.5 %, and with 4 codes to spare at each end 62 of the 63 steps. A string graded to that
integral therefore just fits. A corner's calibrated code can however lie anywhere in the window
under mismatch, and a string graded for the largest S (3.03) everywhere needs 57 steps and 65
with the spare codes, which six bits do not hold. The present string has equal steps of 2 to 2.7 %
(reg_step_size in signoff/pending), and no attempt to narrow the spread of S between the corners
is made yet.

## 4 Conversion sequence

A conversion runs as follows. Times are after the stop edge unless stated.

| Step      | Time at tt     | Action                                                              |
|-----------|----------------|---------------------------------------------------------------------|
| idle      | before the hit | main ring parked with n0 low, dummy ring running, counter at zero   |
| start     | hit edge       | run set: main enable high and park low, dummy enable low and dummy parked |
| freeze    | 0              | stopped set: main enable low, all stages tri-stated at once, dummy enable high; started records run |
| strobe    | 1.0 ns         | sense amplifiers resolve the frozen nodes                           |
| capture   | 2.7 ns         | the readout stores latch outputs, count, half bit, overflow and started |
| re-park   | 3.2 ns         | clear_n low: main park high, run, counter, half bit and overflow cleared until rearm |
| rearm     | 4.0 ns         | stopped cleared, clear_n high, strobe low, counter released, a hit is accepted again |

The taps after the stop edge are kit RC sections between sg13g2 inverters, each ANDed with
stopped so that all end together when stopped clears, and they spread with process and
temperature. The counter must have finished rippling before capture (its seven bits take 1.8 ns
at ss, 1.08 V, -20 C after the last n0 edge). At ss, 1.08 V, -20 C with resistors and capacitors
bcs the channel fails: capture comes before a long carry of the counter has finished, so a
conversion that ends just after one reads invalid or a wrong code flagged valid.

The main ring's park is the NAND of run and clear_n, so it rises with the clear itself rather than
after the run flip-flop's reset. The park devices and their drivers in mgro_core are sized so that
every node is within 10 % of the park pattern 0.9 ns to 1.2 ns after re-park at every corner. The
PMOS park devices see only vring, so park follows the ring's own speed and spreads little, while
the sequence of the RC taps spreads by 1.9 times from fast_hot to slow_cold. The dead time
must stay at or below 6.66 ns at every corner, so that with the stop clock at 15.4 MHz within 2 %
(63.66 ns to 66.26 ns) an interval of 57 ns is always accepted, and park must have settled before
the hit of that interval. The figures below come from the rearm bench, the conversion part of
slicetimer_ana (gate, counter, latches, cnt_ls and both extracted cores) with vring and vdd_sw as
ideal sources at the corner's 50 ps supply (`signoff sim signoff/slicetimer.toml rearm`, one corner
a run, the last column with --at temp=85 at slow_cold). Times are after the stop edge that ends a
50 ns conversion, and the hits come 6.66, 7.0, 7.4 and 8.0 ns after the stop edge of a 40 ns
conversion, with the next stop edge 63.66 ns later.

| Figure                                            | tt       | slow_cold | fast_hot | ss, 1.08 V, 85 C |
|---------------------------------------------------|----------|-----------|----------|------------------|
| capture                                           | 2.70 ns  | 3.99 ns   | 2.09 ns  | 3.75 ns          |
| re-park (park of the main ring rises)             | 3.16 ns  | 4.67 ns   | 2.41 ns  | 4.42 ns          |
| rearm (clear_n rises)                             | 4.00 ns  | 5.93 ns   | 3.05 ns  | 5.63 ns          |
| every node within 10 % of the park pattern        | 4.16 ns  | 5.82 ns   | 3.30 ns  | 5.47 ns          |
| hits taken of the four                            | 4        | 4         | 4        | 4                |
| worst distance of their codes from the line       | 0.67 LSB | 0.63 LSB  | 0.45 LSB | 0.76 LSB         |

The same decks at a 5 ps maximum step and a relative tolerance of 1e-4, run by hand at slow_cold
and at ss, 1.08 V, 85 C, read the four hits within 0.38 LSB and 0.42 LSB of their lines.

At tt and fast_hot the RC taps are faster than park, and rearm comes 0.16 ns and 0.25 ns before
every node is within 10 % of the pattern. A hit in that gap measures an interval longer than the
57 ns range, since it comes at least 2.5 ns before the earliest hit of a 57 ns interval. A hit
0.05 ns after rearm there read the same code as the same interval started 12 ns after the stop
edge (rearm decks run by hand on the extracted core, 20 ns conversion before, tt and fast_hot). Capture
leads the clear by 0.23 ns at fast_hot (0.47 ns at slow_cold), and the counter's outputs move
only after the reset of its flip-flops, so the readout's capture registers must hold within that
time. The longest accepted interval is about 63.2 ns, at the slowest stop clock and fast_hot,
which is 1264 codes at 50 ps and 1317 at the 48 ps that the lsb row accepts, well inside the valid
codes 0 to 2290. A hit in the dead time is ignored. The counter is cleared from re-park to rearm,
while the parked ring holds n0 low, so no reset is released at the hit and the first n0 edge
cannot race it.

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
to 57 at each corner. The loop must keep 60 degrees of phase margin at the corner's own code and at
codes 0 and 63, with the ring at half and twice its current and with the parked load alone. After
a step of 8 codes either way vring must be within 1 mV in 6 stop periods. vring falls only as fast as the ring load
discharges the decap, and the regulator step from code 63 to 0 settles to 1 mV only after
1.7 us at slow_cold. So the controller waits 6 stop periods after a trial code above the last one
and 28 stop periods after one below it, and the model's regulator carries that slew.

Power must stay under 3 mW at the typical corner with the ring running. The planned split is fe
0.5 mW, disc 0.4 mW, reg with the ring 1.0 mW (drawn core and 5 kOhm string), cnt_ls and counter 0.2 mW, latches, gate and logic
0.1 mW and bias 0.1 mW, for 2.3 mW. The power bench measures 2.05 mW at tt on the whole
channel with the extracted core (1.70 mA from vdd and 10.1 uA of bias current at 1.2 V), averaged
over one stop period that holds a 30 ns conversion, with one of the two rings running at every
instant. The 8 ns after the conversion's stop edge (re-park and counter clear) draw more than
the same time after an empty conversion, which adds 42 uA to the average. The readout logic
runs in d_cosim there, so only its output buffers are counted. The same bench gives 1.76 mW at
slow_cold (1.08 V) and 2.32 mW at fast_hot (1.32 V).

Power-down current must stay under 2 uA at 85 C, fast process, 1.32 V. The kit has no Liberty at
that corner, so the budget comes from transistor-level runs: the always-on cells 0.3 uA, the
vdd_sw header and the pass device 0.6 uA, the rest of the analog 0.5 uA, and margin 0.6 uA. The
logic's flow places fill cells only, never decap cells. In pd the ibias input is opened by a series switch (so the chip's bias current does not flow),
fe, disc and its string, the OTA and the switched supply are off, the pass gate is pulled to vdd
and vring is discharged.

Wake-up must end within 1 us. The switched logic leaves reset on the second gated stop edge, and
the gate ignores that edge, so the readout counts captures from the third. It raises ready on its
5th capture, the 7th gated edge. A pd released while stop is high makes an early gated edge at the
release, which the reset hold may or may not count, so ready rises between 5.5 T_min = 350 ns and
6.5 T_max = 431 ns after pd falls. vring and the front end's bias must therefore settle within 350
ns at every corner, and the regulator is sized to settle within 1 % in 300 ns. The first valid code
is that of the conversion ending on the 8th gated edge, presented by 7.5 T_max + 10 ns = 507 ns in
the late case, a release just after a falling stop edge.

The wake deck releases pd 2 ns after a falling stop edge at the slowest stop clock (66.26 ns),
the late case, and puts a 20-photon hit 30 ns before every stop edge. It runs the whole channel
with the extracted core and ends when valid rises. The figures below are times from pd release.
vring counts as settled once it stays within 1 % of its value in a separate run of the armed
channel.

| Figure                                     | tt       | slow_cold | fast_hot |
|--------------------------------------------|----------|-----------|----------|
| vring settled                              | 232.3 ns | 300.1 ns  | 187.0 ns |
| ready rises                                | 433.7 ns | 435.0 ns  | 433.0 ns |
| gated stop edge of ready                   | 7        | 7         | 7        |
| ready after vring settled                  | 201.3 ns | 135.0 ns  | 246.0 ns |
| first valid code (wake time)               | 499.9 ns | 501.3 ns  | 499.2 ns |
| gated stop edge of the first valid code    | 8        | 8         | 8        |
| hit of the first ring start                | 266.2 ns | 332.4 ns  | 266.2 ns |
| ring starts without a hit                  | 0        | 0         | 0        |

In the early case ready rises at 350 ns at the soonest, 50 ns after vring has settled at slow_cold
and 118 ns and 163 ns after it at tt and fast_hot. The early gated edge comes as the reset of the
hold's own flip-flops lifts, since both follow pd through one gate, so the hold can miss it. The
second flip-flop gives the first a whole period to settle, and ready then rises on the 7th full
stop edge, at 6.5 T after release. In the wake deck at slow_cold with the fastest clock (63.66 ns)
and a release 1 ns before stop falls, the hold missed the early edge. ready rose 421.1 ns after
release on the 8th gated edge counting the early one, 121.9 ns after vring settled at 299.3 ns, and
the first valid code came at 484.8 ns with no ring start without a hit (wake.sp with release and
clock changed, run by hand, extracted core). The ready_edge row is judged in the late case, which
has no early edge. Hits before the start mask opens are dropped, so the first conversions after
release are not started and read not valid.

The front end wakes in a fixed sequence after pd falls. A PMOS kick charges nbias until a mirror
unit that watches it carries about a tenth of its current. In fe_wake at slow_cold nbias comes
within 60 mV of its value 12 ns after release, where 10 uA alone took 48 ns. During the boost the
filter resistor of ntail is bypassed, and 15 replicas of the vg and vc bias networks run in
parallel with their own, so vg is within 1 % after 83 to 143 ns. In disc the string top (tap0) is clamped to the fe
output, and a preset joins the threshold node to tap2 until the fe output has settled, because the
threshold string alone would charge its 2 pF through the 32 kOhm replica for 450 ns. The preset
goes to tap2, the threshold of half a photoelectron, and not to the fe output, since a comparator
held at balance toggles and kicks nbias. Other codes settle from tap2 through the tap tree after
the preset, which fe_wake does not show. The start mask holds hit low until its own delay after the clamp has
opened. A latch (armed) sets on the level of the mask's Schmitt output and the comparator's second
stage both low, so it sets as soon as both hold, and it then holds until power-down. A pulse that
is still over the threshold when the mask ends is therefore dropped whole, instead of giving a
late edge cut from its middle, and the next pulse is taken. Every step is timed by a capacitor charged at 2.5 uA from the bias mirror into a Schmitt
trigger, so the delays follow the bias current rather than an RC product and spread by 1.4 times
from fast_hot to slow_cold.

The figures below come from fe_wake (bias, fe and disc with the chip's bias mirror and the SiPM,
schematic, code 2). Times are from pd release. Settled means within one threshold step (2.5 mV)
of the value at 3 us, and the margin is the mask opening minus the later of the two settling
times.

| Figure                                                             | tt      | slow_cold | fast_hot |
|--------------------------------------------------------------------|---------|-----------|----------|
| threshold preset ends                                              | 132 ns  | 166 ns    | 116 ns   |
| boost ends                                                         | 176 ns  | 219 ns    | 155 ns   |
| baseline clamp ends                                                | 201 ns  | 248 ns    | 177 ns   |
| start mask opens                                                   | 264 ns  | 326 ns    | 233 ns   |
| fe output settled                                                  | 201 ns  | 249 ns    | 177 ns   |
| threshold settled                                                  | 132 ns  | 226 ns    | 220 ns   |
| mask margin                                                        | 63 ns   | 78 ns     | 13 ns    |
| fe output above threshold at the mask                              | 5.2 mV  | 8.4 mV    | 5.1 mV   |
| false starts                                                       | 0       | 0         | 0        |
| hits from one photon 5 ns after the mask                           | 1       | 1         | 1        |
| hits from 20 photons over the mask opening and 20 more 50 ns later | 1       | 1         | 1        |
| delay of that hit after the second 20 photons                      | 0.96 ns | 1.06 ns   | 0.97 ns  |

At fast_hot ntail leaves the boost about 0.5 mV above its final value and settles with a time
constant near 300 ns, so the threshold still creeps by some 0.1 mV in 10 ns when the mask opens.
The mask is timed for 13 ns of margin there, because a shift of 0.1 mV moves the settling time by
about 10 ns.

At slow_cold the settled threshold sits 8.2 mV below the fe output (5 mV of code 2 and 3.1 mV of
replica error) against a 14.7 mV single-photon pulse, so a threshold 1.5 mV further off at the
mask loses the first photon there.

Each CI run of a deck must finish within 15 minutes on one thread, and the whole CI within
30 minutes on 8 cores. The readout stays in d_cosim, the decoders are switch trees, and only
measured nodes are saved. The bridges into d_cosim report a level between their two thresholds as
unknown, and Verilog takes both 0 to x and x to 1 as rising edges. The readout's wrapper therefore
keeps the last known level of each input, so that a slow capture edge is counted once.
ngspice cuts trtol to 1 in a deck with XSPICE devices. The chan decks keep that setting, since
trtol 7 moved their codes by up to 7 LSB. The wake deck sets it back to 7, which moved its
figures by 0.12 ns at most at slow_cold and cut its CPU time from 1035 s to 605 s.

chan converts one interval a deck. Each deck brings the channel up through its pins (a reset
pulse, two release edges and one empty conversion) from the ring supply settled in a separate
deck with the dummy ring running. The reset makes the string see the cleared register's code for
1 to 3 ns, and the loop's answer to that lasts longer than the deck, so vring and the zero start
off their settled values by what three short runs of the deck measure at 20 ns, and the hits of
the linearity intervals come at 20 ns or later. The range conversion keeps its hit right after
the empty conversion's dead time, as the longest interval at the fastest stop clock has it. The
deck's operating point without its initial conditions is found once and given to every run as
.nodeset lines, with a 1 TOhm shunt on every node so that KLU can place them.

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
| rearm   | missed, error_lsb             | conversion part, ideal vring | rearm_taken, rearm_linearity |
| power   | power_mw                      | whole channel            | power                       |
| loop    | phase_margin_deg              | reg, ring as dI/dV       | reg_stability               |
| reg_wake | settle_ns                    | reg, ring as I(V)        | reg_settle                  |
| reg_step | step_ns                      | reg, ring as I(V)        | reg_step                    |
| noise   | jitter_ps                     | fe, disc, reg, mgro_core, .noise | jitter (stretch)    |
| ctrl    | failures                      | cal_ctrl around the model | ctrl_bench                 |
| reset   | unknown_outputs               | cal_ctrl and readout in Icarus | ctrl_reset            |
| flow    | setup_slack_ns, hold_slack_ns, route_violations | stock OpenROAD flow | flow_setup, flow_hold, flow_route |

The density bench sweeps the hit time over the range in steps of LSB/20, about 23 000
conversions a sample, so that counting noise stays well below the 0.5 LSB of the dnl row. The
noise bench gives an estimate from .noise, integrated from 100 kHz, as the root sum of three
shares at a 20 ns interval (jitter_ps) and at 57 ns (jitter_57ns_ps). The front end and the
discriminator share is the noise at the comparator's switching point over the slope of a
one-photoelectron edge. It moves the start edge alone, so it is the same at both intervals, and
benches/noise_split.py splits it by block from the noise generators of each device. The ring
supply's share is T S v/V, where v is vring's noise averaged over the interval T and
S = d ln(LSB)/d ln(vring) is measured on the running ring. The ring's own share comes from a second
extracted core whose nine nodes are held at the voltage where a stage carries no current, because
the flat extraction holds no single stage. The noise current into one node, weighted by
sinc^2(f T) and integrated, gives the charge noise over T, which is divided by the node charge
rate of the running ring. The node capacitance is taken from the ring's charge per period, which
includes crowbar current, so the ring's share is an underestimate.

The shares below come from `signoff sim` of the noise bench, one corner a run, with the extracted
ring core and the other blocks as schematics. The ring supply's shares are given in section 3.

| Share                                       | tt       | slow_cold | fast_hot |
|---------------------------------------------|----------|-----------|----------|
| Front end and discriminator (fe_disc)       | 53.2 ps  | 50.6 ps   | 72.9 ps  |
| of which fe                                 | 45.8 ps  | 44.4 ps   | 61.5 ps  |
| of which disc                               | 23.9 ps  | 21.0 ps   | 35.4 ps  |
| of which bias                               | 11.8 ps  | 11.2 ps   | 15.8 ps  |
| of which SiPM model                         | 4.3 ps   | 4.7 ps    | 5.3 ps   |
| Ring at 20 ns                               | 1.3 ps   | 0.5 ps    | 2.4 ps   |
| Ring at 57 ns                               | 2.6 ps   | 1.0 ps    | 5.2 ps   |
| Total at 20 ns (jitter_ps)                  | 54.4 ps  | 51.3 ps   | 73.9 ps  |
| Total at 57 ns (jitter_57ns_ps)             | 58.7 ps  | 54.6 ps   | 76.8 ps  |

The front end dominates, mostly through the chain that biases vg (Mreference, Mpdiode and Mpgate)
and through Rfilter on ntail. The totals miss the 20 ps of the stretch row at every corner.

The calibration code at each corner comes from a command bench that simulates the blocks at that
corner and runs the controller around the model. Until the model exists, the code at each corner
is set in the bench.

## 7 Layout

The MGRO core is drawn by a Magic Tcl script (layout/mgro_core.tcl), which `make layout` runs in
batch to write build/layout/mgro_core.gds. Device sizes sit in one table at the top of the script,
each with its reason, and follow the mgro_stage and mgro_core schematics. The main and dummy rings
are two instances of this one cell. A picture of the layout is kept in doc/mgro_core_layout.png.

### 7.1 Placement and node bus

The nine stages stand in one row, abutted at a pitch of 5.1 um in the order 0 7 5 3 1 8 6 4 2, so
stage k is placed at 4k mod 9 and every node finds its three loads at +2, +3 and +4 places counted
round the ring. Each stage is one diffusion strip a row, with the fingers of the park pair, the
three one-finger input pairs, the two-finger enable pair and the reset pair sharing their contact
columns. Each stage has its node tap directly below it, and the enable, park and tap drivers sit
at the left end.

The nodes run on a bus of nine lanes in the gap between the P and N rows of every stage. Node j
occupies lane (4j - place) mod 9 for the length of one place and steps one lane down at the end
of it, while the node that leaves lane 0 climbs to lane 8. The lanes of even places are on metal5
and those of odd places on metal3, and the steps are metal4 jogs, so that the climbing node crosses
the others on another layer. A ninth set of jogs after the last place gives every node the same
jogs, and the ports n0 to n8 are short metal3 pieces beyond them, where the latches attach at the
level above. The rotation has two results:

- At every place a stage finds its own node in lane 0 and its inputs in1, in3 and in5 in lanes 5,
  6 and 7, so it lands them with a via stack on its own gate or drain, without a stub.
- Every node passes each lane once and has the same wire. Neighbouring lanes hold nodes two phases
  apart (n(k-2), n(k), n(k+2)), which switch the same way, and every node has the node before and
  the node after it beside it over the same length, so their pulls cancel.

A bus of fixed lanes does not have the second property. Its end lanes lack one neighbour, and in a
trial the phases at slow_cold spread from 24 ps to 93 ps (Design failures, section 6). The control
nets of the P gates (vdd, parkb, enb) run on metal2 below the bus and those of the N gates (en,
park, vss) on metal2 above it.

### 7.2 Sign-off figures

LVS compares the layout with the schematic netlist from which `make` strips the estimated wire
capacitors (CW0 to CW8, CEN, CENB, CPARK, CPARKB) into build/lvs/mgro_core.spice, because the
drawn wiring replaces them. The sign-off of the core (`signoff run signoff/mgro_core.toml`,
capacitance-only extraction) gives the figures below.

| Figure                                    | Value                                  |
|-------------------------------------------|----------------------------------------|
| DRC, kit KLayout deck                     | no violation                           |
| LVS, Magic and netgen                     | 166 devices and 17 ports match         |
| Area                                      | 1738 um2                               |
| Wiring, whole cell                        | 302.9 fF                               |
| Wiring of each node n0 to n8              | 25.3 fF to 25.7 fF                     |
| of which to the nodes two phases away     | 13.7 fF to 14.0 fF                     |
| of which to the other nodes               | 2.9 fF to 3.0 fF                       |
| of which to the substrate and vss         | 4.3 fF to 4.6 fF                       |
| Wiring of en_ring, enb_ring               | 26.2 fF, 31.5 fF                       |
| Wiring of park_ring, parkb_ring           | 35.4 fF, 34.5 fF                       |

The schematic's wire loads CW0 to CW8 hold 25.7 fF to vss, the largest node's total. Since more
than half of it couples to nodes that switch the same way, the schematic is slower than the
extracted core.

### 7.3 Sizes and phase

The first sizing of the stage (in1, in3, in5 pull-ups 1.5, 2.1 and 2.7 um, enable 4.7 um) reached
54.0 ps at slow_cold and 0.93 V on this layout. The input pairs, the enable pair and the en and enb
drivers are therefore 1.7 times those sizes, with the input weights 1 : 1.4 : 1.8 kept, because
trials with other weights lost the fundamental mode. The top code gives about 0.93 V at slow_cold,
where the row phase_top_code requires at most 44 ps, so that mismatch and routing keep a margin to
50 ps.

The phase bench (benches/core_phase.py, signoff/mgro_core.toml) runs the free-running ring of
benches/ring_period.sp on the extracted core with its nine latches, cnt_ls and the counter's first
stages. At slow_cold it runs at 0.93 V. At tt and fast_hot it searches the supply of a 50 ps phase,
as calibration would. The table below gives its results on the extracted core (`signoff sim
signoff/mgro_core.toml phase`, one corner a run).

| Corner    | vring    | Phase    | Phase spread | Ring current |
|-----------|----------|----------|--------------|--------------|
| slow_cold | 0.930 V  | 43.64 ps | 1.6 ps       | 643 uA       |
| tt        | 0.780 V  | 50.05 ps | 12.9 ps      | 492 uA       |
| fast_hot  | 0.668 V  | 50.24 ps | 2.4 ps       | 445 uA       |

The first drawn core (one row, 8.2 um stages, nine shielded metal5 tracks and full-height stubs)
ran at 70.3 ps and 360 uA at slow_cold and 0.93 V (Design failures, section 6). The park devices
load every node with their drains, and widening them for a faster park (Design failures, section
3) slowed the ring by 1.6 %. The codes of benches/corner_code.inc are those nearest the supplies
of 50 ps, which the same search puts at 0.885 V at slow_cold (core_phase.py run by hand). The free-running phases spread by
12.9 ps at tt, 0.26 LSB, against the 0.2 LSB that the budget allows for unequal phase widths
(stretch row phase_spread).

The frozen ring was measured at tt and 0.776 V by benches/freeze_sweep.py, which runs
benches/ring_freeze.sp on the extracted core with its first freeze edge moved over 0.2 ns in steps
of LSB/10 and places each node's crossing of vring/2 between two steps. The codes between the
crossings of n6, n7, n8 and n0 are 0.68, 1.34 and 0.66 LSB wide, where the free-running phases are
1.16, 0.88 and 1.10 LSB. A rising node is thus caught about 24 ps later than a falling one, and
neighbouring codes differ by up to 0.68 LSB, against the 0.2 LSB of the budget. The sweep reads the
frozen nodes 0.37 ns to 0.57 ns after the freeze edge. The same sweep at slow_cold (0.878 V) gives
widths of 1.53, 0.48 and 1.54 LSB, a difference of 1.06 LSB, and at fast_hot (0.665 V) 0.62, 1.40
and 0.60 LSB, a difference of 0.80 LSB (runs by hand on the extracted core of CI run c7d3368).
