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

The six analog blocks, bor_divider, bor_preamp, bor_latch, bor_clockgen, bor_bias and
bor_clockwatch, are drawn and wired as one cell, bor_core. The counter, bor_deglitch, is
synthesised onto the kit's cells and placed and routed by the kit's flow as a block of its own.

The trip point is where the step on the top plates changes sign,
VDD = VREF x Cb/Ca = 0.500 V x 54/25 = 1.080 V, whatever the unit capacitance, its corner or its
temperature. The preamplifier stores its own offset on the top plates in PH1, so its offset
reaches the rail divided by (A+1) and by the rail gain of the divider (0.47 to 0.50 on the
extracted core).

## Using the monitor

CLK must run at 1 MHz whenever the rail is above 0.90 V. CLK and RST_N swing between VSS and the
monitored rail. VREF is 0.500 V from a resistance of up to 10 kohm with no capacitor on the
pin, or from a buffer that settles within each phase (see the datasheet's application note on
VREF). RST_N low asserts BOR and clears the count, and the first release follows eight high
decisions after it.

The chip's clock source sits on the same rail, so the clock may stop in the very brown-out the
monitor must catch. The counter only moves on PH1 edges, so a clock watchdog (bor_clockwatch)
times each half period of CLK. When CLK stops high, low or near half the rail for 2.5 to 10 us
(5 us at typical), CLK_OK falls, which asserts BOR and clears the count like RST_N. The first
clock edge brings CLK_OK back within 30 ns, and BOR is released after eight high decisions.
The watchdog needs no bias current, so a clock that stops at power-up keeps BOR asserted.

## Results

All figures below come from the CI run of commit 72d9344 in a fresh clone on this machine
(`bash .ci/run` with an empty HOME, 2026-12-23, 8 cores), which ended SIGNOFF PASS in the
monitor's configuration and in every block and core configuration.
Mismatch rows use 40 fixed-seed samples at each listed corner. The other rows, and the block
rows in the next section, run without mismatch.

The view column says what each figure was simulated on. signoff prints "on the schematic" for
the whole-circuit rows, because the counter is simulated from its cell netlist and no layout of
it is extracted; the core in those rows is its extraction.

| View | What ran |
| --- | --- |
| extracted core | `bor_core` from the capacitance extraction of its layout as one cell: the six analog blocks with their wiring and the wiring between them |
| counter as cells | the deglitch counter as the kit's cell netlists from the synthesised netlist |
| counter as RTL | the counter's RTL in ngspice's event-driven simulator (d_cosim on Icarus) behind kit cells at its pins |
| schematic | the block alone as its schematic |
| model | `baftrip/model.py` with parameters from block simulations: the top plates, noise, leakage and rail gain from the extracted core, the preamplifier, latch and clock generator alone as schematics |

| Row | Limit | Figure | Worst corner | View |
| --- | --- | --- | --- | --- |
| trip_spread, falling trip at 3 sigma | 1.060 to 1.100 V | 1.0727 to 1.0857 V | ff_hot | extracted core, no counter |
| trip_spread_stretch | 1.070 to 1.090 V | 1.0727 to 1.0857 V, met | ff_hot | extracted core, no counter |
| step_assert, 1.20 V to 0.90 V, 40 samples | at most 3 clocks | 2.257 to 2.264 clocks | ss_cold | extracted core, counter as RTL |
| ramp_release, 100 us ramps | at least 1.05 V | 1.1027 V | ff_hot | extracted core, counter as cells |
| ramp_release, 10 us ramps | at least 1.05 V | 1.1999 V | ff_hot | extracted core, counter as cells |
| model_ramp_release, 1 ms ramps | at least 1.05 V | 1.0722 V | ff_hot | model |
| fall_delay at 15 mV/us, from the run's own static trip, fall starting half a clock after a CLK rise | at most 4 us | 1.604 us | ss_cold | extracted core, counter as RTL |
| supply_current | at most 10 uA | 9.64 uA | tt | extracted core, counter as cells |
| model_agreement, model minus transistors | within 3 mV | +0.40 mV | tt | model against extracted core |
| function_tt, function | 0 wrong states | 0 | every corner | extracted core, counter as cells |
| autozero_phase_margin | at least 60 deg | 102.2 deg | tt | extracted core |
| bias_startup | at most 5 us | 0.456 us | ss_cold | extracted core |
| noise, estimate from .noise | at most 1 mV | 0.498 mV, met | ff_hot | extracted core; latch term on latch schematics |
| logic_bench, logic_reset | 0 mismatches, 0 unknowns | 0, 0 | | RTL and gates in Icarus |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | 0, 989.1 ns, 0.09 ns | slow and fast Liberty, 5% derate | OpenROAD flow |
| clock_loss_assert (project row) | at most 10 us | 8.54 us | ss_cold | extracted core, counter as RTL |
| clock_loss_release (project row) | 0 errors | 0 | every corner | extracted core, counter as RTL |

