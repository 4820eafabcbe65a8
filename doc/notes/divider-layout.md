# Divider layout

The divider is drawn by layout/bor_divider.py as one array of 3 x 3 um cap_cmim units with its ten
bottom-plate switches underneath. The array has 10 active rows of 16 units inside a ring of
dummy units, so it holds 158 active units, two spare dummies and the 56 units of the ring.

## Array

The active rows alternate between the two top plates, starting with XP at the bottom. Every XN
unit sits at the point reflection of an XP unit through the centre of the array, so CaN and CbN
are CaP and CbP turned by 180 degrees. On each side the Ca units follow a diagonal lattice of
step 3 along the row, shifted by one column from row to row (offsets 1, 3, 2, 0, 1 on the XP
rows). Each bank is spread over the whole array, and the centroids of Ca and Cb lie within 0.007
of a pitch of each other, so a linear gradient cancels in Cb/Ca.

| Bank | Units | Top plate | Bottom plate | Rows |
| --- | --- | --- | --- | --- |
| CaP | 25 | XP | BAP | 0, 2, 4, 6, 8, five a row |
| CbP | 54 | XP | BBP | 0, 2, 4, 6, 8, eleven a row (ten in row 4) |
| CaN | 25 | XN | BAN | 1, 3, 5, 7, 9 |
| CbN | 54 | XN | BBN | 1, 3, 5, 7, 9 |

Row 4 ends one unit early and row 5 starts one unit late. Those two positions hold spare dummies.

## Top plates

Each active row has one TopMetal1 strip over its active units, the same width as the PCell's own
top metal. The strip of an XP row goes up through a TopVia2 over its leftmost unit, and a TopMetal2
stub carries it over the left ring column to the XP bus, which runs up that column on TopMetal2.
The XN rows mirror this on the right.

The ring dummies sit at the array pitch with both plates on VSS. Each end of an active row has
a TopMetal1 pad of its own over the ring dummy (and over the spare beside it in rows 4 and 5),
tied to the dummy's bottom plate through a TopVia1 outside the MIM. The ring rows at the top and
bottom have one strip across the whole width, tied the same way.

## Bottom plates and switches

Under every column run four Metal3 lines, one for each of BAP, BBP, BAN and BBN, from the lower
ring row to the upper one. A unit reaches its own line through a Metal4 landing and two via
stacks under its plate. A Metal4 grid on VSS fills the row and column gaps between the Metal5
plates and covers the ring, so the top plates see no bottom-plate line. Below the array the lines step down to
Metal4 to cross the Metal3 bottom-plate tracks, and the supplies and VREF run on Metal4 tracks
beneath those. The clock lines are on Metal3 below the switches, more than 20 um from the lowest
top-plate strip.

The switches for XP are in the left half and those for XN are their mirror images in the right
half. The PMOS switches share an NWell with a tap on VDD, and each half has a substrate tap on
VSS.

## Extracted couplings

These are the capacitors of `signoff extract signoff/divider.toml bor_divider` at commit 08986d9
(capacitance only, the extracted block), in fF. XN has the same figures with P and N swapped,
within 0.5 fF.

| From XP to | BAP | BBP | BAN | BBN | XN | VSS | VREF, VDD, PH1, PH1B, PH2, PH2B |
| --- | --- | --- | --- | --- | --- | --- | --- |
| fF | 8.00 | 17.31 | 1.77 | 3.81 | 43.49 | 18.88 | 0 |

What is left reaches each top plate from the edges of its strips, and it stands close to the
bank ratio on both sides (17.31 / 8.00 = 2.164 and 3.81 / 1.77 = 2.15, against 2.16), which is
why the extracted zero lands within 0.1 mV of the schematic's. The older array, whose
bottom-plate lines were on Metal4 under the row gaps, extracted 10.4 fF to BAP, 19.8 fF to BBP,
3.6 fF to BAN, 5.0 fF to BBN and 73 fF to XN. The 43.5 fF between XP and XN comes from the
adjacent TopMetal1 strips. It moves no zero crossing, but it lowers the rail gain in PH2.

