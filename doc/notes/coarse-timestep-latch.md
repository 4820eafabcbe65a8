# Wrong latch decisions at a coarse time step

With a 20 ns largest time step the StrongARM latch decided against a 100 mV input in about one
clock in six. At 2 ns every decision was right and matched a 0.2 ns run. ngspice's truncation
check uses a charge tolerance of 1e-14 C, more than the charge on the latch's few-femtofarad nodes,
so it never shrinks the step during regeneration.

Every transient bench runs with a 2 ns largest step (`tran 2n ...`).