The step row is worded on the schematic; it runs on the extracted core, the stricter case. The
trip point averages 1.0800 V at tt, 1.0801 V at ss_cold and 1.0792 V at ff_hot, with a sigma of
1.87, 1.69 and 2.17 mV. It is found by bisection of a held rail to a 1 mV bracket; the samples
lie between 1.0745 and 1.0835 V at tt and ss_cold and between 1.0725 and 1.0835 V at ff_hot. On
the blocks extracted one by one and joined by ideal nodes (CI run of 107d17b) the means were
1.0795, 1.0793 and 1.0785 V with sigmas of 2.11, 1.79 and 2.35 mV. The core's own row puts the
extracted core 0.13 to 0.25 mV below its schematic without mismatch (see Layout).

The step bench starts with the counter released and steps at 1.905 us, the worst phase of a
sweep over one clock at ss_cold (see the step-phase note). The kit-cell counter from reset gave
the same figure within 0.0006 clocks on the first four samples in an earlier run
(`make step-compare`, recorded in the event-driven counter note; not rerun on the extracted
core). The 100 us ramps release while the rail is still rising, so they show the kit-cell
counter leaving reset and releasing on a ramp at every corner. The 10 us ramps release after
the ramp has reached 1.20 V. The fall bench starts the fall half a clock after a CLK rise and
times its delay from the static trip point that the same run finds first. At other phases of
the fall against the clock the delay is up to one clock longer. The supply current rose from
8.50 uA on the blocks extracted one by one to 9.12 uA on the extracted core (make signoff run
of d7c9cbb), and to 9.64 uA once the clock generator's td capacitor grew from 14 by 14 to 14 by
35 um, which it charges every clock.

With CLK stopped low and then high while the rail falls to 0.90 V, BOR asserts 2.66, 4.83 and
8.54 us after the last edge at ff_hot, tt and ss_cold, and after each restart it is released on
exactly the eighth high decision. The watchdog's own rows are in its block configuration (see
Layout).

The four planted circuit faults fail their rows on the extracted core: a bias resistor a tenth
as long raises the supply current, a counter that releases after seven high decisions fails its
testbench, CaP built with 27 units lowers the model's lowest release on 1 ms ramps below
1.05 V, and a watchdog whose timer resistor returns to VSS never fires. The bias, divider and
watchdog faults patch the block's schematic and its layout script alike, so the extracted core
carries them and LVS still matches. The layout fault fails LVS in the divider's own
configuration.

### The model against the transistors

The model (`baftrip/model.py`, see the model note) builds its nominal trip from block terms
alone (the extracted core's Cb/Ca and top-plate couplings, the VREF leakage, and the
preamplifier, latch and charge-injection terms measured on their blocks) and runs 10,000 dies a
corner. Each model figure below stands beside the transistor figure it compares with, both from
the run named above.

