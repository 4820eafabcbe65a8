# Clock generator outside its timing window

Fixed in commit 72d9344: td now comes from rppd instead of rhigh (section "The fix" below), and
`signoff/clockgen.toml` signs off. The table and the section on td record the failure.

The clock generator's own rows in `signoff/clockgen.toml` hold td between 60 and 160 ns and
both non-overlap gaps between 5 and 20 ns. The gaps are met on both views since the delay units
grew to 8 by 8 um. td missed at ss_cold with rhigh. The figures below are from commit 97e7663,
extracted by `signoff run -j 1 signoff/clockgen.toml` and on the schematic by
`signoff sim signoff/clockgen.toml clockgen --corner CORNER --schematic -j 1`.

| Row | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| clockgen_td, schematic | 101.77 ns | 178.94 ns, missed | 59.76 ns, missed |
| clockgen_td, extracted | 104.41 ns | 184.31 ns, missed | 61.40 ns |
| clockgen_gap, schematic | 7.66 ns | 16.67 ns | 6.29 ns |
| clockgen_gap, extracted | 8.09 ns | 17.60 ns | 6.66 ns |
| clockgen_gap_max, schematic | 7.71 ns | 16.79 ns | 6.32 ns |
| clockgen_gap_max, extracted | 8.17 ns | 17.80 ns | 6.72 ns |

## td

td is the time XRD and XCD take to charge DRAMP to the switching point of XTH1, so it follows
the RC product. It spreads by 3.0 to 1 between ss_cold and ff_hot on both views, while the
window allows 2.67 to 1, so no length of XRD alone can bring both ends inside. The rail is not
the cause: with the rail at 1.20 V at every corner the schematic gives 170.05 ns at ss_cold and
59.71 ns at ff_hot (`--at vdd=1.2`, commit e38c2a5), still 2.85 to 1. The spread comes from the
resistor and capacitor corners and from the resistor's temperature (rhigh's first-order
coefficient is -2300 ppm/K in the kit's model, about +15% at -40 C and -13% at 85 C). Narrowing
it needs a delay whose corners partly cancel, for example rhigh in series with a resistor of
positive temperature coefficient.

## The fix

rppd has 234 to 286 ohm per square over the kit's corners (plus and minus 10%, against 1020 to
1700 for rhigh) and 170 ppm/K. A first try on the schematic, XRD as one straight rppd of 888 um
with the 14 by 14 um MIM on a copy of 91e8d66, gave 92.6, 123.9 and 75.4 ns at tt, ss_cold and
ff_hot, a spread of 1.64 to 1. rppd has a fifth of rhigh's sheet resistance, so the drawn delay
takes both a longer resistor and a larger MIM: XRD is 12 legs of 33 um (`rppd w=0.5u l=33u
b=11`) and XCD 14 by 35 um, both running north past the delay units (clock generator layout
note). The block grew from 1452.8 to 2188.3 um2 and the core did not grow, since the watchdog
beside it is taller.

| Row, commit 72d9344 | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| clockgen_td, schematic | 92.35 ns | 125.38 ns | 74.02 ns |
| clockgen_td, extracted | 93.90 ns | 128.34 ns | 75.26 ns |
| clockgen_gap, extracted | 8.09 ns | 17.60 ns | 6.66 ns |
| clockgen_gap_max, extracted | 8.18 ns | 17.82 ns | 6.72 ns |

The extracted figures are from `signoff run signoff/clockgen.toml`, which passed DRC, LVS and
every row, and the schematic ones from `signoff sim ... --schematic -j 1`, both at 72d9344 on
this machine. td now spreads 1.71 to 1 and sits 25% above the window's floor at ff_hot and 20%
below its ceiling at ss_cold. The gaps did not move. The core's own row at the same commit
(`signoff run signoff/core.toml`) passed DRC and LVS and read the extracted trip minus the
schematic's as -0.25, -0.25 and -0.13 mV.

The price is supply current: XCD charges to the rail and is cleared every clock, and at 2.5
times its old area it lifted `supply_current` at tt from 9.12 uA (make signoff run of d7c9cbb)
to 9.64 uA (CI run of 72d9344), against the limit of 10 uA. A smaller XCD with a longer
resistor would give some of that back; it was not tried.

## Gaps (met)

Each gap runs from the fall of one phase to the rise of the other, through the NOR, the delay
pair and the buffers of the rising phase (XD1A and XD1B for PH1, XD2A and XD2B for PH2). The
delay inverters are 1 um long and each drives a MIM unit. With 3 by 3 um units the gap was
about 2 ns at tt and ff_hot (2.02 ns extracted at ff_hot, commit e38c2a5), short of the 5 ns
minimum. The units are now 8 by 8 um, which lifts the smallest gap to 6.66 ns at ff_hot on the
extraction and keeps the largest at 17.80 ns at ss_cold, 2.2 ns inside the 20 ns bound. The
gap spreads 2.7 to 1 between ss_cold and ff_hot against the window's 4 to 1. On the extraction
it may still grow by 12% at ss_cold or shrink by 25% at ff_hot before it leaves the window. td
is unchanged by the new units to within 0.15%.
