# Bias cell layout

The bias cell is 51.9 by 24.3 um (1261 um2). Three device rows stand between a Metal1 VSS rail
over the substrate tap at the bottom and a Metal1 VDD rail over the well tap at the top. The
lowest row holds the unit XM1 and the eight pair units, the middle one the cascodes, the start-up
device XM8 and the detector, and the top one the PMOS mirror. The two inverters of the output
buffer sit at the west end, each NMOS under its PMOS on one gate column, and the two resistors
stand at the east end. The rows are joined by Metal2 tracks in the channels between them, and
NBIAS and BIAS_OK leave on Metal3. Nothing is drawn on Metal4.

## Matching

The unit row reads D A B C D 1 E F G H D, where 1 is XM1, A to H are XM2A to XM2H and D is a
dummy with gate, source and drain on VSS. All eleven devices share one orientation on a 3.2 um
pitch, so the pair's centroid is XM1's centre. The mirror row reads D 3A 4A 5 4B 3B D on a
5.4 um pitch, with the end dummies tied to VDD, so XM3, XM4 and XM5 have one common centroid.

XRD and XR stand side by side in the same orientation, with all their legs on one 0.68 um pitch
and one pitch left free between them. XRD comes first, so that both signal heads (DETECT_SOURCE
and PAIR_SOURCE) face each other in the middle and their wires run below the resistors. No wire
crosses a resistor body.

## Bent resistors

Both resistors carry the PCell's own l and b in the schematic, as the sign-off's rules on bent
resistors ask. The model counts (b+1) l plus b bends of 0.677 um.

| Resistor | Straight length | Drawn | Model length | Magic's centre line |
| --- | --- | --- | --- | --- |
| XR | 40.6 um | l=19.96u b=1, two legs | 40.597 um | 41.1 um |
| XRD | 140 um | l=16.91u b=7, eight legs | 140.02 um | 143.5 um |

## Pins

| Pin | Layer | Centre (um) | Edge |
| --- | --- | --- | --- |
| VSS | Metal1 rail, y -2.0 to -1.4, whole width | -5.9, -1.7 | west and east |
| VDD | Metal1 rail, y 21.5 to 22.1, whole width | -5.9, 21.8 | west and east |
| NBIAS | Metal3, 0.22 um wide | 17.94, -1.9 | south |
| BIAS_OK | Metal3, 0.22 um wide | -2.17, 22.2 | north |

The cell runs from (-6.2, -2.0) to (45.7, 22.3) in its own coordinates.

## Results

`signoff run signoff/bias.toml` on commit b10d170 passed DRC, LVS (26 devices and 4 ports) and
the extraction, which adds 97.1 fF of wiring. The start-up row bias_startup_block (at most
5 us) and the unit current, one of the six tail copies in the deck, came out as below on the
extracted cell. The schematic column comes from `signoff sim signoff/bias.toml startup
--schematic` at each corner on the same commit.

| Corner | Settle, extracted | Settle, schematic | Unit current, both views |
| --- | --- | --- | --- |
| tt | 0.440 us | 0.418 us | 0.532 uA |
| ss_cold | 0.517 us | 0.478 us | 0.251 uA |
| ff_hot | 0.360 us | 0.343 us | 1.070 uA |

The wiring slows the start-up by 5 to 8%, and the current is the same in both views.

## XR and XRD heads too close

In the first draft XR followed XRD's last leg at the same 0.68 um pitch. The two PCells' silicide
blocks then merged, and XR's near head broke four rules (Sal.e, Rhi.a, Rhi.d and Rhi.f in
KLayout's deck). One free pitch between the resistors fixed all four.

## XMC2 as four fingers

The first extraction gave 1.3% less current than the schematic at tt (3.191 uA in the six tail
copies against 3.235 uA). The cause was XMC2, one 16 um finger in the schematic and four fingers
of 4 um in the layout. With the four extracted fingers replaced by one 16 um device, the
extracted cell gave 3.235 uA again, while swapping the resistor terminals or the kit's
pre_layout switch changed nothing. The schematic now carries ng=4 on XMC2, so both views agree.

## Extraction details

Magic gives one VSS dummy 42.5 pm2 of source area and one VDD dummy 40.1 pm2, far more than
their own strips. The dummies sit at zero bias, so this adds no current. Each
resistor body also comes out as a node of its own, tied to nothing but its capacitance (10.1 fF
to VSS under XRD, 3.7 fF under XR), which signoff holds with 1e15 ohm.

## Planted fault

The short-resistor fault now draws XR as two legs of 1.69 um as well as shortening it in the
schematic, so LVS still matches. We applied it to a copy of commit b10d170, ran `make layout`
and `signoff sim signoff/bias.toml startup --corner tt` there. On the extracted cell the unit
current rises from 0.532 to 8.41 uA and the start-up gets faster (0.060 us), so
bias_startup_block cannot catch it. The fault is judged by supply_current in the monitor's own
configuration.
