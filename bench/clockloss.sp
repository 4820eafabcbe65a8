Baftrip clock loss: CLK stops low and then high while the rail sags, event-driven counter released at the start
.include monitor.inc
.csparam tend=45u

* Rail
* 1.20 V with BOR released, down to 0.90 V soon after each stop, back to 1.20 V before CLK
* returns.
vsupply supply 0 pwl(0 1.2 4u 1.2 4.5u 0.9 14u 0.9 14.5u 1.2
+ 24.5u 1.2 25u 0.9 34.5u 0.9 35u 1.2)
.include rail.inc

* CLK
* The 1 MHz shape runs while run is 1, and CLK holds level otherwise. run and level change only
* while the shape already sits at the level held, so no edge is cut short. The last edge before
* the first stop falls at 3.5 us, CLK returns with a rising edge at 15 us, the last edge before
* the second stop rises at 24 us, and CLK returns with a falling edge at 35.5 us.
vclockshape clockshape 0 pulse(1 0 500n 1n 1n 499n 1u)
vrun run 0 pwl(0 1 3.7u 1 3.701u 0 14.7u 0 14.701u 1 24.2u 1 24.201u 0 35.2u 0 35.201u 1)
vlevel level 0 pwl(0 0 20u 0 20.001u 1 40u 1 40.001u 0)
bclock clocksource 0 v=(v(run)*v(clockshape) + (1 - v(run))*v(level))*v(vdd)
rclock clocksource clk 1k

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
echo "event stop 3.5e-6 0"
echo "event restart 15e-6"
echo "event stop 24e-6 1"
echo "event restart 35.5e-6"
echo "event run_end $&tend"

alterparam bor_deglitch_event released=1
reset
tran 2n $&tend

let vdd = v(vdd)
let bor = v(bor)
let dec = v(dec)
let clk = v(clk)
let clk_ok = v(xdut.clk_ok)
let ph1 = v(xdut.ph1)
let ph1e = v(xdut.xcore.ph1e)
let strobe = v(xdut.xcore.strobe)
let bias_ok = v(xdut.bias_ok)
wrdata clockloss.dat vdd bor dec clk clk_ok ph1 ph1e strobe bias_ok
.endc
.end
