# Counter miscounts and the rail node stalls

The kit's flip-flops (sg13g2_dfrbpq_1) have internal nodes with almost no capacitance. At
ngspice's default reltol of 1e-3 the counter alone once stepped from 3 to 5 and released after
seven high decisions. The whole-circuit benches run at reltol 1e-4, and the counter's own bench
then counts right at every check at tt, ss_cold and ff_hot.

The whole circuit also stopped with "timestep too small ... trouble with node vdd" at clock edges,
at a different edge after any small change to the deck. With the rail fed through 1 ohm into
100 pF or nothing, the rail node had a time constant of 100 ps or less against milliampere
spikes at each edge. Feeding the rail straight from the source, or through 1 ohm into 10 nF, ran
the same 52 us sequence clean, while 1 ohm alone and 50 Newton iterations a step still failed.

The benches feed the rail through 1 ohm into 10 nF, a 10 ns time constant that is five times
shorter than the fastest programmed rail edge and far less decoupling than the chip's core rail
carries. That still failed once at tt, at another edge. The sign-off now sets `cshunt=1e-15` and
`rshunt=1e12`, a 1 fF load and a 1 Tohm leak on every node. Both are below what any drawn wire
and junction carry (a top plate loses under 1 uV a clock through 1 Tohm, on both sides alike),
and with them the function sequence ran clean at every corner.
