Baftrip preamplifier loop gain during offset storage
.include ../netlist/bor_bias.sp
.include ../netlist/bor_divider.sp
.include ../netlist/bor_preamp.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefsource refsource 0 {vref}
rref refsource vref 10k

* Phases held as in PH1, with the block's own feedback switches open
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vph1e ph1e 0 0
vph1eb ph1eb 0 {vdd}

xbias vdd 0 nbias bias_ok bor_bias
xdivider vdd 0 vref ph1 ph1b ph2 ph2b xp xn bor_divider
xpreamp vdd 0 nbias xp xn outp outn ph1e ph1eb bor_preamp
xokload bias_ok 0 cparasitic c=5f

* Loop closed through copies of the feedback switches
* The internal switch sits inside the block, so the loop is broken in a copy of it, at the drain.
* Both sides are driven in antiphase, which keeps the tail at AC ground and measures the
* differential loop that stores the offset.
xcopyp xp 0 probep vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcopyn xn 0 proben vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vinjectp probep outn dc 0 ac 1
vinjectn proben outp dc 0 ac 1 180
iinjectp 0 outn dc 0 ac 0
iinjectn 0 outp dc 0 ac 0

.control
* Voltage injection, then current injection (Middlebrook)
ac dec 40 10k 10g
let tv = -v(outn)/v(probep)
alter @vinjectp[acmag]=0
alter @vinjectn[acmag]=0
alter @iinjectp[acmag]=1
alter @iinjectn[acmag]=1
alter @iinjectn[acphase]=180
ac dec 40 10k 10g
let ti = (1 + i(vinjectp))/(-i(vinjectp))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac dc_gain find loopmag at=10k
meas ac unity_hz when loopmag=1 fall=1
meas ac unity_phase find loopphase at=unity_hz
let phase_margin_deg = 180 + unity_phase
print phase_margin_deg
.endc
.end
