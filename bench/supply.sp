Baftrip mean supply current with BOR released
.include monitor.inc
.param vdd=1.2 vref=0.5

vsupply supply 0 {vdd}
rsupply supply vdd 1
* Rail decoupling of the core rail, 10 ns with the source resistance
cdecap vdd 0 10n
vreset resetsource 0 pwl(0 0 2u 0 2.01u {vdd})
rreset resetsource rst_n 1k

* Reference and clock through their source impedance
vrefsource refsource 0 {vref}
rref refsource vref 10k
vclock clocksource 0 pulse({vdd} 0 500n 1n 1n 499n 1u)
rclock clocksource clk 1k

xdut vdd 0 vref clk rst_n bor dec bor_top
xborload bor 0 cparasitic c=50f
xdecload dec 0 cparasitic c=50f


.control
set wr_singlescale
set wr_vecnames
save vdd bor vsupply#branch
tran 2n 31.2u
let vdd = v(vdd)
let bor = v(bor)
let isupply = i(vsupply)
wrdata supply.dat vdd bor isupply
.endc
.end
