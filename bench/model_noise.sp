Baftrip model block: reference current and noise of the divider and preamplifier, on the core
.include model.inputs
.csparam rail={rail}

* The core as bor_core_probe, a copy of its netlist with the top plates and the preamplifier
* outputs as ports, so the noise sees the wiring that the core's extraction gives those nets.
* The blocks alone, as schematics, carry no wiring on the preamplifier outputs, and their wider
* bandwidth in offset storage held 2.6 times the noise on the top plates (model note).

* Rail at the trip point, reference straight from its source
vsupply vdd 0 dc {rail} ac 0
vrefsource vref 0 {vref}

* CLK held high, so the core rests in PH1 (offset storage), and low for PH2 (compare), where
* STROBE stays low and the latch precharged
vclk clk 0 dc {rail}
xcore vdd 0 vref clk dec bias_ok ph1 clk_ok xp xn outp outn bor_core_probe
xdecload dec 0 cparasitic c=50f

* Gate bias for the PH2 operating point
* The top plates float in PH2 and the simulator's rshunt would pull them to ground. Each is held
* at the level it had in PH1 through a resistor and 1 MH in series. In PH1 the resistor is
* 1 Gohm, which the preamplifier's feedback overrides. For PH2 it drops to 1 kohm, so the DC
* solution sees the plates pinned, which it found on the extracted core where a plate held
* through 1 Gohm alone failed, while the inductor leaves them floating above 1 kHz (63 Gohm at
* 10 kHz against 11 Mohm of the plate's own capacitance). Neither part is noisy.
vholdsourcep holdp 0 0
vholdsourcen holdn 0 0
rholdp holdp holdlp 1e9 noisy=0
rholdn holdn holdln 1e9 noisy=0
lholdp holdlp xp 1e6
lholdn holdln xn 1e6
* Output latch of the extracted core in one of its states for the DC solution in PH2, at the
* deck's rail of 1.08 V, as in the noise bench
.nodeset v(xcore.xlatch_qb)=0 v(xcore.xlatch_q)=1.08

.control
* Top plates' level in PH1, for PH2
* The operating point comes from a power-up with CLK held high, as in the trip bench (core
* operating-point note). It is the power-up's last time point, whose capacitor currents reach
* VREF, so the reference current is read from DC solutions below.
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
let sampled = onoise_total
echo result sampled $&sampled
setplot const

* Compare phase
* A DC solution with the latch's nodeset and the plates pinned; a run whose top plates sit far
* from their PH1 levels stops.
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
let leak_ph2 = -i(vrefsource)
echo result leak_ph2 $&leak_ph2

* Preamplifier noise at the latch inputs during the decision
noise v(outn,outp) vsupply dec 20 1k 100g
let preamp_noise = onoise_total
echo result preamp_noise $&preamp_noise

* Rail gain with the gates' own capacitance, and the preamplifier's gain as a check
alter @vsupply[acmag]=1
ac lin 1 10k 10k
let rail_gain_ac = 2*mag(v(xn,xp))/mag(v(vdd))
echo result rail_gain_ac $&rail_gain_ac
let preamp_gain_ac = mag(v(outn,outp))/mag(v(xn,xp))
echo result preamp_gain_ac $&preamp_gain_ac

* Reference current in PH1, from a DC solution with the plates pinned as in PH2
alter @vsupply[acmag]=0
alter vclk dc=$&rail
op
let xp_shift = abs(v(xp) - $xp_held)
let xn_shift = abs(v(xn) - $xn_held)
if xp_shift > 0.2 or xn_shift > 0.2
  echo "error: the top plates sit more than 0.2 V from their PH1 levels in the PH1 DC solution"
  quit 1
end
let leak_ph1 = -i(vrefsource)
echo result leak_ph1 $&leak_ph1
.endc
.end
