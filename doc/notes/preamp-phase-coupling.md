# Phase lines coupled to the outer pair rows

The input pair is one ABBA column, so INP's halves are the top and bottom rows and INN's are
the two inner ones. Every INP and INN wire near the switches is a mirror image of the other
side, yet the first extraction gave INP 53.2 aF to PH1EB and INN only 45.9 aF. PH1E was equal
(60.4 and 60.3 aF).

Splitting the phase lines showed that the excess came from their middle part, more than 5 um
above the pair, which the extraction couples to the nearest gate poly, INP's top row. Swapping
the rows of the two inputs moved the excess to INN, and moving the lines 1.5 um higher did not
remove it. In the gain bench the difference left 6 uV of differential step on the top plates
when the switches opened, about 10 uV at the rail.

A Metal2 plate over the pair, tied to VSS through Metal3, fixed it. The couplings are now
41.4 and 41.1 aF, and the step left on the top plates is below 0.4 uV at every corner. The
plate adds 0.3 fF to each input, 1.7 fF to OUTP, 1.3 fF to OUTN and 2.5 fF to TAIL, which
leaves the outputs with 6.5 and 6.7 fF of wiring.
