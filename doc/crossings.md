# Corner crossings

The sign-off runs every row at three corners: tt (1.20 V, 27 C), ss_cold (slow MOS and
worst-case passives, 0.90 V, -40 C) and ff_hot (fast MOS and best-case passives, 1.32 V, 85 C).
The specification's ranges allow other combinations, so each block's shortest bench was run
once at eight crossings that the three corners do not cover. Passives are typical where the
table does not name them.

| Crossing | MOS | Passives (rhigh, MIM) | Rail | Temperature |
| --- | --- | --- | --- | --- |
| ss_m40_typ | slow | typical | 0.90 V | -40 C |
| ss_85_typ | slow | typical | 0.90 V | 85 C |
| ff_85_low | fast | best case | 0.90 V | 85 C |
| ff_m40_low | fast | best case | 0.90 V | -40 C |
| tt_wcs | typical | worst case | 1.20 V | 27 C |
| tt_bcs | typical | best case | 1.20 V | 27 C |
| ss_bcs | slow | best case | 0.90 V | -40 C |
| ff_wcs | fast | worst case | 1.32 V | 85 C |

The rail sets the supply of the benches that run at `{vdd}` (bias start-up, stability, divider
and latch). The trip and step benches set their own rail, so there the crossing sets process,
passives and temperature only.

## Results

`make crossings` ran the benches on 2026-12-22, before the commit that added this page, with
the divider, preamplifier and latch extracted and the bias, clock generator and counter as
schematics, without mismatch. The table was written from its run folders by
`scripts/crossings_table.py`, which marks a figure outside its limit and a missing figure.

| Crossing | Bias start-up (us) | Phase margin (deg) | Divider zero (V) | Latch decision (ns) | Trip point (V) | Step to BOR (clocks) |
| --- | --- | --- | --- | --- | --- | --- |
| ss_m40_typ | 0.41 | 103.9 | 1.08011 | 6.60 | 1.0805 | 2.239 |
| ss_85_typ | 0.36 | 101.9 | 1.08005 | 6.20 | 1.0795 | 1.201 |
| ff_85_low | 0.32 | 103.0 | 1.07916 | 3.62 | 1.0795 | 1.162 |
| ff_m40_low | 0.38 | 101.9 | 1.08012 | 3.44 | 1.0805 | 2.182 |
| tt_wcs | 0.47 | 101.4 | 1.08008 | 2.46 | 1.0795 | 2.243 |
| tt_bcs | 0.36 | 102.3 | 1.08010 | 2.44 | 1.0795 | 1.175 |
| ss_bcs | 0.34 | 103.0 | 1.08013 | 6.57 | 1.0805 | 2.198 |
| ff_wcs | 0.45 | 102.5 | 1.07913 | 2.04 | 1.0785 | 1.218 |

| Bench | Block | Limit |
| --- | --- | --- |
| startup | bias | settles within 5 us (bias_startup) |
| stability | preamplifier in offset storage | phase margin of at least 60 deg (autozero_phase_margin) |
| divider | divider alone | zero crossing within 1.078 to 1.082 V (divider_zero, own row) |
| latch | latch alone | decision within 40 ns on 1 mV (latch_decision, own row) |
| trip | core | trip point within 1.060 to 1.100 V, no mismatch |
| step | whole circuit with the counter | BOR within 3 clocks of the step |

Every block works and every figure holds at every crossing, so no block was mended and no
crossing became a row. The lowest margins are the divider's zero at the fast corner and 85 C,
1.0791 V against 1.078 V, which comes from switch leakage out of VREF through its 10 kohm source
as at ff_hot, and the trip point at ff_wcs, 1.0785 V. The step bench starts its step at the phase
that is worst at ss_cold (see the step-phase note), so at the other crossings it often reads
about 1.2 clocks, because the decision that the slow corner misses is already low there.

## Clock watchdog

The clock watchdog was added after the run above. `make crossings` now runs its bench as well.
Its figures at the eight crossings, from `signoff sim sweeps/sweeps.toml clockwatch` on the
content of commit 5ea86d8 (schematic, no mismatch), are in the clock-watchdog note: every
timeout lies within 2.89 to 6.90 us, inside its 2.5 to 10 us window, the worst recovery is
8.2 ns against 30 ns, and it never fired with the clock running.

