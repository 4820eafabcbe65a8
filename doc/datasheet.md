# Baftrip brown-out monitor

Baftrip watches the 1.2 V core rail of a chip on IHP SG13G2 and asserts BOR while the rail is
below 1.080 V. It runs from the rail it watches, from 0.90 V to 1.32 V and from -40 C to 85 C,
needs no trim, and draws about 9.6 uA. The trip point is set by a ratio of capacitors and a 0.500 V
reference, so it does not move with the unit capacitance, the process or the temperature.

Once per clock a capacitive divider weighs the rail against the reference, a preamplifier with
input offset storage amplifies the difference, and a StrongARM latch decides. A small counter
turns the decisions into BOR: two consecutive low decisions assert it and eight consecutive high
ones release it. A single low decision, from a short sag during a frame, leaves BOR released.
A clock watchdog asserts BOR when CLK stops, because the clock source sits on the same rail and
may stop in the very brown-out the monitor must catch.

## Block diagram

```
                    VREF (0.500 V through 10 kohm)
                      |
 VDD ----------> bor_divider --XP,XN--> bor_preamp --OUTN,OUTP--> bor_latch --DEC--> bor_deglitch --> BOR
                  ^      ^               ^      ^                   ^         |       ^   ^   ^   ^
                  |      |               |      |                   |         +-> DEC |   |   |   |
                 PH1    PH2            PH1E   NBIAS               STROBE             PH1  |   |  RST_N
                  |      |               |      |                   |                 |   |   |
 CLK (1 MHz) -+-> bor_clockgen ----------+------|-------------------+-----------------+   |   |
              |                                 |                                         |   |
              |                              bor_bias ---------------------------- BIAS_OK   |
              |                                                                               |
              +-> bor_clockwatch ------------------------------------------------------ CLK_OK
```

The six analog blocks, bor_divider, bor_preamp, bor_latch, bor_clockgen, bor_bias and
bor_clockwatch, are drawn and wired as one cell, bor_core. The counter, bor_deglitch, is
synthesised onto the kit's cells and placed and routed by the kit's flow as a block of its own.

During PH1 the preamplifier sits in unity feedback and stores its own offset on the top plates
(XP, XN) of the divider, while the bottom plates sample the rail and ground. During PH2 the
bottom plates swap, and the top plates step by

    V(XP) - V(XN) = (2 Cb VREF - Ca (VDD1 + VDD2)) / CT

where VDD1 is the rail at the sampling instant (PH1E falling) and VDD2 the rail at the strobe.
With Ca of 25 units and Cb of 54 units on each side, the step changes sign at
VDD = VREF x Cb/Ca = 0.500 V x 54/25 = 1.080 V. The preamplifier's offset reaches the rail
divided by (A+1) and by the rail gain G = 2 Ca/CT (0.47 to 0.50 on the extracted core), and
the latch offset divided by A and G.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| VDD | supply | The monitored core rail, which is also the monitor's supply, 0.90 to 1.32 V |
| VSS | supply | Ground |
| VREF | input | 0.500 V reference, from a resistance of up to 10 kohm with no capacitor on the pin, or from a buffer that settles within each phase |
| CLK | input | 1 MHz clock, 50% duty cycle, swinging between VSS and VDD |
| RST_N | input | Power-on reset, active low, swinging between VSS and VDD. Low asserts BOR and clears the count |
| BOR | output | Brown-out reset, active high, swinging between VSS and VDD |
| DEC | output | Test output: the latest decision, high when the rail was above the trip point |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
| --- | --- | --- | --- | --- |
| Rail (VDD) | 0.90 | 1.20 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| VREF | | 0.500 | | V |
| VREF source resistance, no capacitor on the pin | | | 10 | kohm |
| CLK frequency | | 1 | | MHz |
| CLK duty cycle | | 50 | | % |
| CLK and RST_N edges (10% to 90%) | | 1 | | ns |
| CLK and RST_N source impedance | | | 1 | kohm |
| Load on BOR and on DEC | | | 50 | fF |

The benches drive CLK and RST_N through 1 kohm with 1 ns edges, VREF through a 10 kohm
resistor alone and the rail through 1 ohm. Larger source impedances or loads were not
simulated.

## Electrical characteristics

Every figure below comes from the CI run of commit 72d9344 (`bash .ci/run` in a fresh clone on
this machine, 2026-12-23), which ended SIGNOFF PASS in every configuration. The source column names
what ran. "Extracted core" means `bor_core` from the capacitance extraction of its layout as one
cell, the six analog blocks with their wiring and the wiring between them. The counter runs as
the kit's cell netlists ("cells") or as its RTL in ngspice's event-driven simulator behind kit
cells ("RTL"). Mismatch figures use 40 fixed-seed samples at each listed corner. Minimum and
maximum are taken over the three corners below, typical is the tt figure.

