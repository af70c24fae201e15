# slicetimer

slicetimer is a one-channel SiPM timing macro for IHP SG13G2, built from sg13_lv devices on a
1.2 V supply (1.08 V to 1.32 V, -20 C to 85 C). It takes the fast output current of an analog
SiPM, discriminates its leading edge and converts the time from the hit to the next stop-clock
edge with a multi-path gated ring oscillator (MGRO) TDC of 50 ps LSB over a 57 ns range. The
ring runs from its own regulated supply, whose six-bit code sets the LSB, and that code is held
in an always-on register through power-down. A calibration holds for the temperature and supply
at which it ran, so a change of either needs a new calibration. The macro has a power-down pin and a defined
wake-up.

The whole channel exists at transistor level and converts with the readout logic in
co-simulation. The ring core is drawn (DRC clean, LVS match), and every whole-channel deck
simulates its capacitance extraction; the other blocks are simulated from their schematics. The
calibration controller, the model and the datasheet are not built yet; until the controller
exists, each bench sets the ring-supply code of its corner (41 at tt, 59 at slow_cold, 15 at
fast_hot). Everything not met or not built is listed in signoff/pending.

## 1 Block diagram

The signal flow is shown below. Leaf cells are xschem schematics (xschem/), the levels above are
hand-written SPICE (spice/), and the logic is SystemVerilog (rtl/).

```
 sipm_in --> fe --> disc --hit--+            thr[4:0] --> disc
 cal_start --(pd gate)----------+
 stop -------(pd gate)----------+--> gate --en, park--> mgro_core (main)  mgro_core (dummy)
                                      |                     | n0..n8
 vref --> reg (OTA, pass, string) --vring-------------------+-------------------+
            ^ vcode[5:0]                                    +--> sa_latch x9 --+
   vcode select <-- code register (always on)               +--> cnt_ls --> counter
            ^ trial code, busy                                                 |
 cal_ctrl <-+-- code, started, overflow <-- readout <-- capture word ----------+
```

## 2 Results

The table below gives the figures of the CI run of commit c7d3368 (`.ci/run` on a clean clone
with an empty HOME), which the runs of commits 6f41e56 and 8b53e58 repeated to the last digit.
The run of commit 8b53e58 took 27.5 minutes on 8 cores and 206.4 CPU minutes by make check's
count of its child processes, while signoff's own log counts 247.8 minutes of ngspice CPU in 152
decks, the longest the wake deck at fast_hot with 19.2 minutes. The wall time and the longest
deck are within the limits of 30 and 20 minutes; the CPU time misses the limit of 150 minutes,
and a machine with 2 cores would need about 2 hours (ci_cost in signoff/pending). Every figure
comes from a simulation of the schematics of the blocks with the extracted ring core, by the
benches in benches/, run by `signoff run signoff/slicetimer.toml`; phase_top_code is a row of
signoff/mgro_core.toml.

| Row                   | Limit            | tt           | slow_cold    | fast_hot     | Bench    |
|-----------------------|------------------|--------------|--------------|--------------|----------|
| linearity             | at most 1.5 LSB  | 1.29         | 1.21         | 1.00         | chan     |
| LSB at the corner code| (50 ps after cal)| 51.23 ps     | 51.39 ps     | 50.85 ps     | chan     |
| range_57ns (valid)    | 1                | 1            | 1            | 1            | chan     |
| disc_offset (sigma)   | at most 3 mV     | 1.40         |              |              | offset   |
| wake                  | at most 1000 ns  | 499.9        | 501.3        | 499.2        | wake     |
| ready_after_settling  | at least 0 ns    | 201.3        | 135.0        | 246.0        | wake     |
| ready_edge            | 7                | 7            | 7            | 7            | wake     |
| no_false_start        | 0                | 0            | 0            | 0            | wake     |
| pd_current            | at most 2 uA     | 0.11         | 0.07         | 1.30         | pd       |
| power                 | at most 3 mW     | 2.05         |              |              | power    |
| reg_stability         | at least 60 deg  | 72.9         | 80.1         | 67.9         | loop     |
| reg_settle            | at most 300 ns   | 240.0        | 291.4        | 206.7        | reg_wake |
| reg_step              | at most 389.4 ns | 116.1        | 179.1        | 99.1         | reg_step |
| code_retention        | 0 failures       | 0            | 0            | 0            | retain   |
| jitter (stretch)      | at most 20 ps    | 54.4 (unmet) | 51.4 (unmet) | 73.9 (unmet) | noise    |
| phase_top_code        | at most 44 ps    |              | 42.95        |              | phase    |

Until the controller exists, the LSB is that of the corner's fixed code, not a calibrated one.
The jitter is an estimate from .noise, most of it from the front end's bias of vg. The rows lsb,
model_agreement, dnl, inl and the controller's rows wait for the controller and the model. Both
configurations end SIGNOFF OPEN, with every open row listed in signoff/pending with its reason.

## 3 Use

On a machine with the tools of section 4, the channel is simulated at the typical corner by

    make sim

which builds the netlists and the readout, runs the whole channel at transistor level and prints
the code of each conversion (CORNER=slow_cold or CORNER=fast_hot selects another corner). The
drawn ring core is built and checked by

    make layout
    make drc lvs pex

which write build/layout/mgro_core.gds and run `signoff run signoff/mgro_core.toml` on its DRC,
LVS and extraction (section 7 of the architecture document). `make layout-picture` redraws
doc/mgro_core_layout.png. The tests pass with

    make check

which runs the unit tests of the measurement code, the logic testbenches in Icarus, then
`signoff run` on every configuration in signoff/, prints signoff/pending and ends with the CPU
time of all simulations and the wall time. `.ci/run` installs the Debian packages that the project
uses and calls `make check`.

## 4 Tools

The project needs the following tools on the machine.

| Tool             | Use                                                              |
|------------------|------------------------------------------------------------------|
| signoff          | the project's sign-off; only SIGNOFF PASS, its last line, is signed off |
| ngspice 45       | every bench, with d_cosim for the readout                        |
| xschem           | netlists of the leaf cells                                       |
| Magic            | layout of the ring core and its extraction                       |
| KLayout          | DRC with the kit's deck, picture of the layout                   |
| netgen           | LVS                                                              |
| Icarus Verilog   | the readout in d_cosim and the logic testbenches                 |
| Python 3         | measurement scripts and schematic generators                     |
| IHP SG13G2 PDK   | under PDK_ROOT (ihp-sg13g2)                                      |

Every package that the specification names is served on this machine.
