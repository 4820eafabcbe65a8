Baftrip preamplifier loop gain during offset storage, on the core's extraction
.include core_probe.inputs

vsupply supply 0 {vdd}
.include rail.inc

* CLK held high, so the core rests in PH1 with the preamplifier in unity feedback
vclk clk 0 {vdd}
xcore vdd 0 vref clk dec bias_ok ph1 clk_ok outn outp switch_outn switch_outp bor_core_probe
xdecload dec 0 cparasitic c=50f

* Probes in series with the feedback switches
* Each switch's drain is moved off its output onto its own net, and the loop closes through
* the injection sources.
vinjectp switch_outn outn dc 0 ac 1
vinjectn switch_outp outp dc 0 ac 1 180
iinjectp 0 outn dc 0 ac 0
iinjectn 0 outp dc 0 ac 0

.control
* Voltage injection, then current injection (Middlebrook)
ac dec 40 10k 10g
let tv = -v(outn)/v(switch_outn)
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
