Baftrip assertion delay on a 15 mV/us rail fall from the run's own static trip point
.include monitor.inc
.param tfall=14.5u
.csparam bisection_end=6.5u
.csparam fall_start={tfall}

* Rail: a held level for the bisection, then 1.20 V, then the fall
* The first six clocks bisect the static trip point over 1.048 to 1.112 V with the counter in
* reset. The rail then returns to 1.20 V and reset ends, so the eighth high decision releases
* BOR at about 14.1 us, before the fall starts.
vsupply supply held dc 1.08
vfall held 0 pwl(0 0 {tfall} 0 {tfall+20u} -0.3)
.include stimulus.inc
vresetshape resetshape 0 pwl(0 0 6.3u 0 6.301u 1)
breset resetsource 0 v=v(resetshape)*v(vdd)
rreset resetsource rst_n 1k

xdut vdd 0 vref clk rst_n bor dec bor_top_event
xborload bor 0 cparasitic c=50f
xdecload dec 0 cparasitic c=50f

.control
set wr_singlescale
set wr_vecnames
save vdd bor dec clk xdut.clk_ok xdut.bias_ok xdut.ph1 xdut.xcore.ph1e xdut.xcore.strobe
echo "event bisection_end $&bisection_end"
echo "event fall_start $&fall_start"

* Bisection, one level a clock, read 0.3 us after each strobe
let decisions = 6
let low = 1.048
let high = 1.112
let level = 1.08
stop when time > 1.3e-6
tran 2n 36u
.include bisection.inc

* Counter released at 1.20 V, then the fall
alter vsupply dc = 1.2
delete all
stop when v(bor) > 0.45 when time > $&fall_start
resume

* A little past the assertion
let tnext = time[length(time)-1] + 0.1e-6
delete all
stop when time > $&tnext
resume

let vdd = v(vdd)
let bor = v(bor)
let dec = v(dec)
let clk = v(clk)
let clk_ok = v(xdut.clk_ok)
let ph1 = v(xdut.ph1)
let ph1e = v(xdut.xcore.ph1e)
let strobe = v(xdut.xcore.strobe)
let bias_ok = v(xdut.bias_ok)
wrdata fall.dat vdd bor dec clk clk_ok ph1 ph1e strobe bias_ok
.endc
.end
