# Noise estimate read as 45 mV

ngspice's `onoise_total` is already the rms voltage, not its square. The first noise bench took
its square root once more and reported 45 mV at the rail. Integrating the written spectrum by
hand gave 0.32 mV rms on the top plates, which is what the bench now uses.
