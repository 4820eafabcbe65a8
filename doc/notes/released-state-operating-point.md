# Operating point and state with the counter's released state forced

Superseded in part: the step bench now simulates the counter as event-driven logic, which
starts released through its own released parameter, and steps at 1.905 us again (see the note
on the event-driven counter). The `.ic` lines on net6 now start the supply bench alone, and the
kit-cell counter's start in reset, with its step at 8.905 us, is kept in bench/step_cells.sp for
a comparison outside the sign-off. The rest of this note is history.

The step and supply benches start with the counter released, from `.ic` lines that the build
writes (baftrip/released.py). With CLK (PH1) high at the operating point, the master of each
flip-flop holds its state and the slave follows it through a transmission gate, so Q is the
inverse of the master's node net6.

The first version forced both storage nodes of every flip-flop, the slave's net5 at the stored
level and the master's net6 at its inverse. In the CI run of commit b3cd1aa one of the 40 step
samples (ss_cold, seed 26) failed its operating point: gmin stepping, source stepping and the
transient operating point all gave up, and the run gave no figure. The same deck found its
operating point with `.ic` on net5 alone or on net6 alone.

The second version forced net5 alone. In the CI run of commit 95c50c9 seed 12 at ss_cold then
started with BOR low, but the master had settled the other way while net5 was held, and as
soon as the transient released net5 the master overwrote the slave and BOR asserted before the
step. The measurement refused the run ("BOR was not released from the start until the step"),
as it should.

The `.ic` lines now hold net6 alone, the node that sets the state while CLK is high. The
measurements still check that BOR is low from the start and that a valid high decision comes
before the step.

In the CI run of commit b4fad19, with net6 alone forced, seed 1 at ss_cold found its operating
point only through ngspice's transient fallback, which dropped the forced state, and BOR started
asserted. Three runs gave three different failures, so the step bench no longer forces a state.
It starts in reset and waits for the release after eight high decisions, and the step moved by
seven clocks to 8.905 us, the same phase. All 40 samples passed at ss_cold (2.280 to 2.291
clocks). The supply bench, one deterministic run at tt, keeps the forced state, which it has met
in every run.
