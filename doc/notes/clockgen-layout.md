# Clock generator layout

The clock generator is drawn by `layout/bor_clockgen.py` as one row of gates with the td
resistor and the MIM capacitors in a second row above it. The cell is 46.46 by 26.10 um
(1212.6 um2) with its origin at the south-west corner.

Each gate is one column, or two for a NOR or NAND, with its PMOS below and its NMOS above a
routing channel of five Metal2 tracks. The VDD rail runs along the south edge over the n-well
tap, and the VSS rail runs along the north side of the NMOS over the substrate tap. Both rails
are Metal1 and span the whole width. Inputs are tapped over the source side of each column and
outputs on the drain strip, and Metal1 stubs join them to the tracks. Metal3 verticals carry
every output down to the south edge and CLK in from the north edge.

From west to east the row holds the input buffer, XMCLR and the td threshold chain, the strobe
gates and XE1 and XE2 for PH1E. The two non-overlap halves follow, XNR1 at the outer end of the
PH1 half and XB1C next to the axis, so the four phase outputs leave the cell side by side in
the middle of the south edge. North of the VSS rail, XRD stands beside XCD, and the four delay
units XC1A, XC1B, XC2B and XC2A stand in one row centred on the axis. All the MIM bottom plates
are one Metal5 plate on VSS, tied to the rail on the axis.

## Ports

| Port | Layer | Centre (x, y) um | Edge |
| --- | --- | --- | --- |
| CLK | Metal3 | 1.05, 26.00 | north |
| STROBE | Metal3 | 18.42, 0.10 | south |
| PH1EB | Metal3 | 20.88, 0.10 | south |
| PH1E | Metal3 | 22.11, 0.10 | south |
| PH1 | Metal3 | 33.83, 0.10 | south |
| PH1B | Metal3 | 35.06, 0.10 | south |
| PH2B | Metal3 | 35.78, 0.10 | south |
| PH2 | Metal3 | 37.01, 0.10 | south |
| VDD | Metal1 rail, y 0.40 to 1.00 | 0.30, 0.70 | west and east |
| VSS | Metal1 rail, y 8.70 to 9.30 | 0.30, 9.00 | west and east |

Metal4 is free over the block except for six via pads of 0.39 um, where the MIM plates come
down to Metal3. They lie in the band from y = 10.19 to 11.40 um between x = 13.5 and 41.9 um,
so the core's Metal4 lines must cross the block outside that band.

## Matching

The PH2 half is the mirror image of the PH1 half about x = 35.42 um, devices, stubs, tracks
and delay units included. PH1 and PH2 must each reach the NOR at the far end of the other half,
so they cross the axis on two tracks of equal length. ADONE runs the whole row on the track
between them, so each phase has ADONE on one side.

In the first arrangement PH1 sat beside ADONE and PH2 one track further away. The extraction
of that layout on the working tree before commit e38c2a5
(`signoff run signoff/clockgen.toml --only pex`) put 6.51 fF of wiring on PH1 and 5.52 fF on
PH2, 2.21 fF of it from PH1 to ADONE. With ADONE between them, the extraction of the
configuration's run below gives the following totals of wiring capacitance.

| Net | PH1 half | PH2 half |
| --- | --- | --- |
| PH1, PH2 | 6.31 fF (2.26 fF to ADONE) | 6.44 fF (2.10 fF to ADONE) |
| PH1B, PH2B | 2.05 fF | 2.00 fF |
| P1D1, P2D1 | 3.84 fF | 3.55 fF |
| P1D2, P2D2 | 3.48 fF | 3.34 fF |
| P1, P2 | 4.16 fF | 2.70 fF |

P1 carries more because it also drives XE1, the only gate that one phase has and the other
has not. The remaining differences of about 0.3 fF come from each crossing track passing over
the other half's neighbouring tracks.

## The td resistor

XRD is drawn with the PCell's bends as 12 legs of 13.55 um (b = 11), 8.4 by 15.5 um beside the
14 by 14 um XCD. The schematic carries the same l and b, which the kit's model counts as
170.05 um, against the 170 um of the straight resistor before. Magic measures the drawn
resistor along its centre line as 175.58 um, which LVS does not compare, and the extracted
netlist keeps the schematic's l=13.55u b=11.

## Timing on the block

The bench (`bench/clockgen_timing.sp`) runs three clocks of the monitor benches' 1 MHz clock
and loads the outputs with the core's switch and latch gates as bench capacitors. The table
gives the run of `signoff run signoff/clockgen.toml` at commit e38c2a5 on the extracted block
and the runs of `signoff sim signoff/clockgen.toml clockgen --corner CORNER --schematic` at the
same commit.

| Corner | td, extracted | Gaps (PH1 rising, PH2 rising), extracted | td, schematic | Gaps, schematic |
| --- | --- | --- | --- | --- |
| tt | 104.27 ns | 2.46, 2.40 ns | 101.77 ns | 2.19, 2.15 ns |
| ss_cold | 184.08 ns | 5.33, 5.17 ns | 178.94 ns | 4.69, 4.58 ns |
| ff_hot | 61.31 ns | 2.06, 2.02 ns | 59.76 ns | 1.84, 1.81 ns |

The drawn DRAMP node carries 6.85 fF of wiring, 5.12 fF of it to VSS, and td is 2.5 to 3%
longer than on the schematic. DRC, LVS and the extraction pass. td and the smallest gap miss
their rows on both views (see the note on the clock generator's timing window).
