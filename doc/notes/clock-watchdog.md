# Clock watchdog

bor_clockwatch times each half period of CLK with two MIM capacitors. TIMER_HIGH charges while
CLK is high and is held at VSS while it is low, and TIMER_LOW does the reverse. While the clock
runs, each timer charges for 0.5 us and is then cleared, so it never gets far off ground. When
CLK stops, one timer keeps charging, and once it passes the threshold of its detector inverter
the output NAND drops CLK_OK. The first edge after the stop clears that timer within a few
nanoseconds and CLK_OK rises again. CLK_OK high means that the clock is running.

Both timers charge from the rail through one rhigh resistor, which a transmission gate connects
to whichever timer is charging. Nothing in the block needs NBIAS, so the watchdog also fires
before the bias has started. The timeout is RC ln(1/(1 - f)), where f is the share of the rail
at which the detector switches. The detector is a long inverter whose PMOS is twice as wide as its
NMOS, and f stays between 0.41 and 0.44 at every corner and rail, so the timeout hardly moves
with the rail and spreads with RC alone.

CLK enters through a Schmitt stage and two inverters that make CK and CKB, and the timers are
switched from those. A clock that sags to half the rail (an oscillator losing amplitude on a
sagging rail) leaves a plain inverter half on, and both timers would then be partly cleared. The
Schmitt stage keeps a full level there, because its thresholds lie near 0.39 and 0.65 of the
rail, so one timer still runs out. The stage loads CLK with about 5 fF.

## Sizes

| Device | Size | Reason |
| --- | --- | --- |
| XR, timer resistor | rhigh 0.5 x 2100 um, 6.2 Mohm | RC near 7 us with the timer, 0.2 uA from 1.2 V |
| XCH, XCL, timers | cap_cmim 28.6 x 28.6 um, 1.23 pF | timeout near 5 us at tt |
| XTHN/XTHP, XTLN/XTLP | 1/0.13 um each | pass the timer up to the threshold at 0.90 V, ss, -40 C |
| XNH, XNL, clear switches | 1/0.13 um | clear 1.23 pF within the recovery limit, little leakage at 85 C |
| XDHP/XDHN, XDLP/XDLN, detectors | 1/1 um and 0.5/1 um | threshold 0.41 to 0.44 of the rail, small crowbar while a timer ramps |
| XSP1..3, XSN1..3, Schmitt | 0.5 and 0.3 um wide, 0.13 um long | hysteresis around half the rail, small CLK load |

The detector and Schmitt thresholds come from DC sweeps of those stages on the schematic of
commit 5ea86d8 at tt, ss_cold and ff_hot with rails of 0.90 and 1.32 V, made with scratch decks
that are not in the repository. The Schmitt stage switched at 0.373 to 0.411 of the rail on a
falling input and at 0.639 to 0.658 on a rising one.

## Bench and figures

`bench/clockwatch.sp` runs the block alone, with CLK through 1 kohm and 1 ns edges. The clock
runs six periods, stops high for 14 us, runs four, stops low for 14 us, runs four and then falls
from high only to half the rail for 14 us, and runs again. `baftrip/clockwatch.py` measures each
timeout from the last full CLK edge to CLK_OK falling through half the rail, and each recovery
from the first edge after the stop to CLK_OK rising. For the mid-rail stop the last full edge is
the rising one 0.5 us before CLK falls to half the rail, because the Schmitt stage holds its high
level there and TIMER_HIGH has been charging since that edge. A false fire is a fall of CLK_OK
while the clock runs, or CLK_OK low at the start. The script also prints the highest timer
voltage while the clock runs, as a share of the rail, and the mean supply current over five
periods of the first running stretch. A stop whose CLK_OK edge is missing, a stimulus that does
not match the deck's event lines, or a run that ends early leaves no figure at all.

The operating point sees a DC clock, so one timer would start charged and CLK_OK low. The bench
sets both timers to 0 V with `.ic`, and a whole-circuit bench that must start with the clock
good does the same with `.ic v(xdut.xcore.xwatch.timer_high)=0 v(xdut.xcore.xwatch.timer_low)=0`.
A 2 us run of bor_core at tt with the rail held at 1.2 V and CLK starting high, made from the trip
bench's run folder of commit 5ea86d8 with that `.ic` added, kept CLK_OK above 1.1998 V from
t = 0.

The figures below come from `signoff sim signoff/baftrip.toml clockwatch --corner CORNER` at
commit 5ea86d8, on the schematic, without mismatch. The rows set the rail to 0.90 and 1.32 V,
and the tt line at 1.20 V adds `--at vdd=1.2`.

