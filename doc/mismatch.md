# slicetimer mismatch figures

Device mismatch is simulated with the kit's mismatch models (mos_tt_mismatch and its slow and
fast counterparts), one fixed seed a run, so every figure below can be made again. A run is one
sample: its draw holds across the steps of a search. Three benches carry the figures.

| Bench         | Configuration             | Netlist                 | Samples in CI                | Rows                                   |
|---------------|---------------------------|-------------------------|------------------------------|----------------------------------------|
| ring_mismatch | signoff/mgro_core.toml    | mgro_core, extracted    | 8 at each of tt, slow_cold, fast_hot | mismatch_phase_spread (stretch) |
| latch_offset  | signoff/slicetimer.toml   | sa_latch, schematic     | 30 at tt                     | latch_offset, latch_offset_swing (stretch) |
| offset        | signoff/slicetimer.toml   | disc, schematic         | 30 at tt                     | disc_offset                            |

## 1 Ring

ring_mismatch runs benches/ring_period.sp once a sample on the extracted core with its nine
latches, cnt_ls and the counter's first stages. Each corner runs at the supply that gives a 50 ps
phase on the core without mismatch (tt 0.7758 V, fast_hot 0.6652 V), and slow_cold at its top
code (0.93 V), so the delays are not recalibrated for each sample. The 18 phase widths are read
in the sixth period after the ring leaves park, where they are within 0.2 ps of a long run. The
run uses a 20 ps time step instead of the deck's 10 ps, which moves a phase width by at most
0.3 ps against a 5 ps step (tt, one sample).

The bench prints these figures under fixed names for the model.

| Figure                       | Meaning                                                             |
|------------------------------|---------------------------------------------------------------------|
| phase1_ps to phase18_ps      | crossings of vring/2 in turn from the rise of n0 (phase m ends at node m mod 9) |
| stage0_ps to stage8_ps       | delay of the stage that drives node nk, the mean of the two phases ending at nk |
| phase_spread_ps              | largest less smallest phase width                                   |
| stage_spread_ps              | largest less smallest stage delay                                   |
| phase_ps, period_ps          | mean phase (period / 18) and period over four periods               |
| vring, ring_ua               | ring supply and the core's current                                  |

The table below gives the spread of the ring over eight seeds a corner (`signoff sim
signoff/mgro_core.toml ring_mismatch -j 2`, extracted). The sigma of the stage delays is taken
for each stage over the samples and pooled over the nine stages. The split is half the difference
between the two phases that end at the same node, as root mean square over nodes and samples.

| Corner    | vring    | Mean phase | Sigma of mean phase | Sigma of a stage delay | Stage spread  | Phase spread  | Rise and fall split |
|-----------|----------|------------|---------------------|------------------------|---------------|---------------|---------------------|
| tt        | 0.7758 V | 50.06 ps   | 0.22 ps             | 2.28 ps                | 5.1 to 10.6 ps  | 28.2 to 55.8 ps | 10.3 ps           |
| slow_cold | 0.93 V   | 43.06 ps   | 0.12 ps             | 1.48 ps                | 3.1 to 6.7 ps   | 7.8 to 22.8 ps  | 4.2 ps            |
| fast_hot  | 0.6652 V | 50.14 ps   | 0.25 ps             | 2.47 ps                | 5.8 to 11.8 ps  | 20.1 to 54.4 ps | 9.5 ps            |

Without mismatch the stage delays spread by about 1 ps, and the phase widths by 13.5 ps (tt),
1.5 ps (slow_cold) and 2.7 ps (fast_hot) in the phase bench. Most of the spread with mismatch is the split between
the rising and the falling crossing of each node, which a latch reading the node against
vring/2 sees in full. The plan allows 0.2 LSB (10 ps) for unequal phase widths. Every sample at
tt and fast_hot and four of eight at slow_cold exceed it, so the stretch row
mismatch_phase_spread is missed. Whether calibration by code density absorbs these widths is
judged by the dnl and inl rows on the model.

## 2 Latch

