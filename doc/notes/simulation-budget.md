# Simulation budget of the sign-off

The whole `signoff run signoff/baftrip.toml`, faults included and with the drawn blocks
extracted, must stay within 150 CPU minutes (user plus system time), so that a CI machine with
two cores finishes within its 120 minutes. The first cut needed about 300.

## Where the time goes

On this machine one clock of the core alone (bias, clock generator, divider, preamplifier and
latch, about 150 MOS) costs 5 to 6 CPU s at tt, and one clock of the whole circuit costs 15 to
18 CPU s, because the deglitch counter adds 208 kit-cell MOS to every Newton iteration. About 90%
of the time is device evaluation (`rusage all`), and most time points fall in the 10 ns after
the CLK rise, the PH1 rise and the CLK fall, where the charge tolerance of 1e-16 C holds the
step short. The whole-circuit benches therefore cost about three times the core benches a clock.

Single runs, each timed with `/usr/bin/time -v` on 2026-12-22 while other runs shared the machine:

| Bench | Before | After | What changed |
| --- | --- | --- | --- |
| trip, tt | 131 s, 23 clocks on a ramp | 41 s for seven decisions at a 2 ns step | bisection of a held rail from an operating point in PH1 |
| step, ss_cold | 250 s, 13.3 clocks | 89 s, 5.3 clocks | counter released by initial conditions, step after one valid decision |
| function, tt | 60 clocks | 649 s, 41.2 clocks | sequence compressed around the release at 8.1 us |
| fall, tt | 32 clocks on the old bench | 371 s, about 25 clocks | bisection, release, then the fall (finding 9 adds the release wait) |
| supply, tt | 31.2 clocks | 325 s, 21.6 clocks | counter released by initial conditions |
| ramp, 10 us, tt | 3 us of hold before the ramp | 228 s, 14.3 clocks | the ramp starts when reset ends |

The largest step of the trip bench went from 2 ns to 5 ns, which cut the Newton iterations of a
trip run by 12% (34,501 to 30,322) and left the preamplifier output at every strobe within
30 uV. The trip row now takes six decisions, a 1 mV bracket. The supply figure moved from
7.06 uA (first cut, estimated wire loads) to 8.27 uA, because the extracted divider's bottom
plates carry 350 to 440 fF of wiring each where the estimate had 15 to 25 fF.

## Attempts

1. A charge tolerance of 1e-15 C with a 5 ns step cut a trip run's iterations by 38%, but 3 of
   the first 66 trip runs and one step run stalled (charge-tolerance-stalls note).
2. A truncation factor of 20 together with 1e-15 C moved one trip point by 11 mV. A truncation
   factor of 20 alone gave the same decisions on the one run tried, but was not taken without a
   population of runs to show that it cannot stall.
3. A 5 ns step in every bench, with 1e-16 C: the CI run of commit b3cd1aa took 290 CPU minutes
   (44.8 minutes on 8 cores), and one fall run stalled at ss_cold, so the whole-circuit benches
   went back to 2 ns.

The CI run of the commit named in the README, with every lever that held, is the best figure:
the CI run of b4fad19 took 315 CPU minutes (18,924 s user and 81 s system for `signoff run
signoff/baftrip.toml`, 48 minutes on 8 cores). The step bench has since gone back to a start in
reset (released-state note). The CI run of 2c78c90, with that bench and the counter's flow,
took 364 CPU minutes (21,731 s user and 82 s system, 52 minutes on 8 cores).

## Where a trip run's time goes, extracted against schematic

One trip run at tt without mismatch on commit 810d8d7, three runs sharing 8 cores, each timed with
`/usr/bin/time -v signoff sim signoff/baftrip.toml trip --corner tt --samples 0 -j 1`:

| Blocks | CPU time | Trip point |
| --- | --- | --- |
| divider, preamplifier and latch extracted | 44.0 s | 1.07949 V |
| every block schematic (`--schematic`) | 44.8 s | 1.08049 V |