| Figure | Corner | Model | Transistors (extracted core) |
| --- | --- | --- | --- |
| Trip point without mismatch | tt | 1.08010 V | 1.07971 V (bisection, 0.19 mV bracket) |
| Trip point without mismatch | ss_cold | 1.08012 V | 1.07971 V |
| Trip point without mismatch | ff_hot | 1.07920 V | 1.07895 V |
| Trip sigma | tt, ss_cold, ff_hot | 1.88, 1.73, 2.07 mV | 1.87, 1.69, 2.17 mV (40 samples) |
| Trip at minus and plus 3 sigma | ff_hot | 1.0730 to 1.0854 V | 1.0727 to 1.0857 V |
| Lowest release, rising ramp | ff_hot | 1.0722 V on 1 ms ramps | 1.1027 V on 100 us ramps |
| Noise at the rail | ff_hot | 0.497 mV (storage 0.26, preamplifier 0.39, latch 0.16) | 0.498 mV, the noise row's estimate |

The model's nominal trip lies 0.40 mV above the core's bisection at tt, the locked agreement
row, and within 0.41 mV at the other corners. Its sigma is within 0.10 mV of the 40 samples' at
each corner, which is within the spread of a 40-sample estimate. Its noise terms come from the
same extraction as the noise row and agree with it within 0.002 mV. Its lowest release over
10,000 dies on a 1 ms ramp lies 22 mV or more above the specification's 1.05 V. On the 100 us
ramps the transistors release near 1.103 V, because the rail climbs 24 mV during the eight high
decisions that release needs. On a 1 ms ramp it climbs only 2.4 mV in that time. scipy's
Clopper-Pearson bound puts the yield above 99.97% at 95% confidence at every corner, which is
all that 10,000 dies can show. The normal fit to the dies puts under 1e-14 ppm outside 1.060 to
1.100 V.

The counter goes through the kit's stock OpenROAD flow (`make flow`) on a 110 x 110 um die, and
the flow's own reports give no violation and the slacks above (see the counter-flow note). The
datasheet (`doc/datasheet.md`) gives the figures for integration, with its plots.

`signoff/pending` holds no row that signoff judges. Its rows are the project's own: the noise estimate's
latch term on latch schematics, fill kept off the top plates (a fault of the tool), the CPU
budget of the sign-off (see Simulation cost), and the parts of the plan not built yet (the
macro with its views, and the selectable threshold with its fault). The design review keeps
open row 16, the CPU budget.

## Layout

Every block is drawn from the kit's PCells by its own klayout.db script under `layout/`
(`bor_divider.py`, `bor_preamp.py`, `bor_latch.py`, `bor_bias.py`, `bor_clockgen.py`,
`bor_clockwatch.py`), and `layout/bor_core.py` draws the core as one cell: it places the six
blocks as the plan's floorplan describes and wires them by fixed paths, with no router.
`layout/common.py` holds the layer table and a few drawing helpers. `make layout` builds every
GDS into `build/layout/`, and `make pictures` draws the pictures below from them.

Each block has its own sign-off configuration of kind analog (`signoff/divider.toml`,
`preamp.toml`, `latch.toml`, `bias.toml`, `clockgen.toml`, `clockwatch.toml`) with the three
corners, zero DRC errors, an LVS match, a capacitance-only extraction and its own rows on the
extracted block alone, run without mismatch. `signoff/core.toml` does the same for the core
drawn as one cell. Two rule groups were not run on any cell: antenna rules, which signoff's DRC
does not check, and density rules, which it applies only to a cell marked as a finished tile,
which no cell is. Figures from the `make signoff` run named under Results, each on the extracted
cell of its row:

