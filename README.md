# Baftrip

Baftrip is a brown-out monitor for the 1.2 V core rail of an image-sensor chip on IHP SG13G2. It
asserts BOR when the rail falls below 1.080 V and holds it down to 0.90 V. The trip point comes
from a capacitor ratio, not from a divider and a trimmed comparator: once per 1 MHz clock a
bottom-plate-sampled capacitive divider weighs the rail against the 0.500 V reference, a
resistor-loaded preamplifier with input offset storage amplifies the difference, a StrongARM
latch decides, and a deglitch counter turns the decisions into BOR. The monitor runs from the
rail it watches and draws no static divider current.

```
                    VREF (0.500 V through 10 kohm)
                      |
 VDD ----------> bor_divider --XP,XN--> bor_preamp --OUTN,OUTP--> bor_latch --DEC--> bor_deglitch --> BOR
                  ^      ^               ^      ^                   ^         |       ^    ^    ^
                  |      |               |      |                   |         +-> DEC |    |    |
                 PH1    PH2            PH1E   NBIAS               STROBE              PH1 BIAS_OK RST_N
                  |      |               |      |                   |                  |    |
 CLK (1 MHz) --> bor_clockgen -----------+------|-------------------+------------------+    |
                                                |                                           |
                                             bor_bias --------------------------------------+
```

The trip point is where the step on the top plates changes sign,
VDD = VREF x Cb/Ca = 0.500 V x 54/25 = 1.080 V, whatever the unit capacitance, its corner or its
temperature. The preamplifier stores its own offset on the top plates in PH1, so its offset
reaches the rail divided by (A+1) and by the rail gain of the divider (about 0.52).

## Results

All figures below come from the CI run of commit 7ef042e in a fresh clone on this machine
(`bash .ci/run`, 2026-12-22, 8 cores), which ended SIGNOFF OPEN. Every transistor figure is
from the schematic netlists (with estimated wire loads), because no block is drawn yet. Mismatch
rows use 40 fixed-seed samples at each listed corner.

| Row | Limit | Figure | Worst corner | Source | Status |
| --- | --- | --- | --- | --- | --- |
| trip_spread, falling trip at 3 sigma | 1.060 to 1.100 V | 1.0734 to 1.0850 V | ff_hot | schematic, 3 x 40 samples | met |
| trip_spread_stretch | 1.070 to 1.090 V | 1.0734 to 1.0850 V | ff_hot | schematic, 3 x 40 samples | met (stretch) |
| step_assert, 1.20 V to 0.90 V | at most 3 clocks | 2.196 clocks | ss_cold | schematic, 40 samples | met |
| ramp_release, 10 us and 100 us ramps | at least 1.05 V | 1.101 V | ff_hot, 100 us | schematic | met |
| fall_delay at 15 mV/us | at most 4 us | 1.93 us | ss_cold | schematic | met |
| supply_current | at most 10 uA | 7.06 uA | tt | schematic | met |
| function_tt | 0 wrong states | 0 | tt | schematic | met |
| function | 0 wrong states | 0 | every corner | schematic | met |
| autozero_phase_margin | at least 60 deg | 103.4 deg | tt | schematic | met |
| bias_startup | at most 5 us | 0.48 us | ss_cold | schematic | met |
| noise, estimate from .noise | at most 1 mV | 0.73 mV | ff_hot | schematic | met (stretch) |
| logic_bench | 0 mismatches | 0 | RTL and gates | Icarus | met |
| logic_reset | 0 unknowns | 0 | RTL and gates | Icarus | met |
| model_ramp_release | at least 1.05 V | none | | model not built | pending |
| model_agreement | within 3 mV | none | | model not built | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | none | | flow not run | pending |

The trip point sits at 1.0799 V (tt), 1.0798 V (ss_cold) and 1.0789 V (ff_hot) on average, with a
sigma of 1.5 to 1.8 mV. The figure is quantised to 1 mV by the 1 mV/us ramp and the 1 MHz clock.
The binding trip and fall rows must hold on the extracted layout, so they stay on the pending
list until the divider, preamplifier and latch are drawn. Both planted faults (a tail ten times
too wide, and a counter that releases after seven high decisions) fail their rows.

