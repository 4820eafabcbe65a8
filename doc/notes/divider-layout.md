# Divider layout

The divider is drawn by layout/bor_layout.py as one array of 3 x 3 um cap_cmim units with its ten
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

Each row has one TopMetal1 strip over its units, the same width as the PCell's own top metal.
The XP strips run out to the left into a vertical bus, and the XN strips run out to the right. The
strips also pass over the ring dummies at both ends of the row. Those dummies have their bottom
plate tied to the strip through a TopVia1 outside the MIM, so they are shorted, and LVS drops
them. The ring rows at the top and bottom are dummies on VSS in the same way.

## Bottom plates and switches

Under every column run four Metal4 lines, one for each of BAP, BBP, BAN and BBN, from the lower
ring row to the upper one. A unit connects to its own line with two Via4 under its plate. The
lines are shielded by the Metal5 plates except in the 0.3 um gaps between rows, and every line
crosses all of them. Each gap has an XP strip on one side and an XN strip on the other, so
both top plates see each bottom-plate net alike. Below the array the lines land on Metal3
tracks, and the supplies and VREF run on Metal4 tracks beneath those. The clock lines are on
Metal3 below the switches, more than 20 um from the lowest top-plate strip.

The switches for XP are in the left half and those for XN are their mirror images in the right
half. The PMOS switches share an NWell with a tap on VDD, and each half has a substrate tap on
VSS.

## Extracted couplings

From `signoff extract`, capacitance only, in fF. XN has the same figures with P and N swapped.
There is no coupling from either top plate to VREF, VDD or any clock line.

| From XP to | BAP | BBP | BAN | BBN | XN | VSS | VREF, VDD, PH1, PH1B, PH2, PH2B |
| --- | --- | --- | --- | --- | --- | --- | --- |
| fF | 10.38 | 19.79 | 3.57 | 4.99 | 73.0 | 17.9 | 0 |

The 73 fF between XP and XN comes from the adjacent TopMetal1 strips. It moves no zero
crossing, but it lowers the differential rail gain in PH2 from 0.57 to 0.50 V/V with 40 fF of
preamplifier load. A row pitch of 5.5 um instead of 4.5 um brought it to 44 fF and the gain to
0.52 V/V, and moved the zero by -0.8 mV, so we kept the compact array.

## Zero-crossing testbench

bench/divider_zero.sp runs the extracted divider alone with two clocks at held rails of 1.07 V and
1.09 V and interpolates the rail at which V(XP) - V(XN) changes sign late in PH2. Ideal switches
with 2 kohm of on resistance hold both top plates at VDD - 0.3 V until 5 ns before PH1 falls, and
40 fF on each top plate stands in for the preamplifier's gates. The figures ratio_p and ratio_n
are the rail at each side's own zero divided by the settled VREF, which is Cb/Ca as the top plate
sees it, wiring included. On the schematic they read 2.1597 to 2.1602.

| Corner | Schematic (V) | Extracted (V) | Extracted ratio_p, ratio_n |
| --- | --- | --- | --- |
| tt | 1.07998 | 1.08009 | 2.1600, 2.1604 |
| ss_cold | 1.08000 | 1.08010 | 2.1600, 2.1604 |
| ff_hot | 1.07903 | 1.07916 | 2.1599, 2.1604 |

The ff_hot zero sits 1 mV low on the schematic too, because the switches leak about 43 nA out
of VREF at 85 C and the 10 kohm source resistance drops it to 0.49957 V (vref_v).
