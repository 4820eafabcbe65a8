Baftrip falling trip point on a 1 mV/us rail ramp
.include monitor.inc

* Rail from 1.105 V down through the trip point
* It holds for five decisions, falls at 5 mV/us to 1.095 V and then at 1 mV/us, which is the
* slope that every trip seen so far (1.076 V to 1.083 V) is measured on.
vsupply supply 0 pwl(0 1.105 5u 1.105 7u 1.095 47u 1.055)
.include stimulus.inc

xcore vdd 0 vref clk dec bias_ok ph1 clk_ok bor_core
xdecload dec 0 cparasitic c=50f

.control
set wr_singlescale
set wr_vecnames
save vdd dec bias_ok ph1 xcore.ph1e xcore.strobe

* Stop at the first low decision once the ramp runs
* Operating point by a power-up with the clock held high, as in the trip bench
optran 0 0 0 10n 4u 0
stop when v(dec) < 0.3 when time > 6e-6
tran 5n 48u
let tlast = time[length(time)-1]
if tlast < 47.9e-6
  let tnext = tlast + 0.3e-6
  delete all
  stop when time > $&tnext
  resume
end

let vdd = v(vdd)
let dec = v(dec)
let ph1 = v(ph1)
let ph1e = v(xcore.ph1e)
let strobe = v(xcore.strobe)
let bias_ok = v(bias_ok)
wrdata trip.dat vdd dec ph1 ph1e strobe bias_ok
.endc
.end
