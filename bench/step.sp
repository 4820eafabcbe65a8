Baftrip assertion after a rail step from 1.20 V to 0.90 V
.include monitor.inc
.param vdd=1.2 vref=0.5

* Rail held until BOR is released, then stepped as CLK rises
* A decision weighs the rail both when PH1E falls and when STROBE rises, so a step that starts
* with a strobe is the last to be seen: two full clocks pass before its second low decision.
vsupply supply 0 pwl(0 1.2 11u 1.2 11.1u 0.9)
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
save vdd bor

stop when v(bor) > 0.45 when time > 11.1e-6
tran 2n 17u
let tlast = time[length(time)-1]
if tlast < 16.9e-6
  let tnext = tlast + 0.1e-6
  delete all
  stop when time > $&tnext
  resume
end

let vdd = v(vdd)
let bor = v(bor)
wrdata step.dat vdd bor
.endc
.end
