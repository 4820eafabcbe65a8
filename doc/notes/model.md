# Behavioural model

The model in `baftrip/model.py` decides once a clock, as the comparator does. The divider puts

    V(XP) - V(XN) = (2 Cb VREF - Ca (VDD1 + VDD2)) / CT

on the top plates, where VDD1 is the rail when PH1E falls and VDD2 the rail at the strobe. A die
judges the rail good when the negated step, less its own input error and a fresh noise sample,
is positive. The input error of a die is the sum of the terms below, each referred to the top
plates, so that it reaches the rail divided by the rail gain G = 2 Ca/CT. A positive error
raises the trip point. The decisions go through the counter's rule: two consecutive lows assert
BOR, eight consecutive highs release it, and reset asserts it and clears the count.

| Term | Function | Value for one die |
| --- | --- | --- |
| Preamplifier offset after storage | `preamp_residue` | Vos/(A+1) |
| Latch offset | `latch_referred` | Vos,latch/A |
| Charge injection | `charge_injection` | dQ/CT, dQ the charge mismatch of the two feedback switches |
| Capacitor ratio | `bank_mismatch` | Ca and Cb each drawn with sigma(unit)/sqrt(units) |
| Top-plate couplings | `read_divider` | in Ca and Cb, see below |
| VREF leakage | `vref_leakage` | VREF lowered by I R, with R the 10 kohm of the reference source |
| kT/C on CT | `kt_over_c` | sqrt(2 kT/CT) on the two plates, times the excess that .noise finds |
| Preamplifier noise | `noise_terms` | noise at the latch inputs during the decision, over A |
| Latch noise | `noise_terms` | the latch's own input-referred noise, over A |

Each offset is drawn once for a die, about its mean. The three noise terms are drawn again for
every decision. The nominal die has no mismatch, so its trip point is built from the block terms
alone:

    trip = (VREF - I R) Cb/Ca + (Vos/(A+1) + Vos,latch/A + dQ/CT) / G

with every offset at its mean. Nothing in it comes from a run of the whole core, so an error in
any term moves it. For example Cb read 1% high moves it by 10.8 mV, as VDD = VREF Cb/Ca says
(`test_one_percent_more_cb_raises_the_trip_by_the_ratio`), and 1 fF more from XP to BAP on a
divider with Ca = 356 fF moves it by -1.52 mV
(`test_one_femtofarad_from_xp_to_bap_costs_about_one_and_a_half_millivolts`). On the extracted
divider at tt (Ca = 406 fF) the same femtofarad would cost 1.33 mV.

The yield Monte Carlo takes 10,000 dies at each corner with the seed `YIELD_SEED` (1080), and
every die then runs a rising ramp from 0.90 V to 1.20 V and a falling ramp from 1.20 V to
0.90 V, each in 1 ms and each from reset. The counter counts a decision at td after the strobe,
and the release or assertion rail is read at that edge. `model.release_v` is the lowest release
rail of all 10,000 rising ramps. The yield is the share of dies whose trip lies within 1.060 to
1.100 V. Its one-sided 95% Clopper-Pearson lower bound comes from scipy's beta distribution,
and the parts per million outside the window from a normal fit of the 10,000 trip points
(`ppm_outside`) and from that bound (`ppm_outside_bound`). For a datasheet plot,
`rising_ramp_traces` returns the rail, the decision and BOR at each counting edge of the nominal
die's rising ramp.

## Where the parameters come from

The command bench `model` in `signoff/baftrip.toml` (`python3 -m baftrip.model_bench`) runs its
block decks at the corner, from the same header and cells as every other bench, and writes the
parameters it found to `model_parameters.json` in its run folder. The decks are plain ngspice
files, `bench/model_*.sp`. Each runs in its own folder under the bench's run folder, where the
bench writes `model.inputs` with the corner's header, the cells and the deck's `.param` inputs.
Every block runs with the rail at 1.080 V. With the core drawn as one cell, the netlist holds
`bor_core` as its flat extraction and the other blocks as their schematics. The top plates,
the VREF leakage, the noise and the rail gain therefore come from the extracted core, and the
preamplifier, latch and clock decks run those blocks alone as schematics.

