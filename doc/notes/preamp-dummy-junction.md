# Junction area of the shorted dummies

Each offset-storage dummy has its source and drain on its own input. Magic writes it with
`as=2.1472p ps=20.7u` on one terminal, against 0.34p and 2.68u drawn, while the other terminal
and the switch's source keep their drawn values. Each input node therefore carries about
1.8 um2 and 18 um more p+ junction to the well than the layout holds.

The error is the same on INP and INN and goes to the well, which is VDD, so it only attenuates
the divider's step slightly and does not move the trip point. It is left as extracted.
