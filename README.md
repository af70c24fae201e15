# slicetimer

slicetimer is a one-channel SiPM timing macro for IHP SG13G2, built from sg13_lv devices on a
1.2 V supply (1.08 V to 1.32 V, -20 C to 85 C). It takes the fast output current of an analog
SiPM, discriminates its leading edge and converts the time from the hit to the next stop-clock
edge with a multi-path gated ring oscillator (MGRO) TDC of 50 ps LSB over a 57 ns range. The
ring runs from its own regulated supply, whose six-bit code sets the LSB, and that code is held
in an always-on register through power-down. The macro has a power-down pin and a defined
wake-up.

The whole channel exists at transistor level and converts with the readout logic in
co-simulation. The ring core is drawn (DRC clean, LVS match), and every whole-channel deck
simulates its capacitance extraction; the other blocks are simulated from their schematics. The
calibration controller, the model and the datasheet are not built yet; until the controller
exists, each bench sets the ring-supply code of its corner (40 at tt, 58 at slow_cold, 14 at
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

The table below gives the figures of the CI run of commit eca704b (`make check` on a clean
clone); the run of commit 6deecdc, which bounds the power deck's time-out, gave the same rows.
That run took 33.1 minutes on 8 cores and 205.9 CPU minutes by make check's count of its child
processes, while signoff's own log counts 237.9 minutes of ngspice CPU in 138 decks, the longest
the wake deck at tt with 28.2 minutes. Both miss the limits of 150 CPU minutes, 30 minutes and
20 minutes a deck, and a machine with 2 cores would need about 2 hours (ci_cost in
signoff/pending). Every figure comes from a simulation of
the schematics of the blocks with the extracted ring core, by the benches in benches/, run by
`signoff run signoff/slicetimer.toml`.

| Row                   | Limit            | tt           | slow_cold    | fast_hot     | Bench    |
|-----------------------|------------------|--------------|--------------|--------------|----------|
| linearity             | at most 1.5 LSB  | not measured | not measured | 47.9 (unmet) | chan     |
| range_57ns (valid)    | 1                | not measured | not measured | 1            | chan     |
| disc_offset (sigma)   | at most 3 mV     | 1.40         |              |              | offset   |
| wake                  | at most 1000 ns  | 433.6        | 368.7        | 433.0        | wake     |
| ready_after_settling  | at least 0 ns    | 135.0        | 2.2          | 179.7        | wake     |
| no_false_start        | 0                | 0            | 0            | 1 (unmet)    | wake     |
| pd_current            | at most 2 uA     | 0.11         | 0.07         | 1.30         | pd       |
| power                 | at most 3 mW     | not measured |              |              | power    |
| reg_stability         | at least 60 deg  | 72.9         | 80.1         | 67.9         | loop     |
| reg_settle            | at most 300 ns   | 240.1        | 291.5        | 206.8        | reg_wake |
| reg_step              | at most 389.4 ns | 116.5        | 179.4        | 99.4         | reg_step |
| code_retention        | 0 failures       | 0            | 0            | 0            | retain   |
| phase_top_code        | at most 44 ps    |              | 42.97        |              | phase    |

The chan bench does not convert the short intervals at tt, its operating point fails at
slow_cold, and at fast_hot its codes lie far off their line; before the regulator, the drawn core
and the front end's wake-up were merged, the channel met the linearity row at every corner. The
power deck's operating point did not converge within its time-out. The jitter estimate was not
measured in that run, because the noise deck then held a schematic ring stage that the extracted
core does not contain. It now takes the ring's share from a second extracted core, and its runs
by `signoff sim` at each corner (section 6 of the architecture document) give 51 to 74 ps at
20 ns against the 20 ps of the stretch row. The rows lsb,
model_agreement, dnl and inl wait for the controller and the model. Every one of these is listed
in signoff/pending with its reason. phase_top_code is a row of signoff/mgro_core.toml.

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
