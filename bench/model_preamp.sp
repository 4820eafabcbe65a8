Baftrip model block: preamplifier gain, offset storage and the opening of its switches
.include model.inputs

vsupply vdd 0 {rail}

* Bias from the monitor's own bias block
xbias vdd 0 nbias bias_ok bor_bias
xwirebias nbias 0 cparasitic c=5f
xokload bias_ok 0 cparasitic c=3f

* Offset storage until 400 ns
vph1e ph1esource 0 pwl(0 {rail} 400n {rail} 401n 0)
rph1e ph1esource ph1e 1k
vph1eb ph1ebsource 0 pwl(0 0 400n 0 401n {rail})
rph1eb ph1ebsource ph1eb 1k

* Top plates
* The bottom plates move the input to -input_step/2 and then to +input_step/2 around the stored point.
ctopp inp bottomp {ct}
ctopn inn bottomn {ct}
vdrivep drivep 0 pwl(0 0 600n 0 601n {-input_step/2} 1000n {-input_step/2} 1001n {input_step/2})
rdrivep drivep bottomp 1k
vdriven driven 0 pwl(0 0 600n 0 601n {input_step/2} 1000n {input_step/2} 1001n {-input_step/2})
rdriven driven bottomn 1k

xdut vdd 0 nbias inp inn outp outn ph1e ph1eb bor_preamp
xlatch vdd 0 outn outp strobe dec bor_latch
vstrobe strobe 0 0
xdecload dec 0 cparasitic c=50f

.control
tran 1n 1.4u
let input = v(inp)-v(inn)
let output = v(outp)-v(outn)
let common = (v(outp)+v(outn))/2
meas tran stored find input at=395n
meas tran opened find input at=590n
meas tran in_low avg input from=0.9u to=1.0u
meas tran in_high avg input from=1.3u to=1.4u
meas tran out_low avg output from=0.9u to=1.0u
meas tran out_high avg output from=1.3u to=1.4u
meas tran out_cm avg common from=0.9u to=1.4u
meas tran nbias avg v(nbias) from=0.9u to=1.4u
let gain = (out_high-out_low)/(in_high-in_low)
echo result gain $&gain
echo result out_cm $&out_cm
echo result nbias $&nbias
echo result stored $&stored
echo result opened $&opened
.endc
.end
