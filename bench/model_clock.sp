Baftrip model block: clock generator edges with the divider and latch as loads
.include model.inputs
.csparam rail={rail}

vsupply supply 0 dc {rail}
.include stimulus.inc

xclock vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b strobe bor_clockgen
xdivider vdd 0 vref ph1 ph1b ph2 ph2b xp xn bor_divider
xlatch vdd 0 common common strobe dec bor_latch
vcommon common 0 {common}
xdecload dec 0 cparasitic c=5f
xph1eload ph1e 0 cparasitic c=5f
xph1ebload ph1eb 0 cparasitic c=5f

.control
save vdd ph1 ph1e strobe
tran 2n 2.2u
let half = 0.5*rail
meas tran sampled when v(ph1e)=$&half fall=2
meas tran strobed when v(strobe)=$&half rise=2
meas tran counted when v(ph1)=$&half rise=2
let resolve = counted - strobed
let sampling = strobed - sampled
echo result resolve $&resolve
echo result sampling $&sampling
.endc
.end
