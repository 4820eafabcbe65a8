Baftrip model block: reference current and noise of the divider and preamplifier
.include model.inputs
.csparam rail={rail}

* Rail at the trip point, reference straight from its source
vsupply vdd 0 dc {rail} ac 0
vrefsource vref 0 {vref}

* Phases as in PH1, offset storage
vph1 ph1 0 {rail}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {rail}
vph1e ph1e 0 {rail}
vph1eb ph1eb 0 0
vstrobe strobe 0 0

xbias vdd 0 nbias bias_ok bor_bias
xwirebias nbias 0 cparasitic c=5f
xokload bias_ok 0 cparasitic c=3f
xdivider vdd 0 vref ph1 ph1b ph2 ph2b xp xn bor_divider
xpreamp vdd 0 nbias xp xn outp outn ph1e ph1eb bor_preamp
xlatch vdd 0 outn outp strobe dec bor_latch
xdecload dec 0 cparasitic c=50f

* Gate bias for the PH2 operating point
* The top plates float in PH2 and the simulator's rshunt would pull them to ground. Each is held
* instead through 1 Gohm at the level it had in PH1, which leaves it floating above 100 Hz.
vholdsourcep holdp 0 0
vholdsourcen holdn 0 0
rholdp xp holdp 1e9 noisy=0
rholdn xn holdn 1e9 noisy=0

.control
* Reference current with the VREF switches of CbP off, and the top plates' level for PH2
op
let leak_ph1 = -i(vrefsource)
echo result leak_ph1 $&leak_ph1
let xp_level = v(xp)
let xn_level = v(xn)
alter vholdsourcep dc=$&xp_level
alter vholdsourcen dc=$&xn_level

* Noise held on the top plates when PH1E opens
noise v(xp,xn) vsupply dec 20 1k 100g
setplot noise2
let sampled = onoise_total
echo result sampled $&sampled
setplot const

* Compare phase
alter vph1 dc=0
alter vph1b dc=$&rail
alter vph2 dc=$&rail
alter vph2b dc=0
alter vph1e dc=0
alter vph1eb dc=$&rail
op
let leak_ph2 = -i(vrefsource)
echo result leak_ph2 $&leak_ph2

* Preamplifier noise at the latch inputs during the decision
noise v(outn,outp) vsupply dec 20 1k 100g
setplot noise4
let preamp_noise = onoise_total
echo result preamp_noise $&preamp_noise

* Rail gain with the gates' own capacitance, and the preamplifier's gain as a check
alter @vsupply[acmag]=1
ac lin 1 10k 10k
let rail_gain_ac = 2*mag(v(xn,xp))/mag(v(vdd))
echo result rail_gain_ac $&rail_gain_ac
let preamp_gain_ac = mag(v(outn,outp))/mag(v(xn,xp))
echo result preamp_gain_ac $&preamp_gain_ac
.endc
.end