| Corner | Rail | Timeout, shortest to longest (us) | Recovery (ns) | False fires | Timer peak while running | Current (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.90 V | 5.002 to 5.003 | 5.6 | 0 | 0.111 | 0.164 |
| tt | 1.20 V | 5.051 to 5.052 | 2.9 | 0 | 0.111 | 0.226 |
| tt | 1.32 V | 5.050 to 5.053 | 2.5 | 0 | 0.111 | 0.253 |
| ss_cold | 0.90 V | 8.647 to 8.647 | 6.3 | 0 | 0.077 | 0.124 |
| ss_cold | 1.32 V | 8.400 to 8.401 | 2.2 | 0 | 0.077 | 0.191 |
| ff_hot | 0.90 V | 2.888 to 2.888 | 4.7 | 0 | 0.158 | 0.269 |
| ff_hot | 1.32 V | 2.968 to 2.972 | 2.4 | 0 | 0.158 | 0.426 |

Every timeout lies within 2.5 to 10 us, with about 15% to spare at both ends (ff_hot at 0.90 V
and ss_cold at 0.90 V). The
three stops of one run agree within 5 ns. The worst recovery is 6.3 ns against 30 ns, and no
timer passes 0.16 of the rail while the clock runs, far below the detector threshold. At tt and
1.2 V the watchdog adds 0.226 uA to the monitor's supply. One run took 2.9 CPU s of ngspice at
tt, 1.2 V, so the four rows cost six runs in the sign-off and the planted fault six more.

While the clock is stopped the rising timer passes slowly through its detector, and in the tt,
1.2 V run the supply current averaged 0.41 uA from 8 to 13 us after a stop. With CLK held at half
the rail the Schmitt stage conducts, and the same run drew 5.9 uA during the mid-rail stop. Both
last only while the clock is lost.

## Corner crossings

The same bench ran once at each crossing of `sweeps/sweeps.toml`
(`signoff sim sweeps/sweeps.toml clockwatch --corner CROSSING`, content of commit 5ea86d8). The
rows set the rail, so a crossing sets process, passives and temperature only.

| Crossing | Timeouts at 0.90 V (us) | Timeouts at 1.32 V (us) | Worst recovery (ns) | False fires |
| --- | --- | --- | --- | --- |
| ss_m40_typ | 6.383 | 6.153 | 7.3 | 0 |
| ss_85_typ | 4.444 to 4.445 | 4.541 to 4.543 | 7.6 | 0 |
| ff_85_low | 2.888 | 2.968 to 2.972 | 4.7 | 0 |
| ff_m40_low | 3.957 | 3.907 to 3.909 | 4.5 | 0 |
| tt_wcs | 6.828 to 6.831 | 6.898 to 6.900 | 5.0 | 0 |
| tt_bcs | 3.401 to 3.402 | 3.431 to 3.433 | 6.0 | 0 |
| ss_bcs | 4.400 to 4.401 | 4.183 to 4.184 | 8.2 | 0 |
| ff_wcs | 5.838 | 5.996 to 6.002 | 4.1 | 0 |

All of them lie inside the range of the three sign-off corners, because the RC extremes are the
slow corner's worst-case passives at -40 C and the fast corner's best-case passives at 85 C.

## Planted fault and core check

`tests/faults/watchdog_never_fires.patch` returns the timer resistor to VSS, so CLK_OK never
falls. The first measurement treated a stop without a fall as a miss and printed no figure. In
the sign-off of commit f4fd7e1 (a clean clone's `bash .ci/run`) the faults check then failed:
a row without a value is a crash to signoff, not a catch, and "no item of
spec:clock_timeout_max went from pass to fail". A stop that never fires now counts with its
whole length as its timeout, a lower bound (14 us, or 14.5 us for the mid-rail stop measured from
its last full edge), and prints `unfired_stops`. The row's maximum of 10 us then fails on a
figure. A stop shorter than 10 us that never fires could not bound the timeout that way, so it
stays a miss, and a stop without a fall has no recovery to time. On a patched copy at tt and
0.90 V, `signoff sim signoff/baftrip.toml clockwatch` gave clock_timeout_max = 14.5 us, missed.

With the watchdog inside bor_core, `signoff sim signoff/baftrip.toml trip --corner tt
--samples 0` at commit 5ea86d8 gave a falling trip point of 1.07948 V, against 1.07949 V with
the tie-high stand-in in the same bench on commit 28d5e5c.

## In the monitor

bor_core carries the block as XWATCH, and the deglitch counter takes CLK_OK as an asynchronous
clear beside RST_N (`reset_n = rst_n & clk_ok`). CLK_OK comes back within 30 ns of the first
edge, while the counting edge, PH1 rising, comes td after CLK rises (175 to 188 ns at ss_cold),
so its release never meets an edge. The whole-circuit clock-loss bench (`bench/clockloss.sp`)
and its two rows show BOR asserting after a stop and releasing on the eighth high decision
after the restart. The block's rows run without mismatch samples.
