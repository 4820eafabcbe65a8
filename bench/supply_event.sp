Baftrip mean supply current with BOR released, event-driven counter
.include monitor.inc
.csparam average_start=1.5u
.csparam tstop=21.6u

* Counter released at the start
* The event-driven counter starts released when its subcircuit default released=1 is set
* below, so no .ic reaches the counter.

vsupply supply 0 {vdd}
.include stimulus.inc
vresetshape resetshape 0 1
breset resetsource 0 v=v(resetshape)*v(vdd)
rreset resetsource rst_n 1k

xdut vdd 0 vref clk rst_n bor dec bor_top
xborload bor 0 cparasitic c=50f
xdecload dec 0 cparasitic c=50f

.control
set wr_singlescale
set wr_vecnames
save vdd bor vsupply#branch
echo "event average_start $&average_start"
alterparam bor_deglitch released=1
reset
tran 2n $&tstop
let vdd = v(vdd)
let bor = v(bor)
let isupply = i(vsupply)
wrdata supply.dat vdd bor isupply
.endc
.end
