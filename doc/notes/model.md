# Behavioural model

The model in `baftrip/model.py` decides once a clock, as the comparator does. The divider puts

    V(XP) - V(XN) = (2 Cb VREF - Ca (VDD1 + VDD2)) / CT

on the top plates, where VDD1 is the rail when PH1E falls and VDD2 the rail at the strobe. A die
judges the rail good when the negated step, less its own input error and a fresh noise sample,
is positive. The input error of a die is the sum of the terms below, each referred to the top
plates, so that it reaches the rail divided by the rail gain G = 2 Ca/CT. The decisions go
through the counter's rule: two consecutive lows assert BOR, eight consecutive highs release it,
and reset asserts it and clears the count.

| Term | Function | Value for one die |
| --- | --- | --- |
| Preamplifier offset after storage | `preamp_residue` | Vos/(A+1) |
| Latch offset | `latch_referred` | Vos,latch/A |
| Charge injection | `charge_injection` | dQ/CT, dQ the charge mismatch of the two feedback switches |
| Capacitor ratio | `bank_mismatch` | Ca and Cb each drawn with sigma(unit)/sqrt(units) |
| VREF leakage | `vref_leakage` | VREF lowered by I R, with R the 10 kohm of the reference source |
| Systematic shift | `systematic_shift` | fixed, from the run without mismatch below |
| kT/C on CT | `kt_over_c` | sqrt(2 kT/CT) on the two plates, times the excess that .noise finds |
| Latch noise | `latch_noise` | noise at the latch inputs during the decision, over A |

The offsets, the ratio error and the systematic shift are drawn once for a die. The two noise
terms are drawn again for every decision. The yield Monte Carlo takes 10,000 dies at each corner
with the seed `YIELD_SEED` (1080), and every die then runs a rising ramp from 0.90 V to 1.20 V
and a falling ramp from 1.20 V to 0.90 V, each in 1 ms and each from reset. The counter counts a
decision at td after the strobe, and the release or assertion rail is read at that edge.
`model.release_v` is the lowest release rail of all 10,000 rising ramps. For a datasheet plot,
`rising_ramp_traces` returns the rail, the decision and BOR at each counting edge of the nominal
die's rising ramp.

## Where the parameters come from

The command bench `model` in `signoff/baftrip.toml` (`python3 -m baftrip.model_bench`) makes its
own block simulations at the corner, from the same header and cells as every other bench, and
writes the parameters it found to `model_parameters.json` in its run folder. Every block runs
with the rail at 1.080 V.

| Parameter | Source |
| --- | --- |
| Ca, Cb | The extracted `bor_divider` in `$SIGNOFF_NETLIST`: every cap_cmim unit at the value that an AC run of one unit gives at the corner, plus the extracted couplings. A bank is each top plate's capacitance to its own bottom plate less its coupling to the other side's bottom plate of the same kind. Bottom plates are told apart by their switches (to VDD for Ca, to VREF for Cb), not by name. |
| CT | Everything on a top plate in the netlist, with the preamplifier's extracted input wiring and the XP to XN coupling counted twice, plus the capacitance of the preamplifier's gates, which the netlist does not hold. The gates' share comes from an AC run of the divider and preamplifier in PH2, whose rail gain is 2 Ca/CT. |
| Unit mismatch | The kit's cap_cmim mismatch line (1% um over the root of the area), read from its library, with the unit's size from the netlist |
| A | Preamplifier with offset storage and a 2 mV differential step on each side of the stored point, biased by `bor_bias`, with CT on each input and the latch as its load |
| Preamplifier offset | 100 copies of the extracted preamplifier in one transient with the kit's MOS and resistor mismatch (seed 11), with NBIAS held at the level that `bor_bias` gives in the gain run. The differential voltage stored on the plates at the end of offset storage is Vos A/(A+1). |
| Charge injection | The same 100 copies: the change of the stored differential voltage as PH1E opens, times CT |
| Latch offset | 40 extracted latches with the kit's mismatch, in ten decks of four (seeds 21 to 30). Each latch bisects its own offset over plus and minus 40 mV in eight strobes at the preamplifier's output common mode, to 0.3 mV. |
| VREF leakage | Operating points of the divider in PH1 and in PH2, with the preamplifier and latch attached, as the current drawn from an ideal 0.500 V reference |
| Noise | .noise of the divider and preamplifier in PH1 (the noise held on the plates, which sets the excess over kT/C) and in PH2 (the noise at the latch inputs) |
| Systematic shift | `bor_core` held at exactly 1.080 V without mismatch and with VREF straight from its source, so that the leakage term is not counted twice. V(OUTN) - V(OUTP) 1 ns before the second and third strobes, divided by A and G, gives the shift. |
| td and the sampling instant | The same run, from the clock generator's own edges |

No parameter comes from the whole-core trip run. At typical only, the bench then bisects the
held rail of `bor_core` as the trip bench does, over 0.984 to 1.176 V with ten decisions (a
0.19 mV bracket), and prints `model.trip_error_mv`, the nominal die's trip point less that of
the transistors.

## Results

