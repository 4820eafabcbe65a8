# Latch hysteresis and offset

The first latch hung a NAND set-reset stage straight on OP and ON. The NAND input capacitance
depends on the state it holds, so the latch favoured its previous decision and a 1 mV input
often kept the old DEC. Identical inverters on OP and ON now feed a NOR set-reset stage, and every
1 mV case decides right at all eleven corners tried.

The first sizes gave 11.9 mV of offset sigma, 9.6 mV of it from the cross-coupled NMOS. With a
strong tail the pair ran at high overdrive and had little gain before regeneration. A weak tail
(0.3/0.5 um), larger cross-coupled NMOS (1.5/0.4 um) and a larger input pair (2.5/0.4 um) bring it
to 6.6 mV at tt over 40 seeds.
