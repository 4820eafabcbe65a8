# Trip point by bisection of a held rail

The trip bench used to ramp the rail down at 1 mV/us until the first low decision, about 23
clocks a run. It now holds the rail at one level a clock and bisects over 1.048 to 1.112 V with
six decisions, which leaves a bracket of 1 mV, as fine as the ramp's steps. The level is changed
0.3 us after each strobe, in PH1, and the operating point is found in PH1 with the bias running,
so the first decision at 1 us already counts. A run is 6.3 clocks.

The level used to change 0.2 us after each strobe. On the extracted core at ss_cold PH1 rises
0.199 us after CLK (the clock generator's td is 184 ns there), so the last read came 0.7 ns after
the decision, and the measurement, which wants the run to last 10 ns past the last decision,
refused the run. PH1 lasts until about 0.51 us after CLK at every corner, so a read at 0.3 us lies
in PH1 with over 100 ns to spare on both sides.

A bisection visits levels on both sides of the trip point in turn, while a ramp only comes
from above, so the two agree only if a decision does not depend on the one before. The
measurement refuses a run in which a high decision lies at or below a low one.

`make trip-compare` ran both benches on 2026-12-22 on the first three mismatch samples at each corner, on the
schematic counter and bias with the divider, preamplifier and latch extracted. Each figure is the
middle of a 1 mV bracket, so two figures of one sample agree when they lie within 1 mV.

| Corner | Sample | Bisection (V) | Ramp (V) | Difference (mV) |
| --- | --- | --- | --- | --- |
| tt | 1 | 1.08049 | 1.08075 | -0.26 |
| tt | 2 | 1.08049 | 1.08075 | -0.26 |
| tt | 3 | 1.08149 | 1.08175 | -0.26 |
| ss_cold | 1 | 1.08049 | 1.08075 | -0.26 |
| ss_cold | 2 | 1.08049 | 1.07975 | +0.74 |
| ss_cold | 3 | 1.08149 | 1.08175 | -0.26 |
| ff_hot | 1 | 1.08049 | 1.07974 | +0.75 |
| ff_hot | 2 | 1.07949 | 1.07975 | -0.26 |
| ff_hot | 3 | 1.08047 | 1.08075 | -0.28 |

Every pair agrees within its resolution. The trip_spread row therefore uses the bisection, and
the ramp bench stays in sweeps/sweeps.toml for this comparison.
