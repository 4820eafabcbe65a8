# Stalls with a charge tolerance of 1e-15 C

The charge tolerance of 1e-16 C doubles the time points at every clock edge, so we tried
1e-15 C to save simulation time. On the bisection trip bench at tt it cut the Newton iterations
by 29% with a 5 ns largest step, and the preamplifier output at every strobe matched the
1e-16 C run within 5 uV.

It stalled all the same. In the first 66 runs of the trip row (tt and ss_cold, 40 seeds each)
three stopped with "timestep too small ... trouble with node vdd" (ss_cold samples 10 and 23,
tt sample 25), and the step bench at ss_cold stopped the same way at 4.173 us. Every stall sat a
few nanoseconds before STROBE falls, where the ramp of the td delay crosses the threshold of
its long inverter, after a run of largest steps. This is the failure that the 1e-16 C setting
was chosen to remove. Raising the Newton limit per time point (itl4 = 40) did not remove it.

The stalls come and go with small changes to a deck. The same step deck passed with 1e-15 C and
a 2 ns step, with 1e-16 C and a 5 ns step, and with a plain pulse source for CLK. Such a pass
proves nothing about 200 runs, so the sign-off keeps 1e-16 C.

Two other settings were tried on the trip bench at tt alone and were not taken up: a truncation
factor of 20 (36% fewer iterations, same decisions), and a truncation factor of 20 together with
1e-15 C, which put the preamplifier output 40 mV off from the fourth clock on and moved the
trip point by 11 mV. That run is the reason no setting is taken from one deck at one corner.

## A 5 ns step in the whole circuit

With 1e-16 C kept, the largest step went from 2 ns to 5 ns in every transient bench. In the CI
run of commit b3cd1aa the 120 trip runs (core alone) passed, but the fall bench at ss_cold
stalled at 19.167 us, again a few nanoseconds before STROBE falls, with "trouble with node vdd".
The same deck at 2 ns passed (1.636 us). The whole-circuit benches (step, ramp, fall, supply,
function) went back to 2 ns, and only the trip bench keeps 5 ns, on the evidence of those 120
runs.
