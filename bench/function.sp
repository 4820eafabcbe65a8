Baftrip function: release, frame sags, a glitch, a dip to 0.90 V and recovery
.include monitor.inc
.param vdd=1.2 vref=0.5

* Rail sequence
* Two frame sags to 1.12 V, a 0.4 us glitch and a 10 us dip to 0.90 V.
vsupply supply 0 pwl(0 1.2 17u 1.2 17.5u 1.12 20u 1.12 20.5u 1.2
+ 23u 1.2 23.5u 1.12 26u 1.12 26.5u 1.2
+ 30u 1.2 30.05u 0.9 30.4u 0.9 30.45u 1.2
+ 36u 1.2 36.2u 0.9 46u 0.9 46.2u 1.2)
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
save vdd bor xdut.ph1
tran 2n 60u
let vdd = v(vdd)
let bor = v(bor)
let ph1 = v(xdut.ph1)
wrdata function.dat vdd bor ph1
.endc
.end