The first extraction of this array read 3.04 and 6.56 fF to the own banks and nothing to XN,
because the layout then drew no-fill markers over the array, which Magic reads as obstructions
(no-fill marker note). The layout draws no marker now.

## Couplings scaled by group

`make divider-coupling` at commit 08986d9 takes the extracted netlist above, sorts its coupling
capacitors into groups by the nets they join, and runs the zero-crossing testbench at tt once
with every capacitor of one group scaled by -20% and once by +20%, both top plates' capacitors
together. It prints the table below and writes it to `build/divider-coupling/divider_coupling.md`.
The unscaled extraction gives a zero of 1.08007 V. ngspice prints the zero to 10 uV.

| Group | Joins | Total (fF) | Zero at -20% (V) | Zero at +20% (V) | Shift at -20% (mV) | Shift at +20% (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| own_ca | XP-BAP, XN-BAN | 16.00 | 1.08495 | 1.07523 | +4.88 | -4.84 |
| own_cb | XP-BBP, XN-BBN | 34.61 | 1.07520 | 1.08493 | -4.87 | +4.86 |
| other_ca | XP-BAN, XN-BAP | 3.55 | 1.07899 | 1.08114 | -1.08 | +1.07 |
| other_cb | XP-BBN, XN-BBP | 7.59 | 1.08113 | 1.07900 | +1.06 | -1.07 |
| vss | top plate to VSS | 37.34 | 1.08007 | 1.08007 | +0.00 | +0.00 |
| vdd_vref | top plate to VDD or VREF | 0 | empty | empty | empty | empty |
| clocks | top plate to PH1, PH1B, PH2, PH2B | 0 | empty | empty | empty | empty |
| xp_xn | XP-XN | 43.49 | 1.08007 | 1.08007 | +0.00 | +0.00 |
| top_other | top plate to any other net | 0 | empty | empty | empty | empty |
| no_top | no top plate | 1038.17 | 1.08007 | 1.08007 | +0.00 | +0.00 |

Only the couplings to the bottom plates move the zero, by about 3 mV per fF on each top plate's
Ca and 1.4 mV per fF on its Cb, in opposite directions. Each unit's edge coupling to its
own plate is the same for a Ca and a Cb unit, so an error of the extraction scales both groups
together and cancels. Scaled alone by 20%, one group moves the zero by 4.9 mV, more than the
2 mV that the divider_zero row allows, so the row relies on the two groups keeping their ratio,
which the unit array gives by construction. The couplings to VSS, between the top plates and
between the bottom plates only load the plates and the switches.

## Zero-crossing testbench

bench/divider_zero.sp runs the extracted divider alone with two clocks at held rails of 1.07 V and
1.09 V and interpolates the rail at which V(XP) - V(XN) changes sign late in PH2. Ideal switches
with 2 kohm of on resistance hold both top plates at VDD - 0.3 V until 5 ns before PH1 falls, and
40 fF on each top plate stands in for the preamplifier's gates. The figures ratio_p and ratio_n
are the rail at each side's own zero divided by the settled VREF, which is Cb/Ca as the top plate
sees it, wiring included. On the schematic they read 2.1597 to 2.1602.

The table comes from `signoff sim signoff/divider.toml divider --corner CORNER` at commit 08986d9,
which runs the extracted block and the schematic.

| Corner | Schematic (V) | Extracted (V) | Extracted ratio_p, ratio_n |
| --- | --- | --- | --- |
| tt | 1.07998 | 1.08007 | 2.1600, 2.1604 |
| ss_cold | 1.08000 | 1.08008 | 2.1600, 2.1604 |
| ff_hot | 1.07903 | 1.07913 | 2.1599, 2.1604 |

The ff_hot zero sits 1 mV low on the schematic too, because the switches leak about 43 nA out
of VREF at 85 C and the 10 kohm source resistance drops it to 0.49957 V (vref_v).
