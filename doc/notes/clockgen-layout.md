# Clock generator layout

The clock generator is drawn by `layout/bor_clockgen.py` as one row of gates with the td
resistor and the MIM capacitors above it. The cell is 46.46 by 47.10 um (2188.3 um2) with its
origin at the south-west corner. It was 31.27 um tall (1452.8 um2) until XRD became rppd and
XCD grew to 14 by 35 um (clock generator timing note); XRD and XCD now run north past the
delay units, and nothing else moved.

Each gate is one column, or two for a NOR or NAND, with its PMOS below and its NMOS above a
routing channel of five Metal2 tracks. The VDD rail runs along the south edge over the n-well
tap, and the VSS rail runs along the north side of the NMOS over the substrate tap. Both rails
are Metal1 and span the whole width. Inputs are tapped over the source side of each column and
outputs on the drain strip, and Metal1 stubs join them to the tracks. Metal3 verticals carry
every output down to the south edge and CLK in from the north edge.

From west to east the row holds the input buffer, XMCLR and the td threshold chain, the strobe
gates and XE1 and XE2 for PH1E. The two non-overlap halves follow, XNR1 at the outer end of the
PH1 half and XB1C next to the axis, so the four phase outputs leave the cell side by side in
the middle of the south edge. North of the VSS rail, XRD (rppd, 12 legs of 33 um) stands beside
XCD (14 by 35 um), and the four delay
units of 8 by 8 um stand east of XCD in two rows of two, centred on the axis. Each half has its
own column, with XC1A (P1D1) in the lower row and XC1B (P1D2) above it, and XC2A and XC2B are
the mirror image. All the MIM bottom plates are one Metal5 plate on VSS, tied to the rail on
the axis.

The lower units and XCD bring their top plates down to Metal3 in the band just south of them.
The upper units do the same in the space between the rows, where the plate is cut around
their two islands, and their Metal3 lines run north under the lower units below the VSS plate.
The space between the rows is set by the 1.64 um TopMetal1 spacing to the lower unit and by the
plate's 0.6 um enclosure of the upper unit, and the upper row is what makes the cell 5.17 um
taller than with the 3 by 3 um units. XCD moved 0.8 um west to keep its top plate 1.64 um
from the upper unit of the PH1 column.

## Ports

| Port | Layer | Centre (x, y) um | Edge |
| --- | --- | --- | --- |
| CLK | Metal3 | 1.05, 47.00 | north |
| STROBE | Metal3 | 18.42, 0.10 | south |
| PH1EB | Metal3 | 20.88, 0.10 | south |
| PH1E | Metal3 | 22.11, 0.10 | south |
| PH1 | Metal3 | 33.83, 0.10 | south |
| PH1B | Metal3 | 35.06, 0.10 | south |
| PH2B | Metal3 | 35.78, 0.10 | south |
| PH2 | Metal3 | 37.01, 0.10 | south |
| VDD | Metal1 rail, y 0.40 to 1.00 | 0.30, 0.70 | west and east |
| VSS | Metal1 rail, y 8.70 to 9.30 | 0.30, 9.00 | west and east |

Only CLK moved when the delay units grew and again when XCD grew, because the north edge moved up. Metal4 is free over
the block except for eight via pads of 0.39 um, where the MIM plates come down to Metal3. Six of
them lie in the band from y = 10.19 to 11.40 um between x = 12.7 and 41.4 um, and the upper
units' two lie at y = 21.36 to 21.75 um, x = 31.5 to 39.3 um. The core's Metal4 lines must
cross the block outside these places.

## Matching

The PH2 half is the mirror image of the PH1 half about x = 35.42 um, devices, stubs, tracks and
delay units included, with the plate, the islands and their Metal3 lines. PH1 and PH2 must each
reach the NOR at the far end of the other half, so they cross the axis on two tracks of equal
length. ADONE runs the whole row on the track between them, so each phase has ADONE on one side.

In the first arrangement PH1 sat beside ADONE and PH2 one track further away. The extraction
of that layout on the working tree before commit e38c2a5
(`signoff run signoff/clockgen.toml --only pex`) put 6.51 fF of wiring on PH1 and 5.52 fF on
PH2, 2.21 fF of it from PH1 to ADONE. With ADONE between them, the extraction of
`signoff run -j 1 signoff/clockgen.toml` at commit 97e7663 gives the following totals of
wiring capacitance, which for the delay nodes include the extracted top-plate wiring of the MIM
units.

| Net | PH1 half | PH2 half |
| --- | --- | --- |
| PH1, PH2 | 6.31 fF (2.26 fF to ADONE) | 6.44 fF (2.10 fF to ADONE) |
| PH1B, PH2B | 2.05 fF | 2.00 fF |
| P1D1, P2D1 | 5.71 fF (0.60 fF to DRAMP) | 5.14 fF |
| P1D2, P2D2 | 6.69 fF (0.25 fF to DRAMP) | 6.37 fF |
| P1, P2 | 4.15 fF | 2.70 fF |

P1 carries more because it also drives XE1, the only gate that one phase has and the other
has not. The delay nodes of the PH1 half differ from those of the PH2 half mostly by their
coupling to XCD's top plate, which stands beside the PH1 column and has no twin beside the PH2
column. It adds under 1% to the load of a unit, and its effect on the gaps is in the table
below. The remaining differences of about 0.3 fF come
from each crossing track passing over the other half's neighbouring tracks.

## The td resistor

XRD is drawn with the PCell's bends as 12 legs of 13.55 um (b = 11), 8.4 by 15.5 um beside the
14 by 14 um XCD. The schematic carries the same l and b, which the kit's model counts as
170.05 um, against the 170 um of the straight resistor before. Magic measures the drawn
resistor along its centre line as 175.58 um, which LVS does not compare, and the extracted
netlist keeps the schematic's l=13.55u b=11.

## Timing on the block

The bench (`bench/clockgen_timing.sp`) runs three clocks of the monitor benches' 1 MHz clock
and loads the outputs with the core's switch and latch gates as bench capacitors. The table
gives the run of `signoff run -j 1 signoff/clockgen.toml` at commit 97e7663 on the extracted
block and the runs of `signoff sim signoff/clockgen.toml clockgen --corner CORNER --schematic
-j 1` at the same commit.

| Corner | td, extracted | Gaps (PH1 rising, PH2 rising), extracted | td, schematic | Gaps, schematic |
| --- | --- | --- | --- | --- |
| tt | 104.41 ns | 8.17, 8.09 ns | 101.77 ns | 7.71, 7.66 ns |
| ss_cold | 184.31 ns | 17.80, 17.60 ns | 178.94 ns | 16.79, 16.67 ns |
| ff_hot | 61.40 ns | 6.72, 6.66 ns | 59.76 ns | 6.32, 6.29 ns |

The gaps are about 6% longer on the extraction than on the schematic. The PH1 rising gap is 0.08
ns longer than the PH2 one at tt, against 0.04 ns on the schematic, because P1, P1D1 and P1D2
carry more wiring than their PH2 twins. The drawn DRAMP node carries 7.32 fF of wiring, 4.92 fF
of it to VSS and 0.85 fF to the PH1 delay nodes, and td is 2.6 to 3.0% longer than on the
schematic. With the 3 by 3 um units, the run of `signoff run signoff/clockgen.toml` at commit
e38c2a5 gave 6.85 fF on DRAMP and td of 104.27, 184.08 and 61.31 ns, so the new delay row
lengthens td by 0.1 to 0.15%. DRC, LVS and the extraction pass. td misses its row at ss_cold on
both views (see the note on the clock generator's timing window).