The extracted run had 8,483 time points in 6.2 clocks, 2,150 of them rejected, and 26,051
Newton iterations. Loading the devices took 38.6 s of the 43.0 s of analysis, factoring 1.8 s
and solving 0.5 s. The extraction's 200 wiring capacitors therefore cost nothing measurable, and
the time is set by the MOS model evaluations and the number of time points.

## Why the step row alone needs about 150

A step run starts in reset, waits for eight high decisions (8.2 us), steps at the worst phase
(8.905 us) and runs until BOR asserts, about 11.3 clocks in all. A whole-circuit clock costs 18
to 21 CPU s (a supply run at tt on 810d8d7 took 452 CPU s for 21.6 clocks, at 8.27 uA), so the
40 samples cost 40 x 11.3 x 20 s, about 150 CPU minutes, before any other row runs. With the
counter simulated as the kit's transistors the budget cannot hold, whatever the other benches
do. The counter as event-driven logic (about 7 CPU s a clock) with a released start proven by
its digital state would bring the step row to about 20 minutes.

## The same sign-off on a faster machine

`/usr/bin/time -v signoff run signoff/baftrip.toml -j 3` on commit e4cc172, in a clone on the
machine of 2026-12-22 evening while other simulations shared it, gave every figure of the CI run
of 2c78c90 unchanged and took 10,917 s user and 58 s system, **183 CPU minutes**, in 64 minutes
of wall time. One trip run at tt, repeated alone on one thread from its run folder, took 17.8 s
there, against 44 s on the machine of the earlier runs, so the same work costs about 2.4 times
fewer CPU seconds on this machine. The CPU figure of a run therefore depends on the machine it
lands on by that much, and a margin is needed below 150 on any one machine.

The run's split by bench, summed from the start and end times of each run folder (with three
jobs on eight cores the wall time of a run is its CPU time within a few percent):

| Bench | Runs | CPU minutes |
| --- | --- | --- |
| step | 40 | 73 |
| ramp | 6 | 37 |
| trip | 120 | 35 |
| function | 3 | 19 |
| fall | 3 | 12 |
| supply | 1 | 3 |
| faults (supply with the bias fault, counter testbench) | 2 | 3.5 |
| flow, rtl, stability, startup, noise | 13 | about 1 |

The step row is the largest, and the whole-circuit benches (step, ramp, function, fall,
supply) are 144 of the 183 minutes.

## What would close it

The whole-circuit benches (step 40 runs, ramp 6, function 3, fall 3, supply twice) simulate
about 700 clocks of the whole circuit, and the counter is two thirds of each of those clocks.
Simulating the counter as its synthesised logic in ngspice's event-driven simulator, bridged to
DEC, PH1 and BOR, would bring a whole-circuit clock close to a core clock and those rows to about
75 CPU minutes. The trip row's 120 core runs need about 80 on their own, so the sign-off would
still need about 160. Closing it needs that change and a cheaper trip run as well, for example a
truncation factor above 7 once a population of runs shows that it does not stall. The plan
simulates the counter as transistors at every corner, so that change is the plan's to make, and
the budget stays open until then.

## The CI run of bf47e77

The step bench, the 100 us ramps and the fall bench now simulate the counter as event-driven
logic behind kit cells, and the step bench starts with the counter released by its logic (the
note on the event-driven counter, rows 15 to 19 of the design review). The CI run of bf47e77, in
a fresh clone on this machine with 8 cores, took 6,260 s user and 62 s system, **105 CPU
minutes**, for `signoff run signoff/baftrip.toml` with the model bench and its fault added, in
19.4 minutes of wall time, and ended SIGNOFF PASS. The split by bench is in the README.

| Bench | Before (run of e4cc172 on this machine) | CI run of bf47e77 |
| --- | --- | --- |
| step | 73 | 12 |
| ramp | 37 | 18 |
| fall | 12 | 4 |
| model and its fault | not built | about 11 |
| everything else | 61 | about 60 |
| whole sign-off | 183 | 105 |

