# No-fill markers hide the divider's edge couplings from Magic

Superseded in part: the divider now draws no no-fill markers, so its extraction carries the
couplings of the view without markers below. Fill is not yet kept off the top plates, which
signoff/pending lists.

The divider's extraction shows no coupling between XP and XN, although the two top plates run as
TopMetal1 strips 1.98 um apart along every row. The older array extracted 73 fF there. The
cause is the no-fill markers (datatype 23) that the divider's layout draws over the array on
Metal3 to TopMetal2. The kit's Magic input rules read each of them as an obstruction type of its
metal (126/23 becomes obsm6, cut by TopMetal1 itself), so the marker fills every gap between the
strips. Magic then finds no strip edge facing empty space, and the sidewall and fringe terms,
which it computes at such edges, drop out. Only the couplings through overlapping areas are
left.

## Probe

`make divider-fill-probe` at commit 32ed263 runs scripts/fill_marker_probe.py, which extracts
small test cells and the built divider GDS with Magic 8.3, the kit's magicrc and the settings of
a capacitance-only extraction. The test cells are two TopMetal1 strips 2.52 um wide and 70 um
long at the divider's row pitch of 4.5 um, alone and over a row of 3 x 3 um MIM units each, with
and without a TopMetal1 no-fill box over both. Figures are in fF.

| Cell | Strip to strip | Strip to own bottom plate | Strip to other bottom plate | Strip to substrate |
| --- | --- | --- | --- | --- |
| strips | 4.89 | | | 4.17 |
| strips under a marker | 0 | | | 1.00 |
| strips over MIM units | 5.21 | 6.17 | 0.77 | 2.80 |
| strips over MIM units under a marker | 0 | 2.42 | 0 | 0 |

The divider was extracted the same way as built and with every datatype-23 shape removed. The
view as built reproduces the own-bank couplings of `signoff extract` exactly (3.04 and 6.56 fF).

| From XP to | BAP | BBP | BAN | BBN | XN | VSS |
| --- | --- | --- | --- | --- | --- | --- |
| as built | 3.04 | 6.56 | 0 | 0 | 0 | 2.02 |
| without markers | 8.01 | 17.32 | 1.77 | 3.81 | 43.5 | 18.5 |

The same target then runs the scaled-coupling run of the divider layout note on both views at
tt. The view without markers gives a zero of 1.08006 V against 1.07996 V as built, because the
larger couplings still stand in the bank ratio on each side. Its rail gain in PH2, the
differential step over the 20 mV rail step with 40 fF on each top plate, is 0.523 V/V against
0.570 V/V. Scaled by 20%, its own-bank groups move the zero by up to 4.9 mV and its other-bank
groups by up to 1.1 mV, against 1.9 mV and nothing as built.

## Consequence

Every bench that simulates the extracted divider misses about 80 fF on each top plate, 43.5 fF of
it to the other top plate, and the model reads its Ca, Cb and CT from the same netlist. The zero
crossing hardly moves: the view without markers lies 0.08 mV from the schematic's zero, inside
the divider_zero limits. The rail gain in the zero-crossing testbench, though, is 0.570 V/V on
the extracted block where the couplings give 0.523 V/V, and the benches of the whole monitor
overestimate it in the same way.

## Fix

The markers must stay out of the GDS that is extracted. Density rules are applied only to a
cell marked as a finished tile, which the divider is not, so the block can be drawn without
them, and the fill step of the finished core can carry its own keep-out instead. The layout at
commit 32ed263 still draws the markers, so the extracted figures of the divider layout note and
every sign-off figure on the extracted divider come from the view as built.
