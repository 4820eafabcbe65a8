* Falling trip point by bisection of a held rail, on the core named bor_core

* Rail held at one level a clock
* The operating point is found in PH1 with the bias running, so the first offset storage is
* already settled and the first decision counts.
.csparam bisection_decisions={bisection_decisions}
vsupply supply 0 dc 1.08
.include stimulus.inc

xcore vdd 0 vref clk dec bias_ok ph1 clk_ok bor_core
xdecload dec 0 cparasitic c=50f

.control
set wr_singlescale
set wr_vecnames
save vdd dec bias_ok ph1 xcore.ph1e xcore.strobe

* Bisection over 1.048 to 1.112 V
* The deck sets the number of decisions in .param bisection_decisions. Six leave a bracket of
* 1 mV, as fine as the 1 mV/us ramp, and nine a bracket of 0.125 mV.
let decisions = bisection_decisions
echo "event bisection_decisions $&decisions"
let low = 1.048
let high = 1.112
let level = 1.08
* Operating point by a power-up with the clock held high: the supply steps on through 1 ohm into
* 10 nF and the core settles for 4 us in steps of at most 10 ns, then the transient starts there. A DC
* solution from 0 V lands some mismatch samples on the output latch's metastable point, and the
* extracted core at ss_cold failed it in about a third of them (core operating-point note).
optran 0 0 0 10n 4u 0
stop when time > 1.3e-6
let tstop = (decisions + 0.5)*1e-6
tran 5n $&tstop
.include bisection.inc

let vdd = v(vdd)
let dec = v(dec)
let ph1 = v(ph1)
let ph1e = v(xcore.ph1e)
let strobe = v(xcore.strobe)
let bias_ok = v(bias_ok)
wrdata trip.dat vdd dec ph1 ph1e strobe bias_ok
.endc