All runs below were made on 2026-12-22 with
`/usr/bin/time -v signoff sim signoff/baftrip.toml model --corner CORNER --out build/model-CORNER`
on commit 2eed833, two at a time while other sign-off runs shared the machine. CPU time is user
plus system time of the whole command. At ss_cold and ff_hot `signoff sim` also lists
`model_agreement` as not measured, because the bench compares with the transistors at typical
only, which is the one corner of that row.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| `model.release_v`, lowest release of 10,000 rising ramps | 1.0746 V | 1.0756 V | 1.0722 V |
| Mean release rail | 1.0826 V | 1.0825 V | 1.0818 V |
| Trip point of the nominal die | 1.08009 V | 1.08010 V | 1.07917 V |
| Trip mean of 10,000 dies | 1.08011 V | 1.08011 V | 1.07919 V |
| Trip sigma | 1.87 mV | 1.68 mV | 2.16 mV |
| Trip mean minus and plus 3 sigma | 1.0745 to 1.0857 V | 1.0751 to 1.0852 V | 1.0727 to 1.0857 V |
| Dies with their trip within 1.060 to 1.100 V | 10,000 of 10,000 | 10,000 of 10,000 | 10,000 of 10,000 |
| Falling-ramp assertion, lowest, mean and highest | 1.0716, 1.0795, 1.0872 V | 1.0722, 1.0795, 1.0860 V | 1.0689, 1.0786, 1.0872 V |
| Noise of one decision, referred to the rail | 0.31 mV | 0.21 mV | 0.52 mV |
| Transistor trip point, `bor_core` without mismatch | 1.07989 V | not run | not run |
| `model.trip_error_mv` | +0.20 mV | not run | not run |
| CPU time of the bench | 148.0 s | 111.9 s | 92.9 s |

The parameters behind them:

| Parameter | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| Ca, Cb | 406.3, 877.7 fF | 440.0, 950.4 fF | 372.6, 805.0 fF |
| Cb/Ca | 2.16020 | 2.16018 | 2.16023 |
| CT, netlist and gates | 1471.5 + 205.3 fF | 1577.9 + 171.5 fF | 1365.1 + 289.2 fF |
| G | 0.485 | 0.503 | 0.450 |
| A | 7.27 | 7.93 | 6.66 |
| Preamplifier offset sigma | 1.42 mV | 1.39 mV | 1.45 mV |
| Latch offset sigma | 6.11 mV | 6.14 mV | 6.10 mV |
| Charge injection mismatch sigma | 12.7 aC | 15.2 aC | 11.5 aC |
| Reference current of the off switches | 0.99 nA | below 0.01 pA | 43.2 nA |
| Systematic shift | +0.011 mV | +0.005 mV | -0.011 mV |
| Noise held on the plates, at the latch inputs | 0.104 mV, 0.80 mV | 0.090 mV, 0.47 mV | 0.116 mV, 1.34 mV |

The latch offset over A G is the largest random term at every corner (1.5 to 2.0 mV at the
rail), as in the trip budget. At ff_hot the off switches draw 43 nA through the reference's
10 kohm, which lowers the trip point by 0.93 mV. That is all of the difference between ff_hot and
the other corners. The transistors' trip sigma from the 40-sample trip_spread runs (1.6 to
2.0 mV) lies close to the model's.

The gates of the preamplifier load the top plates more than their wiring does. Their own
capacitance and the Miller part across the pair's gain lower G by 10 to 18% against 2 Ca/CT of
the netlist alone. With CT from the netlist alone, the model's trip sigma at tt was 1.67 mV and
its lowest release 1.0755 V.

The bench adds about 350 CPU s to the sign-off at the three corners, and its fault, which
reruns the row at the three corners, about as much again.

## The 27-unit fault

`tests/faults/cap_units_27.patch` draws CaP with 27 units in the schematic and in the layout, by
turning the spare place of row 4 and the left ring unit of row 0 into CaP units wired to the
BAP line. `signoff run signoff/divider.toml --only lvs` on the patched copy passes, so LVS alone
cannot see the slip.

The model bench on a copy of commit 2eed833 with the patch applied and `make layout` run,
`signoff sim signoff/baftrip.toml model --corner tt` on 2026-12-22, gave `model.release_v` =
1.0347 V (the mean release was 1.0429 V), so `model_ramp_release` (at least 1.05 V) is missed,
as the fault entry in `signoff/baftrip.toml` expects. The same run found the transistors' trip
point at 1.0394 V and the model's nominal trip at 1.0404 V (133.6 CPU s). The fault was run at
typical only.

Note that the systematic term assumes the preamplifier is linear between 1.080 V and the trip
point. With the fault, the rail at 1.080 V lies 41 mV above the trip, the preamplifier output
compresses, and the systematic term comes out at +1.24 mV, about 1 mV more than the
transistors show. For the design as built the rail at 1.080 V lies within 0.3 mV of the trip
point at every corner.

## Limits of the model

- ngspice devices are silent in transient, so both noise terms are estimates from .noise. The
  latch's own device noise is not simulated, and it reaches the input divided by A.
- The latch offsets are bisected with each input driven through 1 kohm. The preamplifier's own
  output impedance, and the kickback it sees, are covered by the systematic run instead.
- 100 preamplifier and 40 latch samples give each sigma to about 7% and 11%.