| Parameter | Deck | Source |
| --- | --- | --- |
| Ca, Cb | `model_unit.sp` | The flat extraction of `bor_core` in `$SIGNOFF_NETLIST` (of `bor_divider` where the core is a schematic): every cap_cmim unit at the value that an AC run of one unit gives at the corner, plus the extracted couplings. A bank is each top plate's capacitance to its own bottom plate less its coupling to the other side's bottom plate of the same kind. Bottom plates are told apart by their switches (to VDD for Ca, to VREF for Cb), not by name. A coupling to PH1 or PH2B counts as own Ca and one to PH2 or PH1B as the other side's, because those lines swing with the rail between sampling and compare. The extraction shows none today. |
| CT | `model_noise.sp` | Everything on a top plate in the netlist's capacitors, with the XP to XN coupling counted twice, plus the gates of the preamplifier, which are devices and not capacitors of the netlist. Their share comes from the AC rail gain of the extracted core in PH2, which is 2 Ca/CT. |
| Unit mismatch | | The kit's cap_cmim mismatch line (1% um over the root of the area), read from its library, with the unit's size from the netlist |
| A | `model_preamp.sp` | Preamplifier with offset storage and a 2 mV differential step around the stored point, biased by `bor_bias`, with CT on each input and the latch as its load |
| Preamplifier offset, mean | `model_preamp.sp` | The differential voltage stored on the plates at the end of offset storage is -Vos A/(A+1), because each gate sits on its own drain |
| Charge injection, mean | `model_preamp.sp` | The change of the stored differential voltage as PH1E opens, times CT |
| Preamplifier offset and injection, sigma | `model_preamp_mc.sp` | 100 copies of the extracted preamplifier in one transient with the kit's MOS and resistor mismatch (seed 11), with NBIAS held at the level of the gain run |
| Latch offset, mean | `model_latch.sp` | One latch without mismatch bisects its offset over plus and minus 40 mV in ten strobes at the preamplifier's output common mode, to 0.08 mV |
| Latch offset, sigma | `model_latch_mc.sp` | 40 extracted latches with the kit's mismatch, in ten decks of four (seeds 21 to 30), each bisecting its own offset in eight strobes, to 0.3 mV |
| VREF leakage | `model_noise.sp` | DC operating points of the extracted core (its probe copy, below) with CLK held high for PH1 and low for PH2, as the current drawn from an ideal 0.500 V reference |
| kT/C excess, preamplifier noise | `model_noise.sp` | .noise of the extracted core in PH1 (the noise held on the plates) and in PH2 (the noise at the latch inputs) |
| Latch noise | `model_latch.sp` | .noise of a latch held in integration, read over its integration time (below) |
| td and the sampling instant | `model_clock.sp` | `bor_clockgen` from the benches' clock, loaded by the divider and a latch |

The means are taken on blocks without mismatch, which is the nominal die. The bench also prints
the means of the mismatch samples as a check. With 100 and 40 samples they scatter by about
0.14 mV and 1 mV about the nominal values, which would move the nominal trip by up to 0.3 mV.

At every corner the bench then bisects the held rail of `bor_core` on the same netlist, with the
trip bench's loop (`bench/bisection.inc`) over 0.984 to 1.176 V and ten decisions (a 0.19 mV
bracket), and prints `model.trip_error_mv`, the nominal die's trip point less that of the
transistors. The row judges it at typical only.

## The latch's own noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the latch
noise is an estimate. During integration STROBE is high, OP and ON are still near the rail, and
the input pair's current runs through the cross-coupled NMOS while the cross-coupled PMOS are
off. `bench/latch_held.inc` holds that state still: a latch with STROBE high and OP and ON held
0.3 V below the rail by voltage sources, whose differential current is the output of a .noise
run with its input at INP. A free copy of the latch decides once from balanced inputs, and the
time from the strobe until the mean of OP and ON has fallen by the same 0.3 V is its
integration time T (0.82 to 0.86 ns). A window of T passes white noise as a bandwidth of 1/(2T),
so the input-referred noise is integrated from 1 kHz to 1/(2T).

