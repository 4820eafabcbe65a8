# Deglitch counter as event-driven logic

Superseded in part. The 100 us ramps now run the counter as the kit's cells, because the
ramp row is worded on transistors. The event-driven view now serves the step, fall and
clock-loss benches only, and its files moved to the bench side (`bench/counter_event.inc` with
`bor_top_event`, and `bench/bor_deglitch_cosim.sv`). The counter also takes CLK_OK. The last two
sections describe the present state, and the rest is the history of the change.

Every whole-circuit bench simulated the deglitch counter as the kit's standard cells, 208 MOS
that join every Newton iteration. We tried the counter as event-driven logic inside ngspice
instead: XSPICE's d_cosim runs the RTL in Icarus, bridges carry PH1, RST_N, DEC and BIAS_OK in
and BOR out, and real kit cells sit at the pins, so the analog nets see the same loads and BOR
is driven with real edges. A whole-circuit clock then costs 45% as much, and every decision and
BOR edge agreed with the transistor counter.

After a design review of the change (rows 15 to 19 of the design review), the sign-off uses it
in the step bench (started released), the 100 us ramps and the fall bench, as `bor_top_event`.
The function bench, the 10 us ramps and the supply bench keep the counter as the kit's
transistors, so that its cells are shown leaving reset from 0.90 V and working at every corner,
and its current is counted. The sections below describe the prototype of commits a96011c and
cb68260 and its measurements. Its configuration `sweeps/event_counter.toml` and its decks were
folded into the sign-off afterwards, with the changes listed at the end.

## How it is built

In the prototype, `netlist/bor_deglitch_event.sp` held a subcircuit with the counter's name and
ports, so the benches and `bor_top` needed no change. `rtl/bor_deglitch_cosim.sv` wraps the unchanged
`rtl/bor_deglitch.sv` as the d_cosim top, and `make cosim` compiles both with iverilog into
`build/bor_deglitch_cosim.vvp`. The same rule writes `build/bor_deglitch_cosim.model`, the
d_cosim model line with the absolute path of that file.

| Pin | Kit cell at the pin | Liberty input capacitance | Gates on the net in the synthesised counter |
| --- | --- | --- | --- |
| PH1 (clk) | sg13g2_inv_4 | 11.2 fF | four dfrbpq_1 clocks, 11.1 fF |
| RST_N | sg13g2_inv_8 | 22.5 fF | four dfrbpq_1 resets, 20.3 fF |
| DEC | sg13g2_buf_2 | 2.6 fF | one and2_1 input, 2.5 fF |
| BIAS_OK | sg13g2_buf_2 | 2.6 fF | one and2_1 input, 2.5 fF |
| BOR | driven by sg13g2_inv_1 | | inv_1 driver and one o21ai_1 input (3.4 fF) |

Each input cell's output goes to an adc_bridge that compares it with VDD/2 (a VCVS makes the
half rail), so the bridge switches at the same point of the edge anywhere between 0.90 and
1.32 V, where the measurements also time their edges. The counter's output delay is 0.2 ns,
the kit flip-flop's clock-to-Q at typical. A dac_bridge with 100 ps edges drives a B source
scaled by the rail, which drives the inv_1 that drives BOR. BOR misses the 3.4 fF of the o21ai
input that reads it back in the synthesised counter, beside its 50 fF bench load.

The subcircuit has a parameter released (default 0). A bench that sets it to 1 with
`alterparam bor_deglitch released=1` and `reset` starts with BOR released and the count clear,
which the wrapper forces in the logic at time zero, so no `.ic` touches any transistor node.

The prototype's `sweeps/event_counter.toml` included the locked limits, pointed bor_deglitch at
the new subcircuit, included the model file and ran three benches:

| Bench | Deck | Start |
| --- | --- | --- |
| step | bench/step.sp as it was then | reset, release at about 8.2 us, step at 8.905 us |
| step_released | bench/step_released_event.sp, now bench/step.sp | counter released, step at 1.905 us |
| supply | bench/supply_event.sp, supply.sp without the `.ic` file | counter released |

