Baftrip rail-referred noise estimate from .noise, on the core's extraction
.include core_probe.inputs

.param rail=1.08 drop=0.3
.csparam rail={rail}
.csparam drop={drop}

* Rail at the trip point
vsupply supply 0 dc {rail} ac 0
rsupply supply vdd 1
vrefsource refsource 0 {vref}
rref refsource vref 10k

* CLK held high, so the core rests in PH1 (offset storage), and low for PH2 (compare), where
* STROBE stays low and the latch precharged
vclk clk 0 dc {rail}
xcore vdd 0 vref clk dec bias_ok ph1 clk_ok xp xn outp outn bor_core_probe
xdecload dec 0 cparasitic c=50f

* Gate bias for the PH2 operating point
* The top plates float in PH2 and the simulator's rshunt would pull them to ground. Each is held
* at the level it had in PH1 through a resistor and 1 MH in series. In PH1 the resistor is
* 1 Gohm, which the preamplifier's feedback overrides. For PH2 it drops to 1 kohm, so the DC
* solution sees the plates pinned, while the inductor leaves them floating above 1 kHz (63 Gohm
* at 10 kHz against 11 Mohm of the plate's own capacitance). Neither part is noisy. Held
* through 1 Gohm alone, the plates of the 27-unit divider fault found no DC solution at ss_cold
* in the model's copy of this deck (core operating-point note).
vholdsourcep holdp 0 0
vholdsourcen holdn 0 0
rholdp holdp holdlp 1e9 noisy=0
rholdn holdn holdln 1e9 noisy=0
lholdp holdlp xp 1e6
lholdn holdln xn 1e6
* Output latch of the extracted core in one of its states for the DC solution in PH2, at the
* deck's rail of 1.08 V
.nodeset v(xcore.xlatch_qb)=0 v(xcore.xlatch_q)=1.08

* Latch alone, at the preamplifier's output common mode
* One copy decides once for its integration time, the held copy gives its noise density.
vcommon common 0 {rail-0.3}
vstrobe strobe 0 pulse(0 {rail} 50n 0.5n 0.5n 99n 200n)
xfree vdd 0 common common strobe freedec bor_latch
xfreeload freedec 0 cparasitic c=5f
.include latch_held.inc

.control
* Values are carried between analyses as strings, since each analysis opens its own plot.

* Top plates in PH1, where PH2 holds them
* The operating points in PH1 come from a power-up with CLK held high, as in the trip bench: the
* supply steps on and the core settles for 4 us. A DC solution from 0 V failed at
* ss_cold on the extraction (core operating-point note).
optran 0 0 0 10n 4u 0
op
let xp_level = v(xp)
let xn_level = v(xn)
alter vholdsourcep dc=$&xp_level
alter vholdsourcen dc=$&xn_level
set xp_held = $&xp_level
set xn_held = $&xn_level

* Noise held on the top plates when PH1E opens
* onoise_total is already the rms voltage.
noise v(xp,xn) vsupply dec 20 1k 100g
set sampled = $&onoise_total

* Compare phase
* The top plates float behind their holds here, which a power-up would leave near 0 V for a
* millisecond, so this operating point is a DC solution (ngspice's default order) with the
* plates pinned. The nodeset on the core's output latch keeps it off the metastable point,
* without which it failed at ss_cold, and a run whose plates sit far from their PH1 levels, as a
* transient fallback from 0 V would leave them, stops.
alter vclk dc=0
alter rholdp = 1e3
alter rholdn = 1e3
optran 1 1 1 100n 10u 0
op
let xp_shift = abs(v(xp) - $xp_held)
let xn_shift = abs(v(xn) - $xn_held)
if xp_shift > 0.2 or xn_shift > 0.2
  echo "error: the top plates sit more than 0.2 V from their PH1 levels in the PH2 operating point"
  quit 1
end
let common = 0.5*(v(outp) + v(outn))
set common = $&common

* Preamplifier noise at the latch inputs during the decision
noise v(outn,outp) vsupply dec 20 1k 100g
set preamp = $&onoise_total

* Rail gain of the divider and gain of the preamplifier in PH2
alter @vsupply[acmag]=1
ac lin 1 10k 10k
let rail_gain = 2*mag(v(xn,xp))/mag(v(vdd))
let preamp_gain = mag(v(outn,outp))/mag(v(xn,xp))
set rail_gain = $&rail_gain
set preamp_gain = $&preamp_gain
alter @vsupply[acmag]=0

* Latch integration time, from STROBE to the outputs' fall by drop
* The core goes back to PH1 for this transient, whose operating point in PH2 failed at ss_cold.
alter vclk dc=$&rail
alter vcommon dc=$common
optran 0 0 0 10n 4u 0
tran 0.1n 150n
let half = 0.5*rail
let outputs = 0.5*(v(xfree.op) + v(xfree.on))
let integrated = rail - drop
meas tran strobe_rise when v(strobe)=$&half rise=1
meas tran integration_end when outputs=$&integrated fall=1
let integration = integration_end - strobe_rise
set integration = $&integration

* Latch noise over its integration window
* A window of T passes white noise as a bandwidth of 1/(2T).
let bandwidth = 1/(2*$integration)
noise v(sense,senseref) vnoise dec 20 1k $&bandwidth
set latch = $&inoise_total

* The sample held at PH1E, then the preamplifier and latch noise of the decision over A
setplot const
let plates = sqrt($sampled^2 + ($preamp^2 + $latch^2)/$preamp_gain^2)
let sigma_mv = 1e3*plates/$rail_gain
let storage_mv = 1e3*$sampled/$rail_gain
let preamp_mv = 1e3*$preamp/$preamp_gain/$rail_gain
let latch_mv = 1e3*$latch/$preamp_gain/$rail_gain
let latch_input_mv = 1e3*$latch
let integration_ns = 1e9*$integration
let rail_gain = $rail_gain
let preamp_gain = $preamp_gain
print rail_gain preamp_gain integration_ns latch_input_mv storage_mv preamp_mv latch_mv sigma_mv
.endc
.end
