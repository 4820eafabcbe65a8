# Wrong latch decisions at a coarse time step

Superseded in part: the whole-circuit benches went back to 2 ns after a stall at 5 ns in the fall
bench, and the trip decks of the core alone keep 5 ns (see the note on stalls with a charge
tolerance of 1e-15 C). The rest of this note is history.

With a 20 ns largest time step the StrongARM latch decided against a 100 mV input in about one
clock in six, and with mismatch a 10 ns step still got some decisions wrong. The latch regenerates
within 1 to 4 ns, and ngspice stepped across it without noticing. Lowering the charge tolerance
(chgtol 1e-16) did not help at 10 or 20 ns.

At 2 ns, and at 5 ns with reltol 1e-4, every decision on the failing decks was right and matched
a 0.2 ns run. The transient benches ran at 2 ns first and now run at 5 ns (`tran 5n ...`), which
saves about 12% of the Newton iterations. On the trip bench at tt the two gave the same seven
decisions and preamplifier outputs within 30 uV at every strobe.