| Corner | MOS | Rail | Temperature | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| tt | typical | 1.20 V | 27 C | typical |
| ss_cold | slow | 0.90 V | -40 C | worst case |
| ff_hot | fast | 1.32 V | 85 C | best case |

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Falling trip point, mean | 40 samples a corner | 1.0792 | 1.0800 | 1.0801 | V | extracted core |
| Falling trip point, sigma | 40 samples a corner | 1.69 | 1.87 | 2.17 | mV | extracted core |
| Falling trip point, mean minus 3 sigma | 40 samples a corner | 1.0727 | 1.0744 | 1.0750 | V | extracted core |
| Falling trip point, mean plus 3 sigma | 40 samples a corner | 1.0852 | 1.0856 | 1.0857 | V | extracted core |
| Release, rising ramp 0.90 to 1.20 V in 100 us | starting in reset | 1.1027 | 1.1028 | 1.1029 | V | extracted core, cells |
| Release, rising ramp 0.90 to 1.20 V in 10 us | starting in reset | 1.1999 | 1.1999 | 1.1999 | V | extracted core, cells |
| Assertion after a step from 1.20 to 0.90 V | ss_cold, 40 samples, worst phase | 2.257 | | 2.264 | clocks | extracted core, RTL |
| Assertion delay, rail falling at 15 mV/us | from the crossing of the static trip point, fall starting half a clock after a CLK rise | 1.483 | 1.573 | 1.604 | us | extracted core, RTL |
| Assertion after CLK stops, rail falling to 0.90 V | from the last CLK edge, stopped low or high | 2.66 | 4.83 | 8.54 | us | extracted core, RTL |
| Watchdog timeout | CLK stopped high, low or at half the rail, rail 0.90 and 1.32 V | 2.93 | | 8.76 | us | extracted watchdog |
| Watchdog recovery | from the first CLK edge after a stop | | | 7.4 | ns | extracted watchdog |
| Supply current, BOR released | tt only | | 9.64 | | uA | extracted core, cells |
| Rail-referred noise sigma | estimate from .noise | 0.433 | 0.433 | 0.498 | mV | extracted core, latch term on latch schematics |
| Bias start-up, to within 5% | from zero current | 0.255 | 0.294 | 0.456 | us | extracted core |
| Preamplifier phase margin in offset storage | | 102.2 | 102.2 | 104.7 | deg | extracted core |
| Low decisions to assert BOR | consecutive | | 2 | | | RTL and gates |
| High decisions to release BOR | consecutive | | 8 | | | RTL and gates |

At other phases of the fall against the clock the assertion delay is up to one clock longer.

The model (`baftrip/model.py`) decides clock by clock with its parameters taken from block
simulations at each corner, and runs 10,000 dies a corner through 1 ms ramps from reset with
noise drawn for every decision. Its nominal trip is built from block terms alone. In the same
run, its block simulations read the top plates, the noise, the VREF leakage and the rail gain
from the extracted core, and the preamplifier, latch and clock generator alone as schematics.
All 10,000 dies trip within 1.060 to 1.100 V at every corner, and 10,000 dies can bound the
yield from below at 99.97% with 95% confidence.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Release, rising ramp 0.90 to 1.20 V in 1 ms | lowest of 10,000 dies | 1.0722 | 1.0746 | 1.0747 | V | model |
| Release, rising ramp in 1 ms | mean of 10,000 dies | 1.0818 | 1.0826 | 1.0827 | V | model |
| Assertion, falling ramp 1.20 to 0.90 V in 1 ms | over 10,000 dies | 1.0698 | 1.0795 | 1.0872 | V | model |
| Falling trip point, mean minus 3 sigma | 10,000 dies | 1.0730 | 1.0745 | 1.0749 | V | model |
| Falling trip point, mean plus 3 sigma | 10,000 dies | 1.0853 | 1.0858 | 1.0858 | V | model |
| Dies with the trip point within 1.060 to 1.100 V | 10,000 dies, one-sided 95% bound | 99.97 | | | % | model |
| Model trip point minus the transistors' | no mismatch | 0.25 | 0.40 | 0.41 | mV | model against extracted core |

The typical assertion figure on the falling ramp is the mean over the dies at tt, and its
minimum and maximum are the extremes over every die and corner.

![A 1 ms ramp in the model](datasheet-model-ramp.png)

The release on a 10 us ramp comes 8 high decisions after the rail passes the trip point, which
is after the ramp has reached 1.20 V. On a 100 us ramp the rail climbs 24 mV in those 8 us, so
BOR is released near 1.103 V. The noise figure is an estimate from .noise, because ngspice has
no periodic noise analysis and its devices are silent in a transient run.

The plots below are made by `make datasheet` (`scripts/datasheet_plots.py`) from the run folder
of the same CI run.

