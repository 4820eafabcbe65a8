Baftrip release on a rising rail from 0.90 V, starting in reset
.include monitor.inc
.param vdd=1.2 vref=0.5 trise=10u
.csparam tstop={trise+18u}

* Rail ramp from 0.90 V to 1.20 V in trise
vsupply supply 0 pwl(0 0.9 3u 0.9 {3u+trise} 1.2)
rsupply supply vdd 1
* Rail decoupling of the core rail, 10 ns with the source resistance
cdecap vdd 0 10n
vreset resetsource 0 pwl(0 0 2u 0 2.01u 0.9)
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

* Stop once BOR is released
stop when v(bor) < 0.3 when time > 3e-6
tran 2n $&tstop
let tlast = time[length(time)-1]
if tlast < tstop - 0.1e-6
  let tnext = tlast + 0.1e-6
  delete all
  stop when time > $&tnext
  resume
end

let vdd = v(vdd)
let bor = v(bor)
wrdata ramp.dat vdd bor
.endc
.end