The budget holds on this machine with 45 CPU minutes to spare. On the machine of the CI runs of
b4fad19 and 2c78c90, where one trip run took 2.4 times as long, the same run would need about
250 CPU minutes. That case stays open as row 16 of the design review. The levers left are the
trip row (37 minutes for 120 core runs) and the function row (17 minutes, with the transistor
counter at every corner).

## The CI run of 107d17b

The 100 us ramps now run the kit-cell counter, because the ramp row is worded on transistors,
and the monitor gained a clock watchdog with its own rows and a whole-circuit clock-loss bench.
CI now prints the CPU time of every sign-off run beside one reference trip run at typical. The
CI run of 107d17b, in a fresh clone on this machine with 8 cores, took 7,680 s user and 55 s
system, **129 CPU minutes**, in 19.4 minutes of wall time, and ended SIGNOFF PASS. Its reference
trip run took 22.2 CPU s. No row, corner or sample count changed.

| Bench | CI run of bf47e77 | CI run of 107d17b | What changed |
| --- | --- | --- | --- |
| ramp | 18 | 33 | 100 us ramps on the kit-cell counter (27 minutes for three, 7 CPU s a clock) |
| clock loss | not built | 6 | three runs of about 45 us, event-driven counter |
| watchdog rows and fault | not built | under 1 | six block runs of about 3 CPU s, six more under the fault |
| trip | 37 | 38 | the watchdog in the core |
| model and its fault | about 11 | about 8 | block terms instead of a run of the core held at 1.080 V |
| everything else | about 40 | about 41 | the watchdog in every whole-circuit run |
| whole sign-off | 105 | 129 | |

Each row's cost comes from the summed wall times of its run folders, eight runs at a time, so
the split is good to a few percent. Scaled by the reference trip run, a machine as slow as that
of the CI runs of 2c78c90 and b4fad19 (44 CPU s for one trip run) would need about 260 CPU
minutes, so row 16 of the design review stays open. The levers left are the same: the trip row
(38 minutes for 120 core runs), the 100 us ramps and the function row, which the specification
words on transistors at every corner.


## The sign-off on the core extracted as one cell

`signoff/baftrip.toml` now simulates the core from its extraction as one cell, with the bias,
clock generator and watchdog drawn, and the core's benches start from a power-up (core
operating-point note). The make signoff run of 14dc40a on this machine (8 cores, 2026-12-23)
took 10,339 s user and 74 s system, **173.6 CPU minutes**, in 25.2 minutes of wall time for
`signoff run signoff/baftrip.toml`, and ended SIGNOFF PASS. Its reference trip run took 26.4
CPU s, against 22.2 s in the CI run of 107d17b.

| Bench | CI run of 107d17b | make signoff of 14dc40a |
| --- | --- | --- |
| trip | 38 | 55 |
| ramp | 33 | 41 |
| function | 17 | 21 |
| step | 12 | 16 |
| clock loss | 6 | 7 |
| fall | 5 | 6 |
| model | 5 | 6 |
| supply | 3 | 4 |
| faults, noise, flow and the rest | about 10 | about 16 |
| whole sign-off | 129 | 174 |

One trip run at tt (sample 1, alone on one thread) had 9,050 time points, 2,502 of them
rejected, and 31,314 Newton iterations, 3,825 of them in the 4 us power-up, which costs about
0.7 CPU s of 24.8 s (a power-up of 1 us gave the same decisions in 23.7 s). The extracted core
has 171 MOS, as many as the blocks before, and 223 MIM units, each with the kit's 55 mohm
series resistor and its inner node. Every bench costs 20 to 45% more than in the CI run of
107d17b, which is more than the 19% of the reference trip run.

## Attempt 4: a truncation factor of 20

Single runs, each alone on one thread, on copies of run folders of 14dc40a:

| Run | trtol 7 | trtol 20 | Figure at 7 and at 20 |
| --- | --- | --- | --- |
| trip, tt sample 1, nine decisions | 38.0 s | 30.6 s | the same 0.125 mV bracket |
| trip, tt sample 1, nine decisions, trtol 50 | 38.0 s | 19.2 s | 0.5 mV lower |
| step, ss_cold sample 1 (xtrtol) | 20.8 s | 16.0 s | 2.31564 and 2.31566 clocks |
| supply, tt | 202 s | 153 s | 9.1246 and 9.1271 uA |

