Baftrip release on a rising rail from 0.90 V, starting in reset
.include monitor.inc
.param tramp=0.5u
.csparam ramp_start={tramp}
.csparam tstop={tramp+trise+15u}

* Rail ramp from 0.90 V to 1.20 V in trise
vsupply supply 0 pwl(0 0.9 {tramp} 0.9 {tramp+trise} 1.2)
.include stimulus.inc

* Power-on reset held for the first half clock
vresetshape resetshape 0 pwl(0 0 0.5u 0 0.501u 1)
breset resetsource 0 v=v(resetshape)*v(vdd)
rreset resetsource rst_n 1k

* Monitor
* The counter runs as the kit's cells from the synthesised netlist, at both ramp lengths.
xdut vdd 0 vref clk rst_n bor dec bor_top
xborload bor 0 cparasitic c=50f
xdecload dec 0 cparasitic c=50f

.control
set wr_singlescale
set wr_vecnames
save vdd bor dec clk xdut.clk_ok xdut.bias_ok xdut.ph1 xdut.xcore.ph1e xdut.xcore.strobe
echo "event ramp_start $&ramp_start"

* Stop once BOR is released
stop when v(bor) < 0.3 when time > $&ramp_start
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
let dec = v(dec)
let clk = v(clk)
let clk_ok = v(xdut.clk_ok)
let ph1 = v(xdut.ph1)
let ph1e = v(xdut.xcore.ph1e)
let strobe = v(xdut.xcore.strobe)
let bias_ok = v(xdut.bias_ok)
wrdata ramp.dat vdd bor dec clk clk_ok ph1 ph1e strobe bias_ok
.endc
.end