![Trip point histograms](datasheet-trip.png)

![Decisions against the rail](datasheet-decisions.png)

The core is drawn as one cell, 40,254 um2, from the kit's PCells by `layout/bor_core.py`, which
places the six blocks and wires them by fixed paths. Each block's area, from the LVS run of its own
configuration: divider 6,726 um2, preamplifier 1,109 um2, latch 431 um2, bias 1,261 um2, clock
generator 2,188 um2 and watchdog 4,195 um2. The counter is placed and routed by the kit's
OpenROAD flow on a 110 x 110 um die, apart from the core; the macro that joins them is not
drawn yet. Antenna and density rules were not run on any cell. The pictures are from
`make pictures`.

![core](layout-core.png)

| Divider | Preamplifier | Latch | Counter |
| --- | --- | --- | --- |
| ![divider](layout-divider.png) | ![preamplifier](layout-preamp.png) | ![latch](layout-latch.png) | ![counter](layout-counter.png) |

| Bias | Clock generator | Watchdog |
| --- | --- | --- |
| ![bias](layout-bias.png) | ![clock generator](layout-clockgen.png) | ![watchdog](layout-clockwatch.png) |

## Timing

All phases derive from CLK in the clock generator.

| Time after CLK rises | Event |
| --- | --- |
| 0 | STROBE rises and the latch decides on the amplified PH2 step, within 6.7 ns at every corner (the latch's own configuration) |
| td, about 94 ns at tt (75 to 128 ns over the corners) | STROBE and PH2 fall. PH1 and PH1E rise after a non-overlap gap. The counter samples DEC on this PH1 edge |
| 500 ns (CLK falls) | PH1E falls (the sampling instant), then PH1 falls and PH2 rises |

A decision weighs the mean of the rail at the sampling instant and at the next strobe, and the
counter acts on it at td after that strobe. A rail step that the next strobe still weighs high
is first seen a clock later, and BOR asserts on the second low decision. At the worst phase,
found by a sweep over one clock at ss_cold, BOR asserts 2.26 clocks after a step from 1.20 to
0.90 V. The plot below shows a 0.4 us glitch to 0.90 V that
spans one sampling instant: it gives exactly one low decision, and BOR stays released.

![Phases around a glitch](datasheet-phases.png)

Through the whole function sequence (release after reset, two frame sags to 1.12 V, the glitch,
a 10 us dip to 0.90 V and recovery) BOR is in the expected state at every PH1 edge at every
corner. It asserts on the second low decision of the dip and is released eight decisions after
the rail recovers.

![BOR through the function sequence](datasheet-function.png)

## Application notes

The clock must run whenever the rail is above 0.90 V. The counter moves only on PH1 edges, so
the clock watchdog times each half period of CLK with two RC timers that need no bias. When
CLK stops high, low or near half the rail, its CLK_OK falls within 2.5 to 10 us and asserts BOR
and clears the count, as RST_N does. The first clock edge after the stop brings CLK_OK back
within 30 ns, and BOR is released after eight high decisions. A clock that is slower than about
200 kHz (a half period near the shortest timeout) may trip the watchdog, and a clock that never
starts keeps BOR asserted.

![Clock loss](datasheet-clockloss.png)

The plot above is the clock-loss run at each corner: CLK stops low at 3.5 us and high at 24 us,
the rail falls to 0.90 V after each stop and returns before CLK does, and BOR is released on the
eighth high decision after each restart. While CLK is held at half the rail the watchdog's input
stage draws about 5.9 uA, and while it is stopped high or low about 0.41 uA (tt, 1.2 V), both
only while the clock is lost.

VREF must come from a resistance of up to 10 kohm with no capacitor on the pin, or from a buffer
that settles within each phase. The Cb banks take a charge from VREF every clock (CbN in PH1,
CbP in PH2). A capacitor behind the source resistance averages that charge and holds VREF low by
the resistance times the mean current, which moves the trip point below its window. Through a
resistance alone the pin recovers within each phase, and the charge is the same whatever the
decision, so it adds no decision-dependent error. The benches use a 10 kohm resistor. At the
fast corner and 85 C the off switches on VREF also leak about 43 nA (the model's DC run of the
extracted core), a DC load that is small beside the charge the Cb banks take. Through 10 kohm it
lowers VREF by about 0.43 mV. The trip point follows VREF times Cb/Ca, so it falls by about
0.9 mV, and a stiffer reference gives that margin back.

The rail is the monitor's supply as well as its input, and the divider samples it twice per
clock. Noise on the rail faster than the clock is not averaged. Decouple the rail at the
monitor as for any other core logic, so that the rail at the monitor is the rail the core sees.

RST_N must be low while the chip's power-on reset is active. BOR then stays asserted until
eight high decisions have been made after RST_N rises, so the first release comes about 8 us
after the rail is above the trip point.
