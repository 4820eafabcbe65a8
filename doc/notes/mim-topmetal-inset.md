# TopMetal1 inset of the cmim PCell

The first drawing of the clock generator's 8 by 8 um delay units placed the upper units and
XCD from the TopMetal1 inset of the 3 by 3 um unit, 0.24 um. KLayout's deck then reported four
TM1.b errors (TopMetal1 space 1.64 um) in `signoff run -j 1 signoff/clockgen.toml` on the
working tree before commit 97e7663. Two were between each lower unit's top plate and the
TopMetal1 strip of the upper unit's island, 1.62 um apart, and two were between XCD and the
upper unit of the PH1 column, 1.51 um apart.

The PCell snaps its TopMetal1 to the grid of its MIM vias, so the inset depends on the size:
0.24 um on a 3 um unit, 0.22 um on an 8 um unit and 0.07 um on the 14 um XCD. The layout
script now reads the 8 um unit's TopMetal1 box from the PCell before it places the upper row,
and XCD moved 0.8 um west. DRC passes at commit 97e7663.