| Cell | Area | Own row | Figure at tt, ss_cold, ff_hot |
| --- | --- | --- | --- |
| bor_divider | 6726 um2 | divider_zero, extracted minus schematic zero, within 2 mV | +0.09, +0.08, +0.10 mV |
| bor_preamp | 1109 um2 | preamp_gain, at least 6 | 7.47, 7.62, 6.76 |
| bor_latch | 431 um2 | latch_decision, at most 40 ns | 2.47, 6.68, 2.04 ns |
| bor_bias | 1261 um2 | bias_startup_block, at most 5 us | 0.440, 0.517, 0.360 us |
| bor_clockgen | 2188 um2 | clockgen_td, 60 to 160 ns | 93.9, 128.3, 75.3 ns |
| bor_clockgen | | clockgen_gap, at least 5 ns; clockgen_gap_max, at most 20 ns | 8.09, 17.60, 6.66 ns; largest 17.82 ns |
| bor_clockwatch | 4195 um2 | clock_timeout_min and _max, 2.5 to 10 us | 2.927 to 8.760 us over both rails |
| bor_clockwatch | | clock_recovery, at most 30 ns; clock_false_fires, 0 | 7.39 ns; 0 |
| bor_core | 40,254 um2 | core_trip, extracted minus schematic trip, within 2 mV | -0.25, -0.25, -0.13 mV |

The clock generator's td comes from an rppd resistor into a MIM capacitor. With rhigh it spread
3.0 to 1 over the corners against the window's 2.67 and missed at ss_cold. rppd's corners are
plus and minus 10% with almost no temperature coefficient, and td now spreads 1.71 to 1 (clock
generator timing note).

The divider's 158 units form alternating XP and XN rows inside a ring of dummies at the array
pitch, both of whose plates sit on VSS. Every XN unit is the point reflection of an XP unit
through the array's centre, and every bank is spread over the whole array. The bottom-plate
lines run on Metal3 under a Metal4 VSS grid that fills every row and column gap, so each top
plate couples to the bottom plates only at its own strips' edges, in the bank ratio on both
sides (XP to BAP 8.00, BBP 17.31, BAN 1.77, BBN 3.81 fF). `make divider-coupling` scales each
group of couplings by 20% and records the zero's shift in the divider layout note. The
preamplifier's four input halves stand in one ABBA column with dummy rows at both ends, and
its load resistors have dummies too. The latch is a mirror image about its centre line, with
STROBE entering from the top, away from its inputs.

In the core, XP and XN leave the divider as a mirrored pair over a VSS shield and drop into
the preamplifier's inputs. The preamplifier's outputs run to the latch mirrored about the
axis, each beside a VSS line, and the clocks come down the sides and enter the divider from
the far side of its switches. The core's top plates couple 0.06 fF or less to any clock line
(core layout note). The bias, clock generator and watchdog stand in one row above the latch.
The design notes under `doc/notes/` (one for each block's layout and one for the core's) give
the details. The pictures are made from the built GDS by `scripts/layout_png.py`.

![core](doc/layout-core.png)

| Divider | Preamplifier | Latch |
| --- | --- | --- |
| ![divider](doc/layout-divider.png) | ![preamplifier](doc/layout-preamp.png) | ![latch](doc/layout-latch.png) |

| Bias | Clock generator | Watchdog |
| --- | --- | --- |
| ![bias](doc/layout-bias.png) | ![clock generator](doc/layout-clockgen.png) | ![watchdog](doc/layout-clockwatch.png) |

The planted layout fault (one CaP unit's bottom plate drawn onto the CbP net) fails LVS in
`signoff/divider.toml`. The planted watchdog fault patches the watchdog's schematic and its
layout script, and fails clock_timeout_max in `signoff/clockwatch.toml`.

Fill is not kept off the top plates and the preamplifier's inputs: the kit's no-fill markers
make signoff's extraction drop every edge coupling under them (XP to XN reads 0 fF against
43.5 fF without them), so no cell carries them, and the item stays in `signoff/pending` as a
fault of the tool (no-fill marker note, `make divider-fill-probe`).