The noise row (`bench/noise_core.sp`, `noise.sigma_mv`) adds the same three terms as the model: the
sample held on the plates when PH1E opens, the preamplifier noise at the latch inputs in the
compare phase over A, and the latch term over A, all over G. Before, the row took the held
sample twice and had no compare phase and no latch term. Its PH2 operating point is described
in the note on the compare-phase noise.

## Results

Superseded in its figures by the next section for the extracted core. The runs below were made
on commit f77c19a with
`/usr/bin/time -v signoff sim signoff/baftrip.toml model --corner CORNER --out build/model-CORNER`
and `signoff sim signoff/baftrip.toml noise --corner CORNER`, two simulations at a time. The
divider, preamplifier and latch are their capacitance extractions, and the bias, clock generator
and watchdog stand-in are schematics. CPU time is user plus system time of the whole command.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| `model.release_v`, lowest release of 10,000 rising ramps | 1.0746 V | 1.0747 V | 1.0722 V |
| Mean release rail | 1.0826 V | 1.0826 V | 1.0818 V |
| Trip point of the nominal die, from block terms | 1.08004 V | 1.08006 V | 1.07916 V |
| Transistor trip point, `bor_core` without mismatch | 1.07989 V | 1.08009 V | 1.07896 V |
| `model.trip_error_mv` | +0.15 mV | -0.03 mV | +0.21 mV |
| Trip mean of 10,000 dies | 1.08006 V | 1.08008 V | 1.07919 V |
| Trip sigma | 1.95 mV | 1.77 mV | 2.16 mV |
| Trip mean minus and plus 3 sigma | 1.0742 to 1.0859 V | 1.0748 to 1.0854 V | 1.0727 to 1.0857 V |
| Dies with their trip within 1.060 to 1.100 V | 10,000 of 10,000 | 10,000 of 10,000 | 10,000 of 10,000 |
| Yield, one-sided 95% lower bound | 99.970% | 99.970% | 99.970% |
| Parts per million outside, normal fit | 1e-18 | 2e-23 | 4e-13 |
| Parts per million outside, from the bound | 300 | 300 | 300 |
| Falling-ramp assertion, lowest, mean and highest | 1.0707, 1.0794, 1.0872 V | 1.0716, 1.0794, 1.0863 V | 1.0689, 1.0786, 1.0872 V |
| Noise of one decision at the rail, model | 0.44 mV | 0.44 mV | 0.52 mV |
| of which held sample, preamplifier, latch | 0.22, 0.35, 0.15 mV | 0.19, 0.28, 0.29 mV | 0.26, 0.43, 0.13 mV |
| `noise.sigma_mv`, the noise row | 0.442 mV | 0.471 mV | 0.511 mV |
| CPU time of the model bench | 101.7 s | 105.8 s | 96.4 s |

The bound is all that 10,000 dies can show, since none fell outside. The normal fit says the
window lies 8.9 sigma or more from the mean at every corner.

The nominal trip point by term, from the same runs:

| Term | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| VREF Cb/Ca | 1.080099 V | 1.080092 V | 1.080108 V |
| VREF leakage | -0.021 mV | 0.000 mV | -0.933 mV |
| Preamplifier offset after storage | 0.000 mV | 0.000 mV | 0.000 mV |
| Latch offset over A | -0.035 mV | -0.031 mV | -0.013 mV |
| Charge injection | 0.000 mV | 0.000 mV | 0.000 mV |

The parameters behind them:

| Parameter | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| Ca, Cb | 406.3, 877.7 fF | 440.0, 950.4 fF | 372.6, 805.0 fF |
| CT, netlist and gates | 1471.5 + 280.7 fF | 1577.9 + 278.4 fF | 1365.1 + 289.2 fF |
| G | 0.464 | 0.474 | 0.450 |
| A, transient and AC | 7.27, 7.40 | 7.93, 8.00 | 6.66, 6.88 |
| Preamplifier offset sigma | 1.42 mV | 1.39 mV | 1.45 mV |
| Latch offset mean (no mismatch), sigma | -0.12, 6.11 mV | -0.12, 6.14 mV | -0.04, 6.10 mV |
| Charge injection mismatch sigma | 13.2 aC | 16.1 aC | 11.5 aC |
| Reference current of the off switches | 0.99 nA | below 0.01 pA | 43.2 nA |
| Noise held on the plates | 0.104 mV | 0.090 mV | 0.116 mV |
| Preamplifier noise at the latch inputs | 1.18 mV | 1.05 mV | 1.30 mV |
| Latch noise at its inputs, integration time | 0.49 mV, 0.84 ns | 1.09 mV, 0.86 ns | 0.40 mV, 0.84 ns |
| td, sampling instant before the strobe | 107, 500 ns | 177, 500 ns | 64, 500 ns |

The preamplifier and the latch are drawn symmetric, so their offsets and the injection of the
nominal die are below 0.04 mV at the rail. The block-built trip point therefore differs from
VREF Cb/Ca by the leakage term alone, 0.93 mV at ff_hot, and it meets the transistors within
0.21 mV at all three corners, about one bracket of the bisection. The latch offset over A G is still the largest
random term (1.7 to 2.0 mV at the rail).

The trip bench gave the same six decisions and 1.0795 V at tt through the shared include
(`signoff sim signoff/baftrip.toml trip --corner tt --samples 0`, 17.9 CPU s), and the fall
bench the same bisection, 1.0795 V, and an assertion delay of 1.5651 us at tt, as before
(`signoff sim signoff/baftrip.toml fall --corner tt --samples 0`, 82.5 CPU s), both on f77c19a.

## The model on the extracted core

Once `signoff/baftrip.toml` named only the core's layout, the model's block decks read the
top plates from the core's flat extraction, but its noise deck ran the divider, preamplifier
and latch alone as schematics. Those carry no wiring on the preamplifier outputs, so in offset
storage their bandwidth was wider and they held 0.32 mV on the top plates at ff_hot, against
0.125 mV on the extracted core. In the make signoff run of 14dc40a the model's noise of one
decision read 0.65, 0.61 and 0.75 mV at tt, ss_cold and ff_hot, against the noise row's 0.44,
0.50 and 0.49 mV.

`bench/model_noise.sp` now runs the extracted core through the same probe copy as the noise
row (`baftrip/core_probe.py`), with CLK held high for PH1 and low for PH2. Its PH1 point comes
from a power-up, and its PH2 point and both reference currents from DC solutions with the top
plates pinned (core operating-point note). The power-up's last time point still carries
capacitor currents into VREF (-174 nA at ss_cold), so the reference current is not read there.

Figures of the make signoff run of d7c9cbb (this machine, 2026-12-23), on the extracted core:

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| `model.release_v`, lowest release of 10,000 rising ramps | 1.0746 V | 1.0747 V | 1.0722 V |
| Trip point of the nominal die, from block terms | 1.08010 V | 1.08012 V | 1.07920 V |
| Transistor trip point, extracted core without mismatch | 1.07971 V | 1.07971 V | 1.07895 V |
| `model.trip_error_mv` | +0.40 mV | +0.41 mV | +0.25 mV |
| Trip sigma, model | 1.88 mV | 1.73 mV | 2.07 mV |
| Trip sigma, 40 samples of the extracted core | 1.85 mV | 1.68 mV | 2.19 mV |
| Noise of one decision at the rail, model | 0.432 mV | 0.468 mV | 0.497 mV |
| of which held sample, preamplifier, latch | 0.23, 0.32, 0.18 mV | 0.19, 0.26, 0.34 mV | 0.26, 0.39, 0.16 mV |
| `noise.sigma_mv`, the noise row | 0.433 mV | 0.469 mV | 0.498 mV |
| Rail gain G | 0.486 | 0.495 | 0.474 |
| CT, netlist and gates | 1410 + 260 fF | 1516 + 260 fF | 1304 + 267 fF |
| A, transient on the schematic and AC on the extracted core | 7.22, 7.22 | 7.87, 7.87 | 6.63, 6.63 |
| Reference current of the off switches | 0.99 nA | below 0.01 pA | 43.2 nA |