reltol 1e-3 instead of 1e-4 cut the same trip run to 9.1 s but moved it by 10 mV, and 3e-4
cut it to 16.9 s with the same six decisions; neither was taken, since the floating top plates
hold their charge only as well as Newton's tolerance.

The make signoff run of cf36f36, with `trtol=20` in the options and `set xtrtol=20`, took 7,844 s
user and 65 s system, **131.8 CPU minutes**, in 20.2 minutes of wall time, with a reference
trip run of 21.5 CPU s (trip 37, ramp 32, function 18, step 11, clock loss 6, model 5, fall 4
and supply 3 minutes). It did not sign off:

- Two of the 120 trip runs stalled with "timestep too small, trouble with node vdd" at 1.06 and
  1.18 us, just after the first CLK rise (ff_hot sample 32 and ss_cold sample 13). The stalls
  that chgtol 1e-16 had cured at trtol 7 (simulation-settings note) came back.
- 116 of the other 118 trip runs gave the same bracket as at trtol 7. Samples 14 and 18 at
  ff_hot fell one bracket lower. Run again with nine decisions, each gave the same bracket at
  trtol 7, at trtol 1 and at reltol 1e-5, and at trtol 20 a bracket 0.1 to 0.25 mV lower.
- The 56 whole-circuit runs (step, ramp, function, fall, clock loss, supply) did not stall and
  met every row, and the model bench met its rows, but its noise deck failed under the 27-unit
  fault for another cause (core operating-point note).

The truncation factor went back to 7 in both the monitor's and the core's configuration.

## The make signoff run of d7c9cbb

With the truncation factor at 7 again and the model's noise deck on the extracted core, the
make signoff run of d7c9cbb on this machine took 11,281 s user and 82 s system, **189.4 CPU
minutes**, in 27.5 minutes of wall time, and ended SIGNOFF PASS. Its reference trip run took
29.6 CPU s, 12% more than the 26.4 s of the run of 14dc40a on the same machine earlier that
day, and every bench took about that much longer (trip 54, ramp 50, function 25, step 15,
clock loss 8, fall 7, model 7, supply 4 minutes). Scaled by the reference trip run, the work is
the same as in the run of 14dc40a, about 170 CPU minutes at a reference of 26.4 s.

## State

The budget of 150 CPU minutes is missed by 5 to 25% on this machine (CI run of 72d9344 and the
make signoff runs before it), and by more on a slower
one. Four attempts are recorded above (a charge tolerance of 1e-15 C, a truncation factor of
20 with it, a 5 ns step in every bench, and a truncation factor of 20 alone), and each either
stalled runs or moved trip points. The best figure that signed off is the 173.6 CPU minutes of
14dc40a; the 131.8 of cf36f36 did not sign off. The item stays open in `signoff/pending` and in
row 16 of the design review. Levers not tried:

- A truncation factor of 20 for the whole-circuit benches alone, which saved about 20 minutes
  in the run of cf36f36 without a stall in 56 runs. That is too few runs to show a stall rate
  below the trip row's 2 in 120, and it would leave about 155 minutes.
- A bisection of five decisions over the specification's window of 1.060 to 1.100 V, a bracket
  of 1.25 mV instead of 1 mV, about 9 minutes less.
- The 100 us ramps are the largest single cost after the trip row (three runs of 13 to 15
  minutes), because the specification words the ramp row on transistors and the kit-cell
  counter doubles the cost of each clock.

## The CI run of 72d9344

With the clock generator's td from rppd, the CI run of 72d9344 in a fresh clone on this machine
took 9,403 s user and 65 s system, **157.8 CPU minutes**, in 23.1 minutes of wall time for
`signoff run signoff/baftrip.toml`, beside a reference trip run of 26.1 CPU s, and ended
SIGNOFF PASS in every configuration. Its split by bench was not summed. The budget stays missed
by about 5% on this machine and stays open as above.
