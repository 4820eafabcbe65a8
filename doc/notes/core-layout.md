# Core layout

The core is drawn as one cell by layout/bor_core.py, which draws every block from its own
script and places them. The divider sits at the origin, and its axis of symmetry is the core's.
The preamplifier follows on the axis above the divider, and the latch above the preamplifier.
Beyond the latch one row holds the watchdog, the clock generator and the bias, with the clock
generator's STROBE pin straight above the latch's. The core measures 173 x 232 um (40,254 um2), most of
it taken by the divider and the watchdog's two timers.

## Wiring

XP and XN leave their TopMetal2 buses over the divider's ring columns as a mirrored pair. Each
turns towards the axis on TopMetal2 over a Metal5 shield tied to the divider's VSS grid, and drops
on Metal3 into the gate track of its preamplifier input. The preamplifier's outputs run up to the
latch inputs on Metal2, mirrored about the axis, with a Metal4 VSS line beside each.

Every line from the top row leaves its pin on Metal4, runs along the channel under the row on
Metal3 and leaves the channel on Metal4. PH1, PH1B, PH2 and PH2B run down the left side, outside
the VSS line, and enter the divider's clock tracks at the bottom, on the far side of the switches
from the top plates. PH1E and PH1EB come down the right side to the preamplifier's phase lines
at its top, and NBIAS comes down beyond them to the bias line at the preamplifier's foot. STROBE
drops straight into the latch's top, away from its inputs. VSS runs up the left side on Metal4
and VDD up the right side on Metal5. The top row's rails are fed at each block's left end from
two Metal5 lines in the channel.

## Extracted core against its schematic

core.toml runs the bisection of bench/trip_body.inc, nine decisions to a 0.125 mV bracket, on
the extracted core and on its schematic without mismatch, each from a power-up operating point
(core operating-point note). Figures from `signoff run signoff/core.toml` in the CI run of
72d9344, with the clock generator's td from rppd:

| Corner | Extracted (V) | Schematic (V) | Shift (mV) |
| --- | --- | --- | --- |
| tt | 1.079802 | 1.080054 | -0.25 |
| ss_cold | 1.079804 | 1.080057 | -0.25 |
| ff_hot | 1.078922 | 1.079050 | -0.13 |

In the make signoff runs of 14dc40a and d7c9cbb, with td from rhigh (184 ns at ss_cold), ss_cold
read 1.079680 against 1.080057 V, -0.38 mV; tt and ff_hot read as above within 0.002 mV.

The shift is a whole number of bracket widths, so each figure holds to about 0.13 mV.

## Top-plate couplings

From the extraction of `signoff run signoff/core.toml` at 08986d9, capacitance only, in fF. The
extraction of the sign-off at 14dc40a read the same couplings within 0.01 fF.

| From | Other top plate | VSS | Own Cb | Own Ca | Other Cb | Other Ca | Own output | Tail | NBIAS | PH1E, PH1EB | PH1, PH1B, PH2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| XP | 43.50 | 25.77 | 17.31 | 8.00 | 3.81 | 1.77 | 2.48 | 1.13 | 0.24 | 0.06, 0.04 | 0.04, 0.04, 0.03 |
| XN | 43.50 | 25.24 | 17.31 | 8.00 | 3.78 | 1.77 | 2.44 | 1.17 | 0.24 | 0.06, 0.04 | 0 |

The two sides agree within 0.5 fF. The largest difference that moves with the rail is XP's
coupling to PH1, PH1B and PH2, which the left-side clock lines give it through the VSS line and
XN does not see. With the swings of the three lines it adds about 0.03 fF to XP's effective Ca,
about 0.05 mV of trip. The outputs differ more, with 5.59 fF from OUTN to VSS against 4.83 fF
from OUTP, mostly from the latch's substrate feed on the left.

## Nets with no device

The extraction holds eight nets that carry only capacitors, one beside each rhigh resistor: the
preamplifier's four loads, the bias's XR and XRD, the clock generator's XRD and the watchdog's
XR. signoff ties each to ground through 1e15 ohm. Their capacitance to VSS follows the
resistor's size (136 fF beside the watchdog's 35-leg resistor, 5.5 fF beside a preamplifier
load), so they appear to be the resistor bodies, whose capacitance to the substrate the kit's
rhigh model already carries. What they couple to the signals around them is therefore left
floating; the largest such coupling is 0.47 fF, to OUTP and to OUTN alike. This was read from
the extracted netlist of the sign-off at 14dc40a and not looked into further.
