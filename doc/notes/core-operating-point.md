# Operating point of the extracted core: a power-up instead of a DC solution

## Failure

The sign-off of commit bf8bdd2 (`make signoff` on 2026-12-22) lost the trip row: sample 22 at
ss_cold found no operating point ("Transient op failed, timestep too small", trouble with node
vdd), and 13 of the 40 ss_cold samples reached theirs only through ngspice's transient fallback.
The noise estimate at ss_cold failed the same way in the operating point of its first `.noise`.
Raising gmin to 1e-11 (simulation-settings note) had cured sample 35 of the run before, but not
this.

## Cause

Run on six ss_cold samples (1, 2, 10, 11, 13 and 22) as operating points alone, the DC solution
is chaotic rather than stuck on one device:

- Plain Newton failed in every sample. Dynamic gmin stepping then stalled at a gmin near 8e-9 S
  in sample 10 and went on halving its step around that value, the mark of a solution branch
  that folds.
- Where it converged, it sometimes landed on the metastable point of the output SR latch in
  bor_latch: Q 0.550 V, QB 0.546 V and DEC 0.369 V in sample 10 with a nodeset on the bias loop,
  and in sample 2 even with a nodeset on both Q and QB.
- Where it failed, ngspice's fallback, a transient from 0 V with 100 ns steps and the rail
  stepped on at once, went NaN at node vdd in the first steps.
- Every remedy tried moved the failure to other samples, never removed it: nodesets on NBIAS,
  on the whole bias loop (NBIAS, PGATE, CASC) and on the latch's Q and QB, `.ic` on QB or on
  both, gmin 1e-12 and 1e-10, itl1 500 and 2000, gminsteps 200, vntol 1e-5, abstol 1e-11 and
  noopiter. For example, `.ic` on both Q and QB cured samples 1, 2, 13 and 22 and broke 10 and 11.

The schematic core at ss_cold, with a nodeset on NBIAS, needed the fallback in 1 of 40 samples.

## Fix

The core's trip, model and trip-ramp benches take their operating point from a power-up:
`optran 0 0 0 10n 4u 0` skips the DC attempts and runs ngspice's transient operating point
alone, with the rail stepped on through the bench's 1 ohm into 10 nF and CLK held high, for
4 us in steps of at most 10 ns. The bias starts through its own start-up circuit and the latch
falls into one real state, as on the chip. The supply-ramp field of optran stays 0, because a
ramp time there stays set for later analyses: a following `op` then solved with every source
at zero.

- The six samples all converged, each to the same NBIAS as its DC solution (to 0.01 mV), with
  the latch in a real state and CLK_OK high.
- Five of them run in full (1, 2, 10, 13 and 22) made the same six decisions as with the DC
  solution, and sample 22 now gave a trip of 1.083 V where it had failed. Each took 24.9 to
  26.4 CPU s, against 22.8 to 28.6 s before, fallbacks included.
- `signoff sim signoff/baftrip.toml trip --corner ss_cold --samples 40` then ran all 40 samples
  without a failure (1,044 CPU s, 26 s a run): 1.0745 to 1.0835 V, sigma 1.68 mV,
  mean + 3 sigma 1.0851 V.

The noise bench takes its PH1 operating points the same way. Its PH2 operating point stays a
DC solution, because there the top plates float behind 1 Gohm holds, which a power-up would
leave near 0 V for a millisecond. That DC solution failed at ss_cold once the PH1 points came
from the power-up. A nodeset on the extracted latch's Q and QB cured it, and the deck now stops
if the plates sit more than 0.2 V from their PH1 levels, as a transient fallback would leave
them. `signoff sim signoff/baftrip.toml noise --corner ss_cold` then gave 0.4975 mV, as before
the change.

In that PH2 solution the top plates sat 61 mV below their PH1 level at ss_cold, until they were
pinned (next section). The likely cause is the gmin of 1e-11 S that ngspice puts across each
junction on the plate, against the 1 Gohm hold; this was not run with another gmin.

The whole-circuit benches keep the DC solution. Their event-driven counter runs in time beside
ngspice, and a transient operating point was not tried with it. One step run of the sign-off of
bf8bdd2 needed the fallback, and it converged.

## The PH2 point with the plates pinned

Once the model's noise deck ran the extracted core as well (model note), the planted 27-unit
divider fault lost the model bench at ss_cold in the make signoff run of cf36f36: the PH2 DC
solution failed under dynamic and true gmin stepping and source stepping, and the transient
fallback stopped with "timestep too small". The same deck with ngspice's default truncation
factor failed the same way, so the cause is the floating plates and not the time step.

Both noise decks now hold each plate through a 1 Gohm resistor and 1 MH in series. For the PH2
DC solution the resistor is altered to 1 kohm, which pins the plates at their PH1 levels, and
the inductor, 63 Gohm at 10 kHz, leaves them floating for .noise and .ac. The fault's deck then
converged through source stepping, and at the three corners without a fault the decks gave the
noise held on the plates and the rail gain within 0.1% of the 1 Gohm holds. The preamplifier's
gain in PH2 came out 1 to 3% lower (6.63 against 6.82 at ff_hot), since the plates no longer
sit 61 mV or more off their PH1 levels through gmin and leakage across 1 Gohm. Runs: the deck by
hand in copies of the run folders of cf36f36, and `signoff sim signoff/baftrip.toml noise` at
each corner on the change.
