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
                  ^      ^               ^      ^                   ^         |       ^   ^   ^   ^
                  |      |               |      |                   |         +-> DEC |   |   |   |
                 PH1    PH2            PH1E   NBIAS               STROBE             PH1  |   |  RST_N
                  |      |               |      |                   |                 |   |   |
 CLK (1 MHz) -+-> bor_clockgen ----------+------|-------------------+-----------------+   |   |
              |                                 |                                         |   |
              |                              bor_bias ---------------------------- BIAS_OK   |
              |                                                                               |
              +-> bor_clockwatch ------------------------------------------------------ CLK_OK
```
The trip point is where the step on the top plates changes sign,
VDD = VREF x Cb/Ca = 0.500 V x 54/25 = 1.080 V, whatever the unit capacitance, its corner or its
temperature. The preamplifier stores its own offset on the top plates in PH1, so its offset
reaches the rail divided by (A+1) and by the rail gain of the divider (about 0.52).

## Using the monitor

CLK must run at 1 MHz whenever the rail is above 0.90 V. CLK and RST_N swing between VSS and the
monitored rail. VREF is 0.500 V through a source impedance of up to 10 kohm. RST_N low asserts
BOR and clears the count, and the first release follows eight high decisions after it.

The chip's clock source sits on the same rail, so the clock may stop in the very brown-out the
monitor must catch. The counter only moves on PH1 edges, so a clock watchdog (bor_clockwatch)
times each half period of CLK. When CLK stops high, low or near half the rail for 2.5 to 10 us
(5 us at typical), CLK_OK falls, which asserts BOR and clears the count like RST_N. The first
clock edge brings CLK_OK back within 30 ns, and BOR is released after eight high decisions.
The watchdog needs no bias current, so a clock that stops at power-up keeps BOR asserted.

## Results

All figures below come from the CI run of commit 107d17b in a fresh clone on this machine
(`bash .ci/run` with an empty HOME, 2026-12-23, 8 cores), which ended SIGNOFF PASS in every
configuration. Mismatch rows use 40 fixed-seed samples at each listed corner. The other rows,
and the block rows in the next section, run without mismatch.

The view column says what each figure was simulated on. signoff prints "on the schematic" for
every transistor row, because some blocks are still schematics.

| View | What ran |
| --- | --- |
| blocks extracted | divider, preamplifier and latch each from its own capacitance extraction, joined by ideal nodes in `bor_core`; bias, clock generator and watchdog as schematics |
| counter as cells | the deglitch counter as the kit's cell netlists from the synthesised netlist |
| counter as RTL | the counter's RTL in ngspice's event-driven simulator (d_cosim on Icarus) behind kit cells at its pins |
| schematic | the block alone as its schematic |
| model | `baftrip/model.py` with parameters from block simulations of the blocks extracted |

The core is not drawn as one cell yet, so the wiring between the blocks is in no figure.

| Row | Limit | Figure | Worst corner | View |
| --- | --- | --- | --- | --- |
| trip_spread, falling trip at 3 sigma | 1.060 to 1.100 V | 1.0715 to 1.0858 V | ff_hot | blocks extracted, no counter |
| trip_spread_stretch | 1.070 to 1.090 V | 1.0715 to 1.0858 V, met | ff_hot | blocks extracted, no counter |
| step_assert, 1.20 V to 0.90 V, 40 samples | at most 3 clocks | 2.279 to 2.291 clocks | ss_cold | blocks extracted, counter as RTL |
| ramp_release, 100 us ramps | at least 1.05 V | 1.1026 V | ff_hot | blocks extracted, counter as cells |
| ramp_release, 10 us ramps | at least 1.05 V | 1.1999 V | tt | blocks extracted, counter as cells |
| model_ramp_release, 1 ms ramps | at least 1.05 V | 1.0722 V | ff_hot | model |
| fall_delay at 15 mV/us, from the run's own static trip | at most 4 us | 1.703 us | ss_cold | blocks extracted, counter as RTL |
| supply_current | at most 10 uA | 8.50 uA | tt | blocks extracted, counter as cells |
| model_agreement, model minus transistors | within 3 mV | +0.15 mV | tt | model against blocks extracted |
| function_tt, function | 0 wrong states | 0 | every corner | blocks extracted, counter as cells |
| autozero_phase_margin | at least 60 deg | 101.8 deg | tt | divider and preamplifier extracted, bias schematic |
| bias_startup | at most 5 us | 0.475 us | ss_cold | schematic |
| noise, estimate from .noise | at most 1 mV | 0.511 mV, met | ff_hot | divider, preamplifier and latch extracted, bias schematic |
| logic_bench, logic_reset | 0 mismatches, 0 unknowns | 0, 0 | | RTL and gates in Icarus |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | 0, 989.1 ns, 0.09 ns | slow and fast Liberty, 5% derate | OpenROAD flow |
| clock_loss_assert (project row) | at most 10 us | 8.43 us | ss_cold | blocks extracted, counter as RTL |
| clock_loss_release (project row) | 0 errors | 0 | every corner | blocks extracted, counter as RTL |
| clock_timeout_min, clock_timeout_max (project rows) | 2.5 to 10 us | 2.888 to 8.647 us | ff_hot and ss_cold at 0.90 V | schematic |
| clock_recovery (project row) | at most 30 ns | 6.3 ns | ss_cold at 0.90 V | schematic |
| clock_false_fires (project row) | 0 | 0 | every corner | schematic |

The trip point averages 1.0795 V at tt, 1.0793 V at ss_cold and 1.0785 V at ff_hot, with a
sigma of 2.11, 1.79 and 2.35 mV. It is found by bisection of a held rail to a 1 mV bracket, and
on three samples at each corner it agrees with the old 1 mV/us ramp within that resolution (see
the trip-bisection note). These are new mismatch draws: the watchdog's devices now sit in
`bor_core` ahead of the divider and take part in the draw, so each seed reaches the analog blocks
with other values. The run of bf47e77, before the watchdog, gave 1.0732 to 1.0853 V with sigmas
of 1.6 to 2.0 mV, and the difference is within what 40 samples can tell apart.

The step bench starts with the counter released and steps at 1.905 us, the worst phase of a
sweep over one clock at ss_cold (see the step-phase note). The kit-cell counter from reset gives
the same figure within 0.0006 clocks on the first four samples (`make step-compare`, recorded in
the event-driven counter note). The 100 us ramps release while the rail is still rising, so they
show the kit-cell counter leaving reset and releasing on a ramp at every corner. The 10 us ramps
release after the ramp has reached 1.20 V. The fall bench times its delay from the static trip
point that the same run finds first.

With CLK stopped low and then high while the rail falls to 0.90 V, BOR asserts 2.62, 4.76 and
8.43 us after the last edge at ff_hot, tt and ss_cold, and after each restart it is released on
exactly the eighth high decision. The watchdog alone times out in 2.89 to 8.65 us for CLK stopped
high, low or at half the rail at 0.90 and 1.32 V, comes back within 6.3 ns of the first edge,
and adds 0.23 uA to the supply at tt (clock-watchdog note).

The four planted circuit faults fail their rows: a bias resistor a tenth as long raises the
supply current, a counter that releases after seven high decisions fails its testbench, CaP
built with 27 units lowers the model's lowest release on 1 ms ramps below 1.05 V, and a watchdog
whose timer resistor returns to VSS never fires, so its timeout reads as the whole 14.5 us
stop. The layout fault fails LVS in the divider's own configuration.

### The model against the transistors

The model (`baftrip/model.py`, see the model note) builds its nominal trip from block terms
alone (the extracted Cb/Ca and its couplings, the VREF leakage, and the preamplifier, latch and
charge-injection terms measured on their blocks) and runs 10,000 dies a corner. Each model
figure below stands beside the transistor figure it compares with, both from the CI run named
above.

| Figure | Corner | Model | Transistors |
| --- | --- | --- | --- |
| Trip point without mismatch | tt | 1.08004 V | 1.07989 V (bisection of the core, 0.19 mV bracket) |
| Trip point without mismatch | ss_cold | 1.08006 V | 1.08009 V |
| Trip point without mismatch | ff_hot | 1.07916 V | 1.07895 V |
| Trip sigma | tt, ss_cold, ff_hot | 1.95, 1.77, 2.16 mV | 2.11, 1.79, 2.35 mV (40 samples) |
| Trip at minus and plus 3 sigma | ff_hot | 1.0727 to 1.0857 V | 1.0715 to 1.0855 V |
| Lowest release, rising ramp | ff_hot | 1.0722 V on 1 ms ramps | 1.1026 V on 100 us ramps |
| Noise at the rail | ff_hot | 0.52 mV (storage 0.26, preamplifier 0.43, latch 0.13) | 0.511 mV, the noise row's estimate |

The model's nominal trip lies 0.15 mV above the core's bisection at tt, the locked agreement
row, and within 0.21 mV at the other corners. Its sigma is a little below the 40 samples' at
each corner, which is within the spread of a 40-sample estimate. Its lowest release over
10,000 dies on a 1 ms ramp lies 22 mV or more above the specification's 1.05 V. On the 100 us
ramps the transistors release near 1.103 V, because the rail climbs 24 mV during the eight high
decisions that release needs. On a 1 ms ramp it climbs only 2.4 mV in that time. scipy's
Clopper-Pearson bound puts the yield above 99.97% at 95% confidence at every corner, which is
all that 10,000 dies can show. The normal fit to the dies puts under 1e-12 ppm outside 1.060 to
1.100 V.

The counter goes through the kit's stock OpenROAD flow (`make flow`) on a 110 x 110 um die, and
the flow's own reports give no violation and the slacks above (see the counter-flow note). The
datasheet (`doc/datasheet.md`) gives the figures for integration, with its plots.

`signoff/pending` holds no row that signoff judges. It lists the parts of the plan not built yet
(the core drawn as one cell, the layouts of the bias, clock generator and watchdog, the macro and
the selectable threshold with its fault). The design review keeps open row 16, because the sign-off's CPU
time depends on the machine (see Simulation cost), and rows 20 to 22, 30 and 33, which wait for
the core to be drawn as one cell.

## Layout

The divider, preamplifier and latch are drawn by `layout/bor_layout.py` from the kit's PCells.
Each has its own sign-off configuration (`signoff/divider.toml`, `preamp.toml`, `latch.toml`)
with the three corners, zero DRC errors, an LVS match, a capacitance-only extraction and one row
on the extracted block alone, run without mismatch. The monitor's benches simulate the same
extractions. Two rule groups were not run on any block: antenna rules, which signoff's DRC does not
check, and density rules, which it applies only to a cell marked as a finished tile, which no
block is. The bias, clock
generator and watchdog are not drawn yet.

| Block | Area | Own row | Figure at tt, ss_cold, ff_hot |
| --- | --- | --- | --- |
| bor_divider | 7524 um2 | divider_zero, 1.078 to 1.082 V | 1.08009, 1.08010, 1.07916 V |
| bor_preamp | 997 um2 | preamp_gain, at least 6 | 7.47, 7.62, 6.76 |
| bor_latch | 423 um2 | latch_decision, at most 40 ns | 2.45, 6.62, 2.02 ns |

The divider's 158 units form alternating XP and XN rows inside a ring of dummies. Every XN unit
is the point reflection of an XP unit through the array's centre, and every bank is spread over
the whole array. The top plates run on TopMetal1 over their own rows and couple to no clock
line, VDD or VREF in the extraction. Cb/Ca reads 2.1600 on XP and 2.1604 on XN after extraction
(2.16 drawn), and the extracted zero crossing lies within 0.13 mV of the schematic's. The
preamplifier's four input halves stand in one ABBA column with the tail units beside it, and the
latch is a mirror image about its centre line. The design notes under `doc/notes/` (divider,
preamplifier and latch layout) give the details. The pictures below are made from the built GDS
by `scripts/layout_png.py` (`make pictures`).

| Divider | Preamplifier | Latch |
| --- | --- | --- |
| ![divider](doc/layout-divider.png) | ![preamplifier](doc/layout-preamp.png) | ![latch](doc/layout-latch.png) |

The planted layout fault (one CaP unit's bottom plate drawn onto the CbP net) fails LVS in
`signoff/divider.toml`.

The counter is placed and routed by the flow. Its picture, like the three above, is made by
`make pictures` from the GDS that `make flow` leaves in `build/flow/`.

![routed counter](doc/layout-counter.png)

## Corner crossings

Each block's shortest bench was run once at the eight corner crossings that the specification's
ranges allow beyond the three sign-off corners (`make crossings`). Every block works and every
figure holds there. `doc/crossings.md` has the table and its run.

## Building and testing

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, Yosys with read_slang,
Icarus Verilog and `signoff`, the sign-off command of this machine. `signoff` judges every row
of the specification; only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands in `signoff/pending`, which `make test` prints at the end.

| Command | What it does |
| --- | --- |
| `make` | Synthesises the deglitch counter onto sg13g2_stdcell, writes `build/bor_deglitch.sp` and the counter's released state, and draws the divider, preamplifier and latch into `build/layout/` |
| `make sim` | Finds the trip point of the core at typical by bisection of a held rail and prints each decision as it is made (about 20 CPU s) |
| `make sim-function` | Runs the whole circuit at typical through the function sequence and prints when BOR asserts and releases (about 11 CPU minutes) |
| `make rtl` | Runs the counter's testbench on the RTL and on the synthesised gates in Icarus |
| `make pictures` | Draws the layout pictures in `doc/` from the GDS, the counter's from the flow's |
| `make datasheet` | Makes the datasheet's plots in `doc/` from a sign-off run folder, named by `DATASHEET_RUN_NAME` |
| `make test` | Runs the pytest suite and the whole sign-off: one reference trip run at typical, then `signoff run` on the divider, preamplifier and latch configurations and on `signoff/baftrip.toml`, each under `/usr/bin/time -v`, and prints the CPU time of each |
| `make trip-compare` | Outside CI: the trip point by bisection and by a 1 mV/us ramp on three samples at each corner |
| `make step-phase` | Outside CI: the rail step started anywhere in one clock at ss_cold, for the worst phase |
| `make crossings` | Outside CI: each block's shortest bench at the eight corner crossings, recorded in `doc/crossings.md` |
| `make step-compare` | Outside CI: the step on the first four samples at ss_cold with the event-driven counter released and with the kit-cell counter from reset, compared sample by sample |
| `make divider-coupling` | Outside CI: the extracted divider's zero at typical with each group of its coupling capacitors scaled by -20% and +20%, recorded in the divider layout note |
| `make divider-fill-probe` | Outside CI: Magic's extraction of TopMetal1 strips and of the divider with and without the no-fill markers, recorded in the no-fill marker note |
| `make cosim` | Compiles the deglitch counter for ngspice's d_cosim, as the step, fall and clock-loss benches simulate it (part of `make`) |

`.ci/run` installs GNU time if it is missing and the Python packages of `requirements.txt`, stops
with a message if a tool, the PDK or the OpenROAD flow (`FLOW_HOME`) is missing, and calls
`make test`. The EDA tools (ngspice, Yosys, Icarus Verilog, KLayout, Magic, Netgen) and the
PDK come with the machine image.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `netlist/` | One hand-written SPICE subcircuit for each analog block (bias, clock generator, clock watchdog, divider, preamplifier, latch), plus `bor_core` and `bor_top` |
| `layout/` | The klayout.db script that draws the divider, preamplifier and latch from the kit's PCells |
| `rtl/` | The deglitch counter and its self-checking testbench |
| `bench/` | ngspice testbenches, one for each figure of the specification, the model's block decks, and the counter's event-driven simulation view (`counter_event.inc`, `bor_deglitch_cosim.sv`) |
| `baftrip/` | The measurements that read the benches' waveforms, the counter's released state, and the model with its bench |
| `signoff/` | The sign-off configurations (the monitor and its three drawn blocks), the locked limits and the pending list |
| `sweeps/` | The configuration of the sweeps that run outside CI |
| `tests/` | pytest tests, test inputs (`cases/`) and the planted faults (`faults/`) |
| `doc/` | The datasheet, the design review, the corner crossings, the layout pictures and notes on each design failure met |

## Simulation cost

The CI run of 107d17b spent 129 CPU minutes (7,680 s user and 55 s system from
`/usr/bin/time -v`) in `signoff run signoff/baftrip.toml`, faults, the model and the counter's
flow included, and took 19.4 minutes of wall time on 8 cores. The three block configurations
took under 20 CPU s each, and the whole of `.ci/run` about 21 minutes. The limit is 150 CPU
minutes, so that a CI machine with two cores finishes within its 120 minutes. CI prints these
figures at the end of `make test`, beside one reference trip run at typical (22 CPU s in that
run), so that a run on another machine can be scaled.

| Bench | Runs | CPU minutes | Counter |
| --- | --- | --- | --- |
| trip (core alone) | 120 | 38 | none |
| ramp, 100 us | 3 | 27 | cells |
| function | 3 | 17 | cells |
| step | 40 | 12 | RTL, released start |
| ramp, 10 us | 3 | 6 | cells |
| clock loss | 3 | 6 | RTL, released start |
| model | 3 | 5 | none |
| fall | 3 | 5 | RTL |
| supply | 1 | 3 | cells |
| faults (supply, model, counter testbench, watchdog) | 4 | about 7 | |
| flow, rtl, clockwatch, stability, startup, noise | 19 | about 1 | |

The CPU minutes of each bench are the summed wall times of its runs, one ngspice thread each,
with eight running at once. Against the CI run of bf47e77 (105 CPU minutes), the 100 us ramps
on the kit-cell counter added about 15 minutes, the clock-loss bench 6, the watchdog's rows and
fault under 1, and the watchdog in every whole-circuit run a little to each. The machine still
matters: one trip run took 44 CPU s on the machine of the earlier CI runs of 2c78c90 and
b4fad19, against 20 to 22 s here, and on such a machine this sign-off would need about 260 CPU
minutes. Row 16 of the design review keeps that open (see the simulation-budget note).
