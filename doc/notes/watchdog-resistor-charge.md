# Watchdog resistor charged every clock

The first watchdog gave each timer its own 2100 um rhigh, switched from the rail by a PMOS that
opened while its timer was cleared, so that no resistor current flowed into a clear switch. The
clockwatch bench at tt and 1.2 V on commit 8cf8387 (`signoff sim signoff/baftrip.toml clockwatch
--corner tt --at vdd=1.2`, schematic) gave 0.349 uA with the clock running, while the resistor
current alone is 1.2 V / 6.2 Mohm = 0.19 uA. The rest was the resistors' own capacitance to the
substrate, about 0.2 pF each in the kit's rhigh model. Each time a PMOS opened, its resistor
emptied into the cleared timer, and each time it closed, the rail charged it to a ramp again. A
shorter resistor with a larger capacitor trades that charge for more DC current, so no length
helps much.

Now one resistor feeds both timers through transmission gates at its far end. That end stays
near ground while the clock runs, because one timer or the other is always charging from it, so
the resistor's charge hardly moves. The same run on commit 5ea86d8 gave 0.226 uA, with half the
resistor area. The charge that the far end still carries at each edge lands on the timer that
starts, which raised the timers' highest point while running from 0.052 to 0.111 of the rail at
tt and 1.2 V, still far below the detector threshold of about 0.42.
