Baftrip model comparison: trip point of the core by bisection of a held rail
.include model.inputs
.csparam decisions={decisions}
.csparam low={low}
.csparam high={high}

vsupply supply 0 dc {0.5*(low+high)}
.include stimulus.inc

xcore vdd 0 vref clk dec bias_ok ph1 clk_ok bor_core
xdecload dec 0 cparasitic c=50f

.control
set wr_singlescale
set wr_vecnames
save vdd dec bias_ok ph1 xcore.ph1e xcore.strobe
let level = 0.5*(low + high)
let stop = (decisions + 0.5)*1e-6
* Operating point by a power-up with the clock held high: the supply steps on through 1 ohm into
* 10 nF and the core settles for 4 us in steps of at most 10 ns, then the transient starts there. A DC
* solution from 0 V lands some mismatch samples on the output latch's metastable point, and the
* extracted core at ss_cold failed it in about a third of them (core operating-point note).
optran 0 0 0 10n 4u 0
stop when time > 1.3e-6
tran 5n $&stop
.include bisection.inc

let vdd = v(vdd)
let dec = v(dec)
let ph1 = v(ph1)
let ph1e = v(xcore.ph1e)
let strobe = v(xcore.strobe)
let bias_ok = v(bias_ok)
wrdata trip.dat vdd dec ph1 ph1e strobe bias_ok
echo result finished 1
.endc
.end