latch_offset holds one sa_latch on a floating 18 fF node, set and released before the strobe as
in the frozen ring, against ref = vring/2 from the shared divider. The latch's kickback is
therefore part of the offset. A binary search over ref ±100 mV in 10 steps of 0.2 mV moves the
node's source by alter, and each step is a fresh 1.6 ns transient. The ring supply is 0.66 V,
the lowest in use (fast_hot's calibrated code), since the swing is smallest there. A sample
whose offset lies outside ±100 mV prints no offset, so its row fails as not measured.

The table below gives the offset over 30 seeds (`signoff sim signoff/slicetimer.toml
latch_offset -j 2`, schematic, tt, vring 0.66 V).

| Figure                                  | Value             |
|-----------------------------------------|-------------------|
| Offset sigma (row latch_offset)         | 17.9 mV           |
| Mean offset                             | 3.6 mV            |
| Smallest and largest sample             | -28.8 mV, 46.4 mV |
| 3 sigma against the 0.66 V swing        | 8.1 %             |
| Mean ±3 sigma against the swing (row latch_offset_swing) | -7.6 % to 8.7 % |

No budget of the plan covers the latch offset, so both rows are stretch rows without a limit.
An offset moves the rising and the falling crossing that a latch reads in opposite directions,
by the offset over the node's slope.

## 3 make mc

`make mc` runs the three benches with five fixed seeds at tt (`SAMPLES=5` by default). It is
not part of CI. The whole-channel samples of chan are left out, because a sample costs about
40 CPU minutes. They have their own target, `make mc-chan`, which was not run. The table below
gives the results of one run of `make mc`. Its seeds are the first five of the CI samples, so
these figures are a subset of those in sections 1 and 2.

| Bench         | Command                                                                 | Netlist    | Figure                               | Value           |
|---------------|-------------------------------------------------------------------------|------------|--------------------------------------|-----------------|
| offset        | `signoff sim signoff/slicetimer.toml offset --corner tt --samples 5 -j 2` | schematic  | disc offset sigma                    | 1.05 mV         |
| offset        | same                                                                    | schematic  | smallest and largest sample          | -1.69 mV, 0.96 mV |
| ring_mismatch | `signoff sim signoff/mgro_core.toml ring_mismatch --corner tt --samples 5 -j 2` | extracted | sigma of a stage delay (pooled)  | 2.59 ps         |
| ring_mismatch | same                                                                    | extracted  | stage spread                         | 6.4 to 10.6 ps  |
| ring_mismatch | same                                                                    | extracted  | phase spread                         | 28.2 to 55.8 ps |
| ring_mismatch | same                                                                    | extracted  | sigma of the mean phase              | 0.22 ps         |
| latch_offset  | `signoff sim signoff/slicetimer.toml latch_offset --corner tt --samples 5 -j 2` | schematic | offset sigma                   | 3.7 mV          |

Five samples are too few for a sigma. The first five latch samples happen to lie between
-9.3 mV and -1.1 mV, so their sigma of 3.7 mV is far under the 17.9 mV of 30 samples. The run
took 1 min 20 s on two cores and 2.3 CPU minutes.

## 4 CPU time

The table below gives the ngspice analysis time of the new benches in CI (ring_mismatch from
`signoff run signoff/mgro_core.toml -j 2`, latch_offset from `signoff sim signoff/slicetimer.toml
latch_offset -j 2`), and the CPU time of a whole `signoff sim` of each bench, model loading and
the bench script included.

| Bench         | Corner    | Runs | ngspice  | Whole command |
|---------------|-----------|------|----------|---------------|
| ring_mismatch | tt        | 8    | 52 s     |               |
| ring_mismatch | slow_cold | 8    | 60 s     |               |
| ring_mismatch | fast_hot  | 8    | 53 s     |               |
| ring_mismatch | all       | 24   | 2.7 min  | 3.7 min       |
| latch_offset  | tt        | 30   | 0.5 min  | 0.6 min       |

Together they add about 4.3 CPU minutes to CI. The phase bench got cheaper at the same time,
since its deck now ends at 8 ns instead of 40 ns. Its six runs took 60 s of ngspice time in the
same sign-off run (tt 32 s, slow_cold 10 s, fast_hot 19 s), against about 4.4 min before (130 s
measured at tt, the other corners estimated at 1.1 s a simulated ns). The net cost to CI is
therefore about 1 CPU minute.
