# Clock generator delay pair kicked below ground

Superseded in part: the delay units are now 8 x 8 um MIMs, for the plan's 5 ns smallest gap
(clock generator notes). The cause and the fix below still hold.

The non-overlap delay pairs were first long inverters (L = 2 um) driving only the next gate.
Their own gate-drain charge kicked the output about 0.2 V below ground on every edge, and ngspice
stalled there with "timestep too small".

Each delay inverter now drives a 3 x 3 um MIM unit and is 1 um long. The gap is 1.6 ns at ff_hot,
1.9 ns at tt and 4.1 ns at ss_cold, and the undershoot is gone.
