# Noise estimate on the core: no operating point for the latch's transient at ss_cold

The noise estimate moved from the blocks driven by ideal phase sources to the core's extraction,
where CLK held high or low sets the phase (bench/noise_core.sp). In the first sign-off run with
it, the estimate gave no figure at ss_cold: the transient that times the latch's integration
window stopped with "Transient op failed, timestep too small", and every node read NaN.

## Cause

The transient takes a fresh operating point of the whole deck, and the deck was still in PH2,
with CLK low, the top plates floating behind their 1 Gohm holds and the watchdog's timer
charging. The operating point of that state had converged for the .noise and .ac analyses just
before, but not from the transient's own start at -40 C.

## Fix

CLK goes back to the rail before the transient, so the core rests in PH1, whose operating point
is the deck's first. The transient only times the latch copy on its own inputs, which the
core's phase does not touch. The run of `signoff sim signoff/baftrip.toml noise --corner
ss_cold` after the change gave 0.497 mV.
