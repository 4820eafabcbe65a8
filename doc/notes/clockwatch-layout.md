# Watchdog layout

layout/bor_clockwatch.py draws the watchdog as one cell of 61.6 by 68.1 um, symmetric about
x = 0. The timer resistor lies alone along the south edge, the two timer capacitors sit side by
side above it, and one pair of transistor rows runs along the north edge between the VSS rail
(y = 58.4 um) and the VDD rail (y = 67.4 um). Wires run on Metal1 to Metal3, and only the
capacitor plates and their vias reach higher.

## Floorplan

The resistor XR is one rhigh PCell of 36 stripes, turned so that the stripes run east to west,
and nothing is drawn over it. Both contacts sit at its east end. The supply end rises to the VDD
rail on a Metal3 line along the east edge, and CHARGE runs west on Metal2 just north of the
resistor and then up the axis on Metal3, between the two capacitors, to the transmission gates.

In the PCell and in the kit's model, `l` is the length of one stripe and each bend counts
2 weff/kappa + ps = 0.677 um, so the schematic now reads `l=57.675u b=35`:
36 x 57.675 + 35 x 0.677 = 2100.0 um, the length of the straight resistor it replaces. Magic
extracts the resistor with the same l, b and ps, and LVS matches it.

XCL (TIMER_LOW) is placed east of the axis and XCH (TIMER_HIGH) is its mirror image to the west.
Above each capacitor a TopMetal1 tab takes the top plate through a TopVia1 to an island of Metal5
and down to Metal3 at x = 2.7 um (mirrored at -2.7 um), and a Metal5 tab takes the bottom plate
into the VSS rail at x = 5.0 um (mirrored at -5.0 um).

The transistor rows are split into columns with one PCell each. From the axis outwards each side
has its NMOS pass gate alone, then its PMOS pass gate above its clear device, then its detector
inverter. The west side is the mirror image of the east side, device for device and wire for
wire. Only the gate nets differ, because the high timer's pass NMOS takes CK where the low
timer's takes CKB. The Schmitt input and the two clock buffers sit west of the timers, and the
output NAND and inverter sit east of them. The source and drain strips of the PMOS row go up to
Metal2 tracks below the VDD rail and those of the NMOS row go down to tracks above the VSS rail.
The gates meet on tracks in the channel between the rows, and Metal3 verticals join each net's
tracks.

## Pins

| Pin | Layer | Centre (um) | Edge |
| --- | --- | --- | --- |
| CLK | Metal3, 0.22 um wide | -18.35, 68.0 | north |
| CLK_OK | Metal3, 0.22 um wide | 14.66, 68.0 | north |
| VDD | Metal1 rail, y = 67.0 to 67.8 um | labelled at -30.5, 67.4 | full width, west and east |
| VSS | Metal1 rail, y = 58.0 to 58.8 um | labelled at -30.5, 58.4 | full width, west and east |

TIMER_HIGH and TIMER_LOW carry text labels on their Metal3 verticals, so the bench can probe
them and set them by `.ic` on any extraction, a patched one included.

Metal4 cannot stay empty over the capacitors, because every path from a MIM plate down to Metal3
passes through Via4 and Via3. The block holds four Metal4 pads of 0.4 x 0.4 um and nothing else
on that layer: at (-2.7, 57.4), (2.7, 57.4), (-5.0, 58.4) and (5.0, 58.4). A Metal4 line of the
core crossing the block must keep clear of the band from y = 56.9 to 58.9 um for |x| below 5.5 um.

## Figures

From `signoff run -j 2 signoff/clockwatch.toml` at commit f845659, on the extracted block
(capacitance only), without mismatch. DRC, LVS and pex passed, and the planted fault
watchdog_never_fires was caught by clock_timeout_max at 14.5 us. The run took 54.5 CPU seconds
(user and system, GNU time), its six bench runs and the fault's six included.

| Corner | Rail | Timeout, high stop (us) | Timeout, low stop (us) | Timeout, mid-rail stop (us) | Recovery (ns) | Current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.90 V | 5.067 | 5.065 | 5.067 | 6.3 | 0.168 |
| tt | 1.32 V | 5.112 | 5.115 | 5.112 | 2.7 | 0.257 |
| ss_cold | 0.90 V | 8.760 | 8.756 | 8.760 | 7.4 | 0.126 |
| ss_cold | 1.32 V | 8.496 | 8.496 | 8.496 | 2.5 | 0.194 |
| ff_hot | 0.90 V | 2.927 | 2.927 | 2.927 | 5.2 | 0.273 |
| ff_hot | 1.32 V | 3.007 | 3.011 | 3.007 | 2.7 | 0.432 |

No run had a false fire. The timeouts are about 1% longer than on the schematic, which gives
5.002 to 5.004 us at tt and 0.90 V (`signoff sim signoff/clockwatch.toml clockwatch --corner tt
--schematic` on the content of commit f845659), mostly because the wiring adds about 10.6 fF to
each timer's 1.23 pF. The shortest timeout keeps 17% above its 2.5 us limit (ff_hot at 0.90 V) and
the longest 12% below its 10 us limit (ss_cold at 0.90 V).

The extraction of the same run gives these loads in fF.

| Net | TIMER_HIGH | TIMER_LOW | CHARGE | CK | CKB | CLK | CLK_OK |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Total wiring | 10.53 | 10.67 | 9.43 | 5.45 | 6.21 | 1.41 | 1.24 |
| To VSS | 6.69 | 6.66 | | | | | |

The two timers couple 1.55 fF to each other. The block bench keeps its own 5 fF on CLK_OK for the line to the counter.

## Clock coupling into the timers

In the first drawing, which was never committed, the timer tracks sat in the gate channel right
beside the CK track, which ran over the whole west timer but stopped over the east one.
`signoff extract signoff/clockwatch.toml` on that drawing gave 0.80 fF from CK to TIMER_HIGH and
0.33 fF to TIMER_LOW, and 0.13 and 0.02 fF from CKB. The clock edge at a stop then kicked the two
timers by different amounts, and in `signoff run signoff/clockwatch.toml` on the same drawing the
high stop at ff_hot and 1.32 V timed out 6.5 ns before the low one. The timer tracks now sit at the far side of the gate channel, beside the quiet
detector outputs, and both clock tracks run past the east timer's vertical. CK now couples
0.147 and 0.136 fF to the two timers and CKB 0.151 and 0.040 fF. The stops at ff_hot and 1.32 V
differ by 4.5 ns, against 3.1 ns on the schematic, where the difference comes from the clock
buffers alone.

## Two DRC errors on the way

Centring the resistor on the axis moved it by half its width, which is no multiple of 5 nm, and
KLayout's deck reported its shapes and the supply line beside it off the 5 nm grid. The shift and
that line's position are now rounded to 10 nm. A track that is only a via pad (a strip or a gate landing on its own vertical) left
0.29 by 0.22 um of Metal2, under the 0.144 um2 minimum area (M2.d), so such tracks are stretched
to 0.7 um.
