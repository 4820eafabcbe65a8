Baftrip rail-referred noise estimate from .noise
.include ../netlist/bor_bias.sp
.include ../netlist/bor_divider.sp
.include ../netlist/bor_preamp.sp

* Rail at the trip point
vsupply supply 0 dc 1.08 ac 0
rsupply supply vdd 1
vrefsource refsource 0 {vref}
rref refsource vref 10k

* Phases as in PH1: offset storage
vph1 ph1 0 1.08
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 1.08
vph1e ph1e 0 1.08
vph1eb ph1eb 0 0

xbias vdd 0 nbias bias_ok bor_bias
xdivider vdd 0 vref ph1 ph1b ph2 ph2b xp xn bor_divider
xpreamp vdd 0 nbias xp xn outp outn ph1e ph1eb bor_preamp
xokload bias_ok 0 cparasitic c=5f

* Gate bias for the PH2 operating point
* Each top plate floats in PH2, so a 1e15 ohm path to its own drain stands for the stored charge.
* It sets the DC level only and adds no noise above 1 Hz.
rholdp xp outn 1e15 noisy=0
rholdn xn outp 1e15 noisy=0

.control
* Noise held on the top plates when PH1E opens
noise v(xp,xn) vsupply dec 20 1k 100g
setplot noise2
* onoise_total is already the rms voltage
let sampled_v = onoise_total

* Rail gain of the divider in PH2
alter vph1 dc=0
alter vph1b dc=1.08
alter vph2 dc=1.08
alter vph2b dc=0
alter vph1e dc=0
alter vph1eb dc=1.08
alter @vsupply[acmag]=1
ac lin 1 10k 10k
let rail_gain = 2*mag(v(xn,xp))/mag(v(vdd))

* Offset storage and the PH2 decision each add the sampled noise once
let sigma = sqrt(2)*noise2.sampled_v/rail_gain
let sigma_mv = 1e3*sigma
print rail_gain sigma_mv
.endc
.end
