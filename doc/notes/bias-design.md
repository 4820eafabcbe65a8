# Bias cell: supply sensitivity, detector and zero state

Long lv NMOS in weak inversion have an intrinsic gain near 50, so the plain beta multiplier moved
13 to 18% over the 0.90 to 1.32 V rail. K-ratioed NMOS cascodes on both pair devices bring this
down to 2 to 3%.

The first BIAS_OK detector used devices that were not copies of the unit (2/1 um against 4/2 um)
and a cascode one tenth as wide, which put its threshold at 23 to 35 nA. Exact replicas of the
unit and its cascode put it at a fixed share, about 0.18, of the running current.

In the zero state at -40 C the gate leakage of the detector inverter (about 6 pA) beat the
sub-picoampere leakage of the off detector devices, so the sense node floated to 0.25 to 0.6 V and
held start-up off on one supply ramp until 0.9 V. A minimum inverter PMOS and a small leak device
around the off cascode keep the node below 43 mV in the zero state.

With trapezoidal integration the source currents rang from step to step while every voltage was
settled. The bias decks use Gear integration.
