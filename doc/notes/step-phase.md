# Worst phase of the rail step

A decision weighs the rail twice, when PH1E falls and when STROBE rises, and the latch decides
on the mean of the two. A rail step that is still high enough at a strobe to keep that mean
above the trip point is therefore seen one clock late, and the latest such step is the worst
case for step_assert. The first bench applied the step at a strobe, which is not that case.

`make step-phase` runs the step bench at ss_cold without mismatch, with the 100 ns step from
1.20 V to 0.90 V starting anywhere in the clock around the strobe at 2.00 us. The counter starts
released, and the decision at 1.00 us is valid and high before every step.

| Step starts (us) | Clocks to BOR | Step starts (us) | Clocks to BOR |
| --- | --- | --- | --- |
| 1.450 | 1.740 | 1.920 | 2.270 |
| 1.500 | 1.690 | 1.940 | 2.250 |
| 1.600 | 1.590 | 1.960 | 2.230 |
| 1.700 | 1.490 | 1.980 | 2.210 |
| 1.800 | 1.390 | 2.000 | 2.190 |
| 1.850 | 1.340 | 2.020 | 2.170 |
| 1.880 | 1.310 | 2.050 | 2.140 |
| 1.900 | 1.290 | 2.100 | 2.090 |
| 1.905 | 2.285 | 2.200 | 1.990 |
| 1.910 | 2.280 | 2.300 | 1.890 |
| 1.915 | 2.275 | 2.400 | 1.790 |

A step that starts at 1.90 us or earlier is seen at the strobe at 2.00 us, and BOR asserts on
the second low decision, read at 3.19 us. From 1.905 us the decision at 2.00 us still comes out
high, because the preamplifier output lags the top plates at ss_cold and the strobe sees the rail
as it was before most of the step. BOR then waits for the decisions at 3.00 and 4.00 us, read at
4.19 us. The earliest start that the strobe misses is therefore the
worst case, and the step bench starts its step at 1.905 us (2.285 clocks here, against 2.19 for a
step at the strobe).

These figures come from two runs of `signoff sim` on 2026-12-22 before the first commit that
uses the sweep: the 19 other starts and then 1.905, 1.910 and 1.915 us, which
`make step-phase` now runs with them. The counter and bias are schematic, and the divider,
preamplifier and latch extracted.
