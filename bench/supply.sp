Baftrip mean supply current with BOR released
.include monitor.inc
.param vstart={vdd}
.csparam average_start=1.5u
.csparam tstop=21.6u

* Counter released at the start
.include ../build/bor_deglitch_released.ic

vsupply supply 0 {vdd}
.include stimulus.inc
vresetshape resetshape 0 1
breset resetsource 0 v=v(resetshape)*v(vdd)
rreset resetsource rst_n 1k

xdut vdd 0 vref clk rst_n bor dec bor_top
xborload bor 0 cparasitic c=50f
xdecload dec 0 cparasitic c=50f

* Watchdog timers start clear
* At the operating point CLK is a DC level, so one timer would sit charged and CLK_OK would start
* low, clearing the released start.
.ic v(xdut.xcore.xwatch_timer_high)=0 v(xdut.xcore.xwatch_timer_low)=0

.control
set wr_singlescale
set wr_vecnames
save vdd bor dec clk xdut.clk_ok xdut.bias_ok xdut.ph1 xdut.xcore.ph1e xdut.xcore.strobe vsupply#branch
echo "event average_start $&average_start"
tran 2n $&tstop
let vdd = v(vdd)
let bor = v(bor)
let dec = v(dec)
let clk = v(clk)
let clk_ok = v(xdut.clk_ok)
let ph1 = v(xdut.ph1)
let ph1e = v(xdut.xcore.ph1e)
let strobe = v(xdut.xcore.strobe)
let bias_ok = v(xdut.bias_ok)
let isupply = i(vsupply)
wrdata supply.dat vdd bor dec clk clk_ok ph1 ph1e strobe bias_ok isupply
.endc
.end
