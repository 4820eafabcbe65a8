Baftrip function: release, frame sags, a glitch, a dip to 0.90 V and recovery
.include monitor.inc

* Rail sequence
* Two frame sags to 1.12 V, a 0.4 us glitch to 0.90 V and a 10 us dip to 0.90 V. The glitch
* starts 0.25 us before the sampling instant at 17.5 us and is gone by the strobe at 18 us, so
* the decision weighs (0.90 + 1.20)/2 V and comes out low once.
vsupply supply 0 pwl(0 1.2 10u 1.2 10.5u 1.12 12u 1.12 12.5u 1.2
+ 13.5u 1.2 14u 1.12 15.5u 1.12 16u 1.2
+ 17.25u 1.2 17.3u 0.9 17.6u 0.9 17.65u 1.2
+ 20u 1.2 20.2u 0.9 30u 0.9 30.2u 1.2)
.include stimulus.inc

* Power-on reset held for the first half clock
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

* Expected BOR at each PH1 edge: asserted in reset, released from the eighth high decision,
* released through the sags and the glitch, asserted from the second low decision of the dip,
* released again eight decisions after recovery
echo "event window 0.5e-6 2e-6 1"
echo "event window 9e-6 19.9e-6 0"
echo "event window 23e-6 37.5e-6 1"
echo "event window 38.5e-6 41e-6 0"
echo "event glitch 17.25e-6 19.5e-6"

tran 2n 41.2u
let vdd = v(vdd)
let bor = v(bor)
let dec = v(dec)
let clk = v(clk)
let clk_ok = v(xdut.clk_ok)
let ph1 = v(xdut.ph1)
let ph1e = v(xdut.xcore.ph1e)
let strobe = v(xdut.xcore.strobe)
let bias_ok = v(xdut.bias_ok)
wrdata function.dat vdd bor dec clk clk_ok ph1 ph1e strobe bias_ok
.endc
.end
