# Extracted divider zero moved by the dummies and the row order

Superseded in part: the ring dummies now sit at the array pitch with both plates on VSS, and the
bottom-plate lines run on Metal3 under a VSS grid (divider layout note). The row order below
still holds.

The first drawn divider passed DRC and LVS, but its extracted zero crossing moved from the
schematic's by up to 3.3 mV, depending on how the rows and the bottom-plate lines were arranged.
LVS cannot see this, because every unit is still on the right nets.

| Rows | Bottom-plate lines | Ring gap (um) | Shift from Magic's couplings (mV) |
| --- | --- | --- | --- |
| P N P N ... | along the rows, with collectors | 0 | +0.9 |
| P N N P P N N P P N | along the rows, with collectors | 0 | -3.3 |
| P N N P P N N P P N | up the columns | 0 | -2.5 |
| P N P N ... | up the columns | 0 | +1.7 |
| P N P N ... | up the columns | 0.75 | +0.1 |
| P N N P P N N P P N | up the columns | 1.5 | -4.3 |

The shift is computed as the change of (Cb + c(XP, BBP) - c(XP, BBN)) / (Ca + c(XP, BAP) - c(XP, BAN)),
and the testbench confirms it (for example +0.9 mV on the first layout).

## Cause

Two things gave one bank more wiring coupling per unit than the other.

The ring dummies at the row ends have their bottom plates tied to the top plate, so that LVS
drops them. At the array pitch each such plate lies 0.3 um from the Metal5 plate of the unit
beside it and coupled about 0.5 fF to it. Moving the two ring columns out by 1.5 um took 3.7 fF
off c(XP, BBP) and 1.2 fF off c(XP, BAP). A few fF of this on 350 fF of Ca is a few mV of trip.

Rows in the order P N N P P N N P P N halve the strip-to-strip coupling between XP and XN,
but they leave row gaps with XP on both sides. Wiring under such a gap couples to XP alone and
no longer cancels against XN, and the shift grew to between -2.5 and -4.3 mV.

## Fix

The rows alternate P and N, the four bottom-plate nets run up every column so that each net's
lines cross the same row gaps, and the ring columns stand 0.75 um further out than the pitch.
The extracted zero is now within 0.13 mV of the schematic's at every corner.
