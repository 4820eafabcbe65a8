Baftrip divider zero crossing on two held rail levels
.include layout_shift.inputs
.param vdd=1.2 vref=0.5 vlow=1.07 vhigh=1.09 cinput=40f

* Rail, one level a clock, changed early in PH1
vsupply vdd 0 pwl(0 {vlow} 1000n {vlow} 1010n {vhigh})

* Reference through its source impedance
vrefsource refsource 0 {vref}
rref refsource vref 10k

* Phases
* Shapes are 1 while a phase is high and swing between VSS and the rail. PH1E opens the
* top plates 5 ns before PH1 falls, as in the clock generator.
vph1shape ph1shape 0 pulse(1 0 500n 1n 1n 479n 1u)
vph2shape ph2shape 0 pulse(0 1 510n 1n 1n 459n 1u)
vph1eshape ph1eshape 0 pulse(1 0 495n 1n 1n 489n 1u)
bph1 ph1 0 v=v(ph1shape)*v(vdd)
bph1b ph1b 0 v=(1-v(ph1shape))*v(vdd)
bph2 ph2 0 v=v(ph2shape)*v(vdd)
bph2b ph2b 0 v=(1-v(ph2shape))*v(vdd)

* Preamplifier stand-in
* Its feedback switches hold both top plates at the PH1 common mode, and its gates load them.
bcommon common 0 v=v(vdd)-0.3
sholdp xp common ph1eshape 0 feedback
sholdn xn common ph1eshape 0 feedback
.model feedback sw vt=0.5 vh=0.1 ron=2k roff=1e14
cinputp xp 0 {cinput}
cinputn xn 0 {cinput}

xdut vdd 0 vref ph1 ph1b ph2 ph2b xp xn bor_divider

.tran 1n 2u
.save v(xp) v(xn) v(common) v(vref) v(vdd)

* Late in each PH2
.meas tran step_low avg par('v(xp)-v(xn)') from=940n to=960n
.meas tran step_high avg par('v(xp)-v(xn)') from=1940n to=1960n
.meas tran zero_v param='vlow+(vhigh-vlow)*step_low/(step_low-step_high)'
.meas tran vref_v avg v(vref) from=940n to=960n

* Each side alone, against the level it held in PH1
.meas tran side_p_low avg par('v(xp)-v(common)') from=940n to=960n
.meas tran side_p_high avg par('v(xp)-v(common)') from=1940n to=1960n
.meas tran side_n_low avg par('v(common)-v(xn)') from=940n to=960n
.meas tran side_n_high avg par('v(common)-v(xn)') from=1940n to=1960n
.meas tran ratio_p param='(vlow+(vhigh-vlow)*side_p_low/(side_p_low-side_p_high))/vref_v'
.meas tran ratio_n param='(vlow+(vhigh-vlow)*side_n_low/(side_n_low-side_n_high))/vref_v'
.end
