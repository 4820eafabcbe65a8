# Compare-phase noise taken with the preamplifier off

The noise decks set up PH2 by holding each floating top plate through 1e15 ohm to its own
drain, so that the operating point is defined. The sign-off header also sets rshunt=1e12, a
resistor from every node to ground, which is a thousand times stronger than that hold. At tt
(extracted blocks) the earlier deck's PH2 operating point put the gates of the input pair at
0.11 V and the outputs at 1.00 V. The pair was nearly off, its AC gain was 2.3, and the "noise
at the latch inputs" was mostly the kT/C of the output nodes (0.80 mV). The rail
gain of the AC run missed the gates' Miller part for the same reason. The model bench at tt
(`signoff sim signoff/baftrip.toml model --corner tt`, extracted divider, preamplifier and latch)
gave G = 0.485 on commit 2eed833 and 0.464 once mended, on f77c19a.

We now read each top plate's level at the PH1 operating point and hold it there in PH2 through
1 Gohm (noisy=0) from a source at that level. The plate floats above 100 Hz, and rshunt moves its
level by 0.1%. In the same run on f77c19a the preamplifier's gain in the AC run
is 7.40 at tt, against 7.27 from the transient gain run, and the preamplifier noise at the latch
inputs is 1.18 mV.
