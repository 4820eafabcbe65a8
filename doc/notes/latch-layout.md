# Latch layout: DRC and extraction

The latch is drawn as two mirror halves about a vertical axis, with device rows separated by
routing channels. Three things went wrong on the way to a clean, balanced layout.

## pSD spacing between PMOS devices

Each PMOS PCell draws its own pSD 0.18 um beyond its active area. Devices placed 0.6 um apart
therefore left a 0.24 um gap between two pSD shapes, under the 0.31 um pSD space (pSD.b), and
KLayout's deck reported eleven errors. One pSD box now covers each PMOS row, so the gaps are
gone.

## Metal2 area at via stacks

A via stack from Metal1 to Metal3 with no Metal2 wire leaves a Metal2 pad of 0.29 by 0.22 um,
which is under the 0.144 um2 minimum area (M2.d). Such pads are now 0.5 by 0.3 um, or
stretched along the channel where a neighbour sits close by.

## STROBE coupling on the crossing tracks

OP and ON must cross the axis to reach the cross-coupled gates on the far half. Exact mirror
symmetry is impossible at the crossing, so the two crossing tracks sit on neighbouring Metal2
tracks of equal length. In the first extraction the ON crossing track was one pitch nearer the
STROBE track, and nothing screened it near the axis. STROBE coupled 1.516 fF to ON and 1.376 fF
to OP, so each rising STROBE put 0.17 fC more on ON than on OP.

OP and ON now each have a second track to their own gates, one above and one below the
crossing pair, running to within 0.12 um of the axis. They screen the crossing tracks from
STROBE. After the change STROBE couples 1.657 fF to OP and 1.671 fF to ON. On a staircase of
0.1 mV input steps at typical, the extracted latch switches between -0.2 and -0.1 mV in both
directions, against 0 to 0.1 mV up and 0 to -0.1 mV down on the schematic. The residual offset
of about -0.15 mV is divided by the preamplifier gain before it reaches the trip point.

## Wire load on OP and ON

The schematic carried 1 fF on OP and ON as an estimate. The drawn outputs carry 8.55 fF each,
mostly from the Metal3 verticals that join the NMOS and PMOS rows and the long OP and ON tracks
to the precharge devices. The decision at typical takes 2.45 ns instead of 1.73 ns, which is
far inside the resolve window.
