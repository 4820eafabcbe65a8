# Wrong counts and stalls in ngspice

Superseded in part: the whole-circuit benches went back to a 2 ns largest step after a stall at
5 ns, and the trip decks of the core alone keep 5 ns (see the note on stalls with a charge
tolerance of 1e-15 C). The other settings below are still current.

The kit's flip-flops (sg13g2_dfrbpq_1) and the latch have internal nodes of a few femtofarads.
With ngspice's defaults three things went wrong, each of them in the simulator and not in the
circuit, because a finer run of the same deck behaved.

- At reltol 1e-3 the counter alone once stepped from 3 to 5 and released after seven highs.
- The whole circuit stopped with "timestep too small ... trouble with node vdd" at clock edges,
  at a different edge after any small change to the deck. Slow and cold was the worst corner:
  16 of 170 runs of the first full sign-off stopped this way.
- With Gear integration at reltol 1e-4, two of the 40 step samples at slow and cold never
  released BOR, because one counter flip-flop never toggled. The same decks with trapezoidal
  integration, with reltol 1e-5 or with a 0.2 ns step released at 9.18 us, as every other
  sample does.

Trapezoidal integration alone still stalled 7 of 120 trip runs and left one step sample
unreleased in the second full sign-off, with the stall always at a fast edge that follows a run
of 2 ns steps (the td threshold, STROBE or PH1). ngspice's charge tolerance of 1e-14 C is more than
a whole femtofarad node holds, so its truncation check never shrank the step ahead of such an
edge. With `chgtol=1e-16` none of 76 trip runs stalled and every trip figure matched the earlier
runs to the last digit, at about twice the CPU time. A smaller damping factor (xmu 0.4) or a
stricter truncation factor (trtol 1) still stalled.

Every bench now runs with trapezoidal integration, reltol 1e-4, chgtol 1e-16 and a 5 ns largest
step (2 ns at first, see the coarse-timestep note), and the sign-off adds `cshunt=1e-15` and `rshunt=1e12`, a 1 fF load and a 1 Tohm leak on
every node. Both are below what any drawn wire and junction carry (a top plate loses under 1 uV
a clock through 1 Tohm, on both sides alike). reltol 1e-3 with the same charge tolerance made the
counter miscount again. The benches feed the rail through 1 ohm into 10 nF, a 10 ns time
constant that is five times shorter than the fastest programmed rail edge and far less
decoupling than the chip's core rail carries. With 100 pF or nothing there, the rail node had a
time constant of 100 ps or less against milliampere spikes at each edge and stalled far more
often.

The bias bench keeps Gear integration in its own deck, because trapezoidal steps ring on the
source currents that it measures.

## Operating point of the extracted core

Superseded for the core's benches: they now take their operating point from a power-up (core
operating-point note), because gmin 1e-11 did not hold in the next sign-off.

The first sign-off on the core drawn as one cell lost one of 120 trip runs: sample 35 at ss_cold
found no operating point (dynamic and true gmin stepping, source stepping and the transient
operating point all failed, every node NaN). The same deck with seed 36, with Gear integration or
with gmin 1e-11 instead of the default 1e-12 found it and made all six decisions. The monitor's
configuration now sets `gmin=1e-11`. Across a junction at 1 V that is 10 pA, which moves a top
plate of 1.1 pF by under 5 uV in a clock.