The model's noise now meets the noise row within 0.002 mV, since both come from the same
extraction. Its trip sigma rose by about 0.1 mV against the run of 14dc40a (1.74, 1.61 and
1.91 mV) and lies within 0.12 mV of the 40 samples at each corner. The nominal trip and its
agreement with the transistors did not change beyond 0.001 mV. The nominal die's error of
+0.4 mV at tt and ss_cold against +0.15 mV on the blocks extracted one by one (run of f77c19a)
was not traced to a term: every mean term is below 0.02 mV apart from the leakage, so the
difference lies in what the extracted core adds between the blocks and the block decks do not
see.

## Attempts at the agreement

1. Block terms only, the tt run in the table above: +0.15 mV. No block term was missing, so no
   kickback or clock feedthrough term had to be measured. The extraction shows no coupling from a
   top plate to a clock line.
2. A check that each term enters with its sign, since on the drawn blocks every mean term is
   below 0.04 mV. On a copy of f77c19a whose latch INP device was 2.75 um wide instead of 2.5 um,
   whose INP pair halves were 11 um instead of 10 um and whose INP feedback switch was 4 um
   instead of 2 um, `signoff sim signoff/baftrip.toml model --corner tt --schematic` built the
   trip from +1.34 mV of preamplifier offset, -1.73 mV of latch offset and +1.77 mV of injection,
   1.08136 V in all, against 1.08121 V from the transistors (+0.15 mV, 94.4 CPU s). A wrong sign
   on any term would have missed by 2.7 mV or more. The latch offset bisected through 1 kohm thus
   holds behind the preamplifier's own output within 0.15 mV at the rail.

## The 27-unit fault

`tests/faults/cap_units_27.patch` draws CaP with 27 units in the schematic and in the layout, by
turning the spare place of row 4 and the left ring unit of row 0 into CaP units wired to the
BAP line. `signoff run signoff/divider.toml --only lvs` on the patched copy passes, so LVS alone
cannot see the slip.

The model bench on a clone of f77c19a with the patch applied and `make layout` run,
`signoff sim signoff/baftrip.toml model --corner tt`, gave `model.release_v` = 1.0332 V (the mean
release was 1.0417 V), so `model_ramp_release` (at least 1.05 V) is missed, as the fault entry
in `signoff/baftrip.toml` expects. The same run found the transistors' trip point at 1.0394 V and
the model's nominal trip at 1.0392 V (98.0 CPU s). The fault was run at typical only.

## Superseded

- Superseded by f77c19a: the nominal die took a "systematic shift" from `bor_core` held at
  1.080 V, so Cb/Ca cancelled out of the comparison and `model_agreement` could not see a model
  error. That run also gave td and the sampling instant, which now come from the clock generator.
- Superseded by f77c19a: the "noise at the latch inputs" of 0.47 to 1.34 mV was taken with the
  preamplifier off (see the note on the compare-phase noise), and the model had no latch term.
  G was 0.450 to 0.503, without the gates' Miller part, and the trip sigma 1.68 to 2.16 mV.
- Superseded by f77c19a: all figures of commit 2eed833 (release 1.0746, 1.0756 and 1.0722 V,
  trip error +0.20 mV at tt, 92.9 to 148.0 CPU s a corner) and the 27-unit fault's 1.0347 V. The
  systematic term of that fault run came out 1 mV high because the preamplifier compresses 41 mV
  from its trip point, which block terms at the balance point avoid.

## Limits of the model

- ngspice devices are silent in transient, so every noise term is an estimate from .noise. The
  latch term rests on its integration window, which is set by a 0.3 V fall of its outputs.
- The latch offsets are bisected with each input driven through 1 kohm. The second attempt above
  shows the preamplifier's own output and its kickback change the result by less than a bracket.
- 100 preamplifier and 40 latch samples give each sigma to about 7% and 11%.
- The top plates are read from the core's flat extraction by their flat names (XP, XN and the
  bottom-plate nets), and the divider's subcircuit by its name and ports where the core is a
  schematic.
- The preamplifier's gain and offsets, the latch's offsets and noise, and td come from those
  blocks alone as schematics, without the wiring that the core's extraction gives them.
