# Operating point failed with the counter's released state forced

The step and supply benches start with the counter released, from `.ic` lines that the build
writes (baftrip/released.py). The first version forced both storage nodes of every flip-flop,
the slave's net5 at the stored level and the master's net6 at its inverse. In the CI run of
commit b3cd1aa one of the 40 step samples (ss_cold, seed 26) failed its operating point: gmin
stepping, source stepping and the transient operating point all gave up, and the run gave no
figure. The same deck found its operating point at once with no `.ic` (but started asserted,
as every operating point without them does here) and with `.ic` on net5 alone or on net6 alone,
both released.

With CLK (PH1) high at the operating point the slave follows the master through its
transmission gate, so the stored level needs one node. Forcing two nodes of one loop through
the solver's large conductances left the Newton iteration nothing to move on that sample. The
`.ic` lines now hold net5 alone, and the measurements still check that BOR is low from the start
and that a valid high decision comes before the step.
