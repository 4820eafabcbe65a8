Baftrip assertion delay on a 15 mV/us rail fall
.include monitor.inc
.param vdd=1.2 vref=0.5

* Rail held until BOR is released, then falling at 15 mV/us
vsupply supply 0 pwl(0 1.2 11u 1.2 31u 0.9)
rsupply supply vdd 1
* Rail decoupling of the core rail, 10 ns with the source resistance
cdecap vdd 0 10n
vreset resetsource 0 pwl(0 0 2u 0 2.01u 1.2)
rreset resetsource rst_n 1k

* Reference and clock through their source impedance
vrefsource refsource 0 {vref}
rref refsource vref 10k
vclock clocksource 0 pulse(1.2 0 500n 1n 1n 499n 1u)
rclock clocksource clk 1k

xdut vdd 0 vref clk rst_n bor dec bor_top
xborload bor 0 cparasitic c=50f
xdecload dec 0 cparasitic c=50f


.control
set wr_singlescale
set wr_vecnames
save vdd bor dec xdut.ph1 xdut.xcore.ph1e xdut.xcore.strobe xdut.bias_ok

stop when v(bor) > 0.45 when time > 11.1e-6
tran 2n 32u
let tlast = time[length(time)-1]
if tlast < 31.9e-6
  let tnext = tlast + 0.1e-6
  delete all
  stop when time > $&tnext
  resume
end

let vdd = v(vdd)
let bor = v(bor)
let dec = v(dec)
let ph1 = v(xdut.ph1)
let ph1e = v(xdut.xcore.ph1e)
let strobe = v(xdut.xcore.strobe)
let bias_ok = v(xdut.bias_ok)
wrdata fall.dat vdd bor dec ph1 ph1e strobe bias_ok
.endc
.end
