# Clock generator outside its timing window

The clock generator's own rows in `signoff/clockgen.toml` hold td between 60 and 160 ns and
both non-overlap gaps between 5 and 20 ns. The block misses two of them on the schematic
already, and the design is unchanged, so the rows keep these bounds and the configuration fails
until a change is decided. The figures below are from commit e38c2a5, extracted by
`signoff run signoff/clockgen.toml` and on the schematic by
`signoff sim signoff/clockgen.toml clockgen --corner CORNER --schematic`.

| Row | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| clockgen_td, schematic | 101.77 ns | 178.94 ns, missed | 59.76 ns, missed |
| clockgen_td, extracted | 104.27 ns | 184.08 ns, missed | 61.31 ns |
| clockgen_gap, schematic | 2.15 ns, missed | 4.58 ns, missed | 1.81 ns, missed |
| clockgen_gap, extracted | 2.40 ns, missed | 5.17 ns | 2.02 ns, missed |
| clockgen_gap_max, both views | 2.46 ns or less | 5.33 ns or less | 2.06 ns or less |

## td

td is the time XRD and XCD take to charge DRAMP to the switching point of XTH1, so it follows
the RC product. It spreads by 3.0 to 1 between ss_cold and ff_hot on both views, while the
window allows 2.67 to 1, so no length of XRD alone can bring both ends inside. The rail is not
the cause: with the rail at 1.20 V at every corner the schematic gives 170.05 ns at ss_cold and
59.71 ns at ff_hot (`--at vdd=1.2`, same commit), still 2.85 to 1. The spread comes from the
resistor and capacitor corners and from the resistor's temperature (rhigh's first-order
coefficient is -2300 ppm/K in the kit's model, about +15% at -40 C and -13% at 85 C). Narrowing
it needs a delay whose corners partly cancel, for example rhigh in series with a resistor of
positive temperature coefficient.

## Gaps

Each gap is set by the other phase's delay pair (XD1A and XD1B, or XD2A and XD2B), two
inverters of L = 1 um loaded by 3 by 3 um MIM units, and by its buffers. The gap is about 2 ns
at tt and ff_hot. If the whole gap scaled with the delay pair, 2.8 times the delay would lift
the ff_hot gap to 5 ns and put ss_cold near 13 ns, inside the 20 ns bound. Larger delay units
or longer delay inverters would do it, and both change the schematic and the layout's delay
row.