step_released was measured by `python3 -m baftrip.measure step_released`, which is the step
figure with BOR required low from the first point instead of a release before the step. That is
now the `step` measurement, and the reset-start form is gone with the reset-start deck. The
config added a row step_assert_released (at most 3 clocks, 40 samples at ss_cold) for it.

## Commands of the prototype (commit cb68260)

```
make cosim
signoff sim signoff/baftrip.toml step --corner tt --samples 0 -j 1
signoff sim sweeps/event_counter.toml step --corner tt --samples 0 -j 1
signoff sim sweeps/event_counter.toml step_released --corner ss_cold --samples 40 -j 2
python3 scripts/compare_counter_runs.py REFERENCE.dat EVENT.dat
```

Each `signoff sim` ran under `/usr/bin/time -v` with its own `--out` folder, and the CPU time is
user plus system. `scripts/compare_counter_runs.py` lists the decisions of two step runs as the
counter reads them on PH1 and pairs their BOR edges.

## Cost and figures

All runs below are from commit cb68260 on 2026-12-22, two at a time (the transistor and the
event-driven run of a row together) on one thread each, while other work shared the 8 cores.
The clocks are the simulated time of the run.

| Bench, corner | Counter | CPU s | Clocks | CPU s a clock | Figure |
| --- | --- | --- | --- | --- | --- |
| step, tt | transistors | 100.4 | 11.21 | 8.95 | 2.2070 clocks |
| step, tt | event-driven | 44.3 | 11.21 | 3.95 | 2.2068 clocks |
| supply, tt | transistors | 174.2 | 21.60 | 8.07 | 8.2727 uA |
| supply, tt | event-driven | 79.2 | 21.60 | 3.67 | 8.2038 uA |
| step, ss_cold | transistors | 114.0 | 11.29 | 10.09 | 2.2846 clocks |
| step, ss_cold | event-driven | 51.8 | 11.29 | 4.59 | 2.2841 clocks |
| step_released, tt | event-driven | 19.6 | 4.21 | 4.66 | 2.2068 clocks |
| step_released, ss_cold | event-driven | 20.3 | 4.29 | 4.74 | 2.2841 clocks |

A whole-circuit clock costs 45% of what it costs with the transistor counter, at both corners
and on both benches. The event-driven runs take 4% fewer time points than the transistor runs (15,057 against 15,743 in
the tt step run).

## Agreement

Every decision agrees. In both step runs the counter reads the same 11 decisions on the same PH1
edges, which move by at most 8.3 ps, and the weighed rail differs by at most 0.8 uV. BOR has
the same edges in the same order, and the release and assertion land within 0.5 ns:

| Edge | tt, transistors | tt, event-driven | ss_cold, transistors | ss_cold, event-driven |
| --- | --- | --- | --- | --- |
| release, time | 8.106976 us | 8.106980 us | 8.175519 us | 8.175477 us |
| release, PH1 to BOR | 0.432 ns | 0.438 ns | 0.546 ns | 0.507 ns |
| assertion, time | 11.112016 us | 11.111755 us | 11.189597 us | 11.189097 us |
| assertion, PH1 to BOR | 0.927 ns | 0.672 ns | 1.429 ns | 0.936 ns |

The assertion is 0.26 ns early at tt and 0.50 ns early at ss_cold, because the fixed 0.2 ns
output delay stands for a flip-flop that is slower than that when BOR rises, and slower still
at the slow corner. That moves step_assert by 0.0005 clocks at most. In the supply run BOR stays
low throughout with either counter. The supply current is 0.069 uA (0.8%) lower. The model
leaves out the four flip-flops' own clock stages, which switch every clock, and we take that to
be the difference, though it was not traced further.

Two differences are not in the figures. The event-driven counter's output is low at the
operating point whatever RST_N does, because the logic first runs after time zero, so in a
reset start BOR rises 0.43 ns into the run where the transistor counter starts with BOR high.
And the output delay does not follow the corner. A delay for each corner was not tried.