The counter is placed and routed by the flow. Its picture is made by `make pictures` from the
GDS that `make flow` leaves in `build/flow/`.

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
| `make` | Synthesises the deglitch counter onto sg13g2_stdcell, writes `build/bor_deglitch.sp` and the counter's released state, compiles the counter for d_cosim, and draws the six blocks and the core into `build/layout/` |
| `make sim` | Finds the trip point of the core at typical by bisection of a held rail and prints each decision as it is made (about 26 CPU s) |
| `make sim-function` | Runs the whole circuit at typical through the function sequence and prints when BOR asserts and releases (about 11 CPU minutes) |
| `make rtl` | Runs the counter's testbench on the RTL and on the synthesised gates in Icarus |
| `make pictures` | Draws the layout pictures in `doc/` from the GDS, the counter's from the flow's |
| `make datasheet` | Makes the datasheet's plots in `doc/` from a sign-off run folder, named by `DATASHEET_RUN_NAME` |
| `make layout` | Draws the six blocks and the core into `build/layout/` from the scripts in `layout/` |
| `make test` | Runs the pytest suite and the whole sign-off: one reference trip run at typical, then `signoff run` on the seven configurations of the drawn cells and on `signoff/baftrip.toml`, each under `/usr/bin/time -v`, and prints the CPU time of each |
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
| `layout/` | One klayout.db script for each block, drawn from the kit's PCells, one for the core's floorplan and wiring, and a small module of shared layer names and helpers |
| `rtl/` | The deglitch counter and its self-checking testbench |
| `bench/` | ngspice testbenches, one for each figure of the specification, the model's block decks, and the counter's event-driven simulation view (`counter_event.inc`, `bor_deglitch_cosim.sv`) |
| `baftrip/` | The measurements that read the benches' waveforms, the counter's released state, and the model with its bench |
| `signoff/` | The sign-off configurations (the monitor, its six drawn blocks and the core), the locked limits and the pending list |
| `sweeps/` | The configuration of the sweeps that run outside CI |
| `tests/` | pytest tests, test inputs (`cases/`) and the planted faults (`faults/`) |
| `doc/` | The datasheet, the design review, the corner crossings, the layout pictures and notes on each design failure met |

## Simulation cost

The CI run of 72d9344 spent 157.8 CPU minutes (9,403 s user and 65 s system from
`/usr/bin/time -v`) in `signoff run signoff/baftrip.toml`, faults, the model and the counter's
flow included, and took 23.1 minutes of wall time on 8 cores. Its reference trip run at typical
took 26.1 CPU s. The seven block and core configurations took 6.7 CPU minutes together, the
core's 3.6 of them. The limit is 150 CPU minutes, so that a CI machine with two cores finishes
within its 120 minutes, and it is missed by 5%: the item stands in `signoff/pending`. The
make signoff runs of 14dc40a and d7c9cbb on the same machine earlier that day took 173.6 and
189.4 CPU minutes beside reference trip runs of 26.4 and 29.6 s, so the machine itself varied
by about 12% within the day. CI prints these figures at the end of `make test`, beside the reference trip run, so that a run on
another machine can be scaled.

| Bench | Runs | CPU minutes (run of d7c9cbb) | Counter |
| --- | --- | --- | --- |
| trip (extracted core alone) | 120 | 54 | none |
| ramp, 100 us | 3 | 41 | cells |
| function | 3 | 25 | cells |
| step | 40 | 15 | RTL, released start |
| ramp, 10 us | 3 | 10 | cells |
| clock loss | 3 | 8 | RTL, released start |
| fall | 3 | 7 | RTL |
| model | 3 | 7 | none |
| supply | 1 | 4 | cells |
| faults, noise, stability, startup, flow, rtl | 18 | about 18 | |

The CPU minutes of each bench are the summed wall times of its runs, one ngspice thread each,
with eight running at once, in the make signoff run of d7c9cbb; the CI run's split was not
summed. Against the CI run of 107d17b (129 CPU minutes, reference trip run 22.2 s), the
extracted core made every bench 20 to 45% dearer in the run of 14dc40a, the trip row most. A
truncation factor of 20 brought the run of cf36f36 to 131.8 CPU minutes, but 2 of its 120 trip
runs stalled, so it was not kept. The simulation-budget note records the four attempts, the
split of each run and the levers not yet tried, and row 16 of the design review keeps the item
open.
