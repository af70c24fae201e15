# slicetimer

slicetimer is a one-channel SiPM timing macro for IHP SG13G2, built from sg13_lv devices on a
1.2 V supply (1.08 V to 1.32 V, -20 C to 85 C). It takes the fast output current of an analog
SiPM, discriminates its leading edge and converts the time from the hit to the next stop-clock
edge with a multi-path gated ring oscillator (MGRO) TDC of 50 ps LSB over a 57 ns range. The
ring runs from its own regulated supply, whose six-bit code sets the LSB, and that code is held
in an always-on register through power-down. The macro has a power-down pin and a defined
wake-up.

The whole channel exists at transistor level (schematic, with estimated wire loads) and converts
at all three corners with the readout logic in co-simulation. The ring core is drawn and passes
DRC and LVS, but the channel benches still simulate its schematic. The calibration controller,
the model and the datasheet are not built yet; until the controller exists, each bench sets the
ring-supply code of its corner (41 at tt, 59 at slow_cold, 13 at fast_hot). Everything not met or not built is listed in signoff/pending.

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

The table below gives the figures of the specification's transistor rows from the CI run of
`make check` on a clean clone. Every figure comes from a schematic simulation (no layout is
extracted yet) by the benches in benches/, run by `signoff run signoff/slicetimer.toml`.

| Row                  | Limit            | tt    | slow_cold     | fast_hot | Bench  |
|----------------------|------------------|-------|---------------|----------|--------|
| linearity            | at most 1.5 LSB  | 0.83  | 0.63          | 0.79     | chan   |
| LSB at the set code  | 48 to 52 ps      | 51.17 | 50.96         | 51.39    | chan   |
| range_57ns (valid)   | 1                | 1     | 1             | 1        | chan   |
| disc_offset (sigma)  | at most 3 mV     | 1.50  |               |          | offset |
| wake                 | at most 1000 ns  | 866   | no valid code | 866      | wake   |
| pd_current           | at most 2 uA     | 0.14  | 0.22          | 0.91     | pd     |
| power                | at most 3 mW     | 1.48  |               |          | power  |
| reg_stability        | at least 60 deg  | 65.5  | 74.3          | 64.2     | loop   |
| jitter (stretch)     | at most 20 ps    | 53.9  | 53.9          | 73.0     | noise  |
| code_retention       | 0 failures       | 0     | 0             | 0        | retain |

The LSB is the slope of the line through the first and last chan codes at the code that each
corner's bench sets; the lsb row itself is judged after calibration, which needs the controller
and the model. disc_offset is the sigma of 30 fixed-seed mismatch samples at tt. At slow_cold no
valid code came within the 1 us wake run, so the wake row is unmet there. The jitter figure is an
estimate from .noise of the front end and discriminator; the ring's share is missing. The rows
lsb, model_agreement, dnl and inl are not measured yet.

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

    .ci/run

which installs the Debian packages the project uses and runs `make check`: the unit tests of the
measurement code, the logic testbenches in Icarus, then `signoff run` on every configuration in
signoff/, and prints signoff/pending.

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