## Released start

With the counter released by its own logic, the step bench needs no release wait. It starts with
BOR low, checks the valid high decision at 1 us, and steps at 1.905 us, the worst phase in the
step-phase note, which that sweep timed at 2.285 clocks with the transistor counter released by
`.ic`. The event-driven figure at ss_cold without mismatch is 2.2841 clocks, the same as the
reset start, in 4.29 clocks of simulation instead of 11.29.

All 40 mismatch samples at ss_cold were run this way (`--samples 40`, two at a time, commit
cb68260). Every sample found its operating point by the usual gmin stepping, with no fallback
to a transient operating point, started with BOR low and gave a figure, from 2.2792 to 2.2906
clocks (sigma 0.0026), against 2.280 to 2.291 for the sign-off's reset start with the
transistor counter. The 40 runs took 841.7 CPU s (14.0 minutes), where 40 transistor step runs
at 114 s each would take 76 minutes on the same machine. An earlier population with the
prototype of commit a96011c, before the trtol fix below, also started all 40 samples released, with the same range
of figures.

Note that a sample here is not the same draw as the sign-off's sample with the same seed,
because the counter's kit cells no longer take part in the mismatch draw, which can shift the
order of the draws.

## What it would save in the sign-off

The simulation-budget note and the README split the 364 CPU minutes of the CI run of 2c78c90
as trip 92, step about 150, ramp 80, function 39, fall 26 and supply 16, summed from wall times
on a loaded machine, which add up to about 400. Scaled to the 364 measured, the whole-circuit
rows are about 280 CPU minutes and the rest about 85. We take the measured ratios as the
estimate, because the absolute seconds on a quiet machine are lower than in CI.

| Change | Whole-circuit rows | Sign-off |
| --- | --- | --- |
| none (CI run of 2c78c90) | about 280 | 364 |
| event-driven counter, 45% of the cost a clock | about 125 | about 210 |
| and the step bench started released (18% of a transistor step run) | about 90 | about 175 |

Neither brings the sign-off within 150 CPU minutes. The trip row's 120 core runs stay at about
85 minutes and the budget also needs a cheaper trip run.

## Problems met

