Baftrip assertion after a rail step from 1.20 V to 0.90 V, event-driven counter released at the start
.include monitor.inc
.param tstep=1.905u
.csparam step_start={tstep}

* Counter released at the start
* The operating point is found in PH1 with the bias running and the event-driven counter set
* released (released=1 below), so the decision at 1 us is valid and high, and the measurement
* checks it. RST_N stays high.

* Rail step
* A decision weighs the rail when PH1E falls and when STROBE rises, so a step that the strobe
* still weighs high is seen a clock late. A sweep at ss_cold put the worst start 95 ns before
* a strobe, here the one at 2 us.
vsupply supply 0 pwl(0 1.2 {tstep} 1.2 {tstep+100n} 0.9)
.include stimulus.inc
vresetshape resetshape 0 1
breset resetsource 0 v=v(resetshape)*v(vdd)
rreset resetsource rst_n 1k

xdut vdd 0 vref clk rst_n bor dec bor_top_event
xborload bor 0 cparasitic c=50f
xdecload dec 0 cparasitic c=50f

* Watchdog timers start clear
* At the operating point CLK is a DC level, so one timer would sit charged and CLK_OK would start
* low, clearing the released start.
.ic v(xdut.xcore.xwatch_timer_high)=0 v(xdut.xcore.xwatch_timer_low)=0

.control
set wr_singlescale
set wr_vecnames
save vdd bor dec clk xdut.clk_ok xdut.bias_ok xdut.ph1 xdut.xcore.ph1e xdut.xcore.strobe
echo "event step_start $&step_start"

let tend = step_start + 3.5e-6
alterparam bor_deglitch_event released=1
reset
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
wrdata step.dat vdd bor dec clk clk_ok ph1 ph1e strobe bias_ok
.endc
.end
