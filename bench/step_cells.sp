Baftrip assertion after a rail step from 1.20 V to 0.90 V, kit-cell counter starting in reset
.include monitor.inc
.param tstep=8.905u
.csparam step_start={tstep}

* Counter from reset
* The counter runs as the kit's cells, so it cannot start released (released-state note). It
* leaves reset at 0.5 us and releases BOR on the eighth high decision at about 8.1 us. The step
* then comes at the same phase as in the step bench, 95 ns before the strobe at 9 us.
vsupply supply 0 pwl(0 1.2 {tstep} 1.2 {tstep+100n} 0.9)
.include stimulus.inc
vresetshape resetshape 0 pwl(0 0 0.5u 0 0.501u 1)
breset resetsource 0 v=v(resetshape)*v(vdd)
rreset resetsource rst_n 1k

xdut vdd 0 vref clk rst_n bor dec bor_top
xborload bor 0 cparasitic c=50f
xdecload dec 0 cparasitic c=50f

.control
set wr_singlescale
set wr_vecnames
save vdd bor dec clk xdut.clk_ok xdut.bias_ok xdut.ph1 xdut.xcore.ph1e xdut.xcore.strobe
echo "event step_start $&step_start"

let tend = step_start + 3.5e-6
stop when v(bor) > 0.45 when time > $&step_start
tran 2n $&tend
let tlast = time[length(time)-1]
if tlast < tend - 0.1e-6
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
wrdata step_cells.dat vdd bor dec clk clk_ok ph1 ph1e strobe bias_ok
.endc
.end