`signoff/pending` lists every open item: the model, the counter's OpenROAD flow, the layout of
the three drawn blocks with their configurations, the two faults that wait for the model and
the layout, the corner crossings and the simulation time.

## Building and testing

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, Yosys with read_slang,
Icarus Verilog and `signoff`, the sign-off command of this machine. `signoff` judges every row
of the specification; only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands in `signoff/pending`, which `make test` prints at the end.

| Command | What it does |
| --- | --- |
| `make` | Synthesises the deglitch counter onto sg13g2_stdcell, writes `build/bor_deglitch.sp` and the counter's released state, and draws the divider, preamplifier and latch into `build/layout/` |
| `make sim` | Runs the whole circuit at typical through a rail dip and prints when BOR asserts and releases |
| `make rtl` | Runs the counter's testbench on the RTL and on the synthesised gates in Icarus |
| `make test` | Runs the pytest suite and the whole sign-off: `signoff run` on the divider, preamplifier and latch configurations and on `signoff/baftrip.toml`, each under `/usr/bin/time -v` |
| `make trip-compare` | Outside CI: the trip point by bisection and by a 1 mV/us ramp on three samples at each corner |
| `make step-phase` | Outside CI: the rail step started anywhere in one clock at ss_cold, for the worst phase |
| `make crossings` | Outside CI: each block's shortest bench at the eight corner crossings, recorded in `doc/crossings.md` |

`.ci/run` installs GNU time if it is missing and the Python packages of `requirements.txt`, and
calls `make test`. The EDA tools (ngspice, Yosys, Icarus Verilog, KLayout, Magic, Netgen) and the
PDK come with the machine image.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `netlist/` | One hand-written SPICE subcircuit for each analog block, plus `bor_core` and `bor_top` |
| `layout/` | The klayout.db script that draws the divider, preamplifier and latch from the kit's PCells |
| `rtl/` | The deglitch counter and its self-checking testbench |
| `bench/` | ngspice testbenches, one for each figure of the specification |
| `baftrip/` | The measurements that read the benches' waveforms, and the counter's released state |
| `signoff/` | The sign-off configurations (the monitor and its three drawn blocks), the locked limits and the pending list |
| `sweeps/` | The configuration of the sweeps that run outside CI |
| `tests/` | pytest tests, test inputs (`cases/`) and the planted faults (`faults/`) |
| `doc/` | The design review, the corner crossings, the layout pictures and notes on each design failure met |

## Simulation cost

The same CI run took 47 minutes of wall time on 8 cores, of which the sign-off's benches took
42 and the planted faults 5. That is over the 30-minute aim, and on a 2-core machine the run
would take about three hours. The benches used 317 CPU minutes in all.

| Bench | Runs | CPU minutes | CPU seconds a simulated clock |
| --- | --- | --- | --- |
| trip (core alone) | 120 | 168 | 3.6 on average, 5.1 at tt |
| step (whole circuit) | 40 | 77 | 8.7 |
| ramp | 6 | 34 | 7.7 |
| function | 3 | 25 | 8.3 at tt |
| fall, supply, stability, startup, noise | 13 | 13 | 7.8 to 8.4 |

The plan assumed 0.8 s a clock for the core and 4 s for the whole circuit. The measured cost is
four and two times higher, mostly because every run needs reltol 1e-4, a charge tolerance of
1e-16 C and a 2 ns largest step to give right decisions and counts (see
`doc/notes/simulation-settings.md`). The benches were shortened within their rows: the trip
ramp falls at 5 mV/us from 1.105 V to 1.095 V before the 1 mV/us part, every run stops at its
event, and the whole-circuit benches act at 11 us, after BOR is released at 9.2 us. The budget
still does not close, and this stands on the pending list. The figures are wall times of each
ngspice run, one thread each, with eight running at once.