ngspice lowers trtol from 7 to 1 for the whole circuit once it holds any XSPICE device ("Reducing
trtol to 1 for xspice 'A' devices" in the log), and `.option trtol` does not override it. The
first event-driven step run at tt (the prototype of commit a96011c) therefore took 52% more time
points than the transistor run and saved only 26% of the CPU time. On copies of its deck cut at
4 us and run by hand with `rusage all`, one adc_bridge on a static node alone raised the
accepted time points from 4,932 to 7,845. The fix is `set xtrtol=7` in the start-up file (the
config's `[spice] init`), which keeps the time-step control of the transistor runs.

d_cosim sets the logic's inputs before any Verilog process runs, so an RST_N that is low from
time zero raises no edge and the counter stayed unknown until its first low decision. The
wrapper now holds the counter's reset high for the first picosecond and then follows RST_N.

`$ROOT` in a cell file is not replaced by signoff, and ngspice lowercases it, so the d_cosim path
cannot live in the subcircuit. The build writes the model line with the absolute path instead.
Because ngspice lowercased `$ROOT`, the clone's path should be in lower case as well.

## Not run

The ramp, fall and function benches were not run with the event-driven counter, and no bench was
run at ff_hot. The step with a reset start was not run over the mismatch samples, and the
transistor step with a released start was not rerun for this note (its operating-point failures
are in the released-state note). The counter was simulated from the RTL only, not from the
synthesised gate netlist. The supply bench's planted fault (short bias resistor) was not rerun
with the event-driven counter.

## In the sign-off

The review found that BOR started low at the operating point, because d_cosim drives its output
0 until the logic first runs, so every ramp run was refused ("BOR did not start asserted"). It
also found that d_cosim drives an unknown state as 0, which read as BOR released, and that a
clone path with a capital loads no logic while ngspice only warns. The subcircuit is now
`bor_deglitch_event` beside the transistor `bor_deglitch`, and:

- the logic's output is BOR inverted, 1 only when the counter's BOR is exactly 0, so an output
  that the logic has not driven yet, or an unknown state, asserts BOR
- a released start (`alterparam bor_deglitch_event released=1`) holds the BOR driver's input
  through the operating point and the first nanosecond, until the logic drives it
- `make cosim` stops on a project path with capitals, and the measurement fails a run whose log
  shows that the logic did not load
- the 10 us ramps instantiate `bor_top` and the 100 us ramps `bor_top_event`, chosen by an
  `.if` on trise in the deck

With these changes, on the commit that brought them into the sign-off (2026-12-22, three jobs
on a shared machine, each command under `/usr/bin/time -v`):

| Command | Figures | CPU |
| --- | --- | --- |
| `signoff sim signoff/baftrip.toml step --corner ss_cold` | 40 samples, 2.2792 to 2.2906 clocks, every sample released from the start | 898 s |
| `signoff sim signoff/baftrip.toml ramp fall --corner tt,ss_cold,ff_hot` | ramp 1.1026 to 1.1030 V (100 us, event-driven) and 1.1999 V (10 us, transistors), fall 1.5218 to 1.7027 us | 1,583 s |

Against the transistor counter (the sign-off run of e4cc172) the ramp figures agree within
0.1 mV. Two fall figures moved by one bisection bracket: the static trip point came out 1 mV
higher at ss_cold (1.07949 to 1.08049 V) and at ff_hot (1.07849 to 1.07949 V), and the delay,
timed from the crossing of that trip point at 15 mV/us, grew by the 66 ns that 1 mV takes
(1.6364 to 1.7027 us at ss_cold, 1.4550 to 1.5218 us at ff_hot). The bisection's last level
lies within a fraction of a millivolt of the trip point, where the small change of load on DEC
and PH1 can turn one decision. The fall figure's resolution is therefore that bracket, and the
row keeps a margin of 2.3 us.

## With the clock watchdog

The counter gained the watchdog's CLK_OK as an asynchronous clear beside RST_N. The event-driven
view takes it through one more buf_2 at the pin, and RST_N now sees a buf_2 too, because in the
synthesised counter each of them drives one and2 input (2.5 fF) and the and2 drives the four
resets. The wrapper holds both clears high for the first picosecond, for the reason given above
for RST_N. Released-start benches clear the watchdog's timers with `.ic`, so CLK_OK starts high.

## The step row against the kit-cell counter

The step row keeps the event-driven counter started released. `make step-compare` runs the
first samples at ss_cold with both counters: the step bench as the sign-off runs it, and
`bench/step_cells.sp`, which starts the kit-cell counter in reset, waits for the release at
about 8.1 us and steps at 8.905 us, the same phase. `scripts/step_compare.py` pairs the
figures sample by sample. The run below is `signoff sim sweeps/sweeps.toml step step_cells
--corner ss_cold --samples 4 -j 2` on commit bfb015b (divider, preamplifier and latch
extracted, the other blocks schematic), which took 474 CPU s.

| Sample | Event-driven counter, released (clocks) | Kit-cell counter, from reset (clocks) | Difference (ns) |
| --- | --- | --- | --- |
| ss_cold sample 1 | 2.28533 | 2.28578 | +0.45 |
| ss_cold sample 2 | 2.28932 | 2.28982 | +0.50 |
| ss_cold sample 3 | 2.28836 | 2.28882 | +0.46 |
| ss_cold sample 4 | 2.28545 | 2.28599 | +0.54 |

The kit-cell counter asserts 0.45 to 0.54 ns later on every sample, the same lag as in the
agreement section above, because the fixed 0.2 ns output delay stands for a flip-flop that is
slower at the slow corner. The two views give the same figure to within 0.0006 clocks against
a limit of 3, and the samples keep their order, so the same mismatch draws reach the analog
blocks in both.

