Baftrip model block: preamplifier copies with the kit's mismatch, through offset storage and the opening of its switches
.include model.inputs

* NBIAS is held at the level that the bias block gives at the corner. With the bias block in
* the deck, its operating point needed source stepping, which cost more than the transient.
vsupply vdd 0 {rail}
vbias nbias 0 {nbias}
vph1e ph1esource 0 pwl(0 {rail} 400n {rail} 401n 0)
rph1e ph1esource ph1e 1k
vph1eb ph1ebsource 0 pwl(0 0 400n 0 401n {rail})
rph1eb ph1ebsource ph1eb 1k

* One copy with CT on each top plate and the latch's input as its load
.subckt preamp_sample vdd nbias ph1e ph1eb inp inn
xpreamp vdd 0 nbias inp inn outp outn ph1e ph1eb bor_preamp
ctopp inp 0 {ct}
ctopn inn 0 {ct}
xloadp outp 0 cparasitic c=4f
xloadn outn 0 cparasitic c=4f
.ends preamp_sample

* Copies
* Each instance draws its own mismatch, which copies made with m would share.
xsample0 vdd nbias ph1e ph1eb inp0 inn0 preamp_sample
xsample1 vdd nbias ph1e ph1eb inp1 inn1 preamp_sample
xsample2 vdd nbias ph1e ph1eb inp2 inn2 preamp_sample
xsample3 vdd nbias ph1e ph1eb inp3 inn3 preamp_sample
xsample4 vdd nbias ph1e ph1eb inp4 inn4 preamp_sample
xsample5 vdd nbias ph1e ph1eb inp5 inn5 preamp_sample
xsample6 vdd nbias ph1e ph1eb inp6 inn6 preamp_sample
xsample7 vdd nbias ph1e ph1eb inp7 inn7 preamp_sample
xsample8 vdd nbias ph1e ph1eb inp8 inn8 preamp_sample
xsample9 vdd nbias ph1e ph1eb inp9 inn9 preamp_sample
xsample10 vdd nbias ph1e ph1eb inp10 inn10 preamp_sample
xsample11 vdd nbias ph1e ph1eb inp11 inn11 preamp_sample
xsample12 vdd nbias ph1e ph1eb inp12 inn12 preamp_sample
xsample13 vdd nbias ph1e ph1eb inp13 inn13 preamp_sample
xsample14 vdd nbias ph1e ph1eb inp14 inn14 preamp_sample
xsample15 vdd nbias ph1e ph1eb inp15 inn15 preamp_sample
xsample16 vdd nbias ph1e ph1eb inp16 inn16 preamp_sample
xsample17 vdd nbias ph1e ph1eb inp17 inn17 preamp_sample
xsample18 vdd nbias ph1e ph1eb inp18 inn18 preamp_sample
xsample19 vdd nbias ph1e ph1eb inp19 inn19 preamp_sample
xsample20 vdd nbias ph1e ph1eb inp20 inn20 preamp_sample
xsample21 vdd nbias ph1e ph1eb inp21 inn21 preamp_sample
xsample22 vdd nbias ph1e ph1eb inp22 inn22 preamp_sample
xsample23 vdd nbias ph1e ph1eb inp23 inn23 preamp_sample
xsample24 vdd nbias ph1e ph1eb inp24 inn24 preamp_sample
xsample25 vdd nbias ph1e ph1eb inp25 inn25 preamp_sample
xsample26 vdd nbias ph1e ph1eb inp26 inn26 preamp_sample
xsample27 vdd nbias ph1e ph1eb inp27 inn27 preamp_sample
xsample28 vdd nbias ph1e ph1eb inp28 inn28 preamp_sample
xsample29 vdd nbias ph1e ph1eb inp29 inn29 preamp_sample
xsample30 vdd nbias ph1e ph1eb inp30 inn30 preamp_sample
xsample31 vdd nbias ph1e ph1eb inp31 inn31 preamp_sample
xsample32 vdd nbias ph1e ph1eb inp32 inn32 preamp_sample
xsample33 vdd nbias ph1e ph1eb inp33 inn33 preamp_sample
xsample34 vdd nbias ph1e ph1eb inp34 inn34 preamp_sample
xsample35 vdd nbias ph1e ph1eb inp35 inn35 preamp_sample
xsample36 vdd nbias ph1e ph1eb inp36 inn36 preamp_sample
xsample37 vdd nbias ph1e ph1eb inp37 inn37 preamp_sample
xsample38 vdd nbias ph1e ph1eb inp38 inn38 preamp_sample
xsample39 vdd nbias ph1e ph1eb inp39 inn39 preamp_sample
xsample40 vdd nbias ph1e ph1eb inp40 inn40 preamp_sample
xsample41 vdd nbias ph1e ph1eb inp41 inn41 preamp_sample
xsample42 vdd nbias ph1e ph1eb inp42 inn42 preamp_sample
xsample43 vdd nbias ph1e ph1eb inp43 inn43 preamp_sample
xsample44 vdd nbias ph1e ph1eb inp44 inn44 preamp_sample
xsample45 vdd nbias ph1e ph1eb inp45 inn45 preamp_sample
xsample46 vdd nbias ph1e ph1eb inp46 inn46 preamp_sample
xsample47 vdd nbias ph1e ph1eb inp47 inn47 preamp_sample
xsample48 vdd nbias ph1e ph1eb inp48 inn48 preamp_sample
xsample49 vdd nbias ph1e ph1eb inp49 inn49 preamp_sample
xsample50 vdd nbias ph1e ph1eb inp50 inn50 preamp_sample
xsample51 vdd nbias ph1e ph1eb inp51 inn51 preamp_sample
xsample52 vdd nbias ph1e ph1eb inp52 inn52 preamp_sample
xsample53 vdd nbias ph1e ph1eb inp53 inn53 preamp_sample
xsample54 vdd nbias ph1e ph1eb inp54 inn54 preamp_sample
xsample55 vdd nbias ph1e ph1eb inp55 inn55 preamp_sample
xsample56 vdd nbias ph1e ph1eb inp56 inn56 preamp_sample
xsample57 vdd nbias ph1e ph1eb inp57 inn57 preamp_sample
xsample58 vdd nbias ph1e ph1eb inp58 inn58 preamp_sample
xsample59 vdd nbias ph1e ph1eb inp59 inn59 preamp_sample
xsample60 vdd nbias ph1e ph1eb inp60 inn60 preamp_sample
xsample61 vdd nbias ph1e ph1eb inp61 inn61 preamp_sample
xsample62 vdd nbias ph1e ph1eb inp62 inn62 preamp_sample
xsample63 vdd nbias ph1e ph1eb inp63 inn63 preamp_sample
xsample64 vdd nbias ph1e ph1eb inp64 inn64 preamp_sample
xsample65 vdd nbias ph1e ph1eb inp65 inn65 preamp_sample
xsample66 vdd nbias ph1e ph1eb inp66 inn66 preamp_sample
xsample67 vdd nbias ph1e ph1eb inp67 inn67 preamp_sample
xsample68 vdd nbias ph1e ph1eb inp68 inn68 preamp_sample
xsample69 vdd nbias ph1e ph1eb inp69 inn69 preamp_sample
xsample70 vdd nbias ph1e ph1eb inp70 inn70 preamp_sample
xsample71 vdd nbias ph1e ph1eb inp71 inn71 preamp_sample
xsample72 vdd nbias ph1e ph1eb inp72 inn72 preamp_sample
xsample73 vdd nbias ph1e ph1eb inp73 inn73 preamp_sample
xsample74 vdd nbias ph1e ph1eb inp74 inn74 preamp_sample
xsample75 vdd nbias ph1e ph1eb inp75 inn75 preamp_sample
xsample76 vdd nbias ph1e ph1eb inp76 inn76 preamp_sample
xsample77 vdd nbias ph1e ph1eb inp77 inn77 preamp_sample
xsample78 vdd nbias ph1e ph1eb inp78 inn78 preamp_sample
xsample79 vdd nbias ph1e ph1eb inp79 inn79 preamp_sample
xsample80 vdd nbias ph1e ph1eb inp80 inn80 preamp_sample
xsample81 vdd nbias ph1e ph1eb inp81 inn81 preamp_sample
xsample82 vdd nbias ph1e ph1eb inp82 inn82 preamp_sample
xsample83 vdd nbias ph1e ph1eb inp83 inn83 preamp_sample
xsample84 vdd nbias ph1e ph1eb inp84 inn84 preamp_sample
xsample85 vdd nbias ph1e ph1eb inp85 inn85 preamp_sample
xsample86 vdd nbias ph1e ph1eb inp86 inn86 preamp_sample
xsample87 vdd nbias ph1e ph1eb inp87 inn87 preamp_sample
xsample88 vdd nbias ph1e ph1eb inp88 inn88 preamp_sample
xsample89 vdd nbias ph1e ph1eb inp89 inn89 preamp_sample
xsample90 vdd nbias ph1e ph1eb inp90 inn90 preamp_sample
xsample91 vdd nbias ph1e ph1eb inp91 inn91 preamp_sample
xsample92 vdd nbias ph1e ph1eb inp92 inn92 preamp_sample
xsample93 vdd nbias ph1e ph1eb inp93 inn93 preamp_sample
xsample94 vdd nbias ph1e ph1eb inp94 inn94 preamp_sample
xsample95 vdd nbias ph1e ph1eb inp95 inn95 preamp_sample
xsample96 vdd nbias ph1e ph1eb inp96 inn96 preamp_sample
xsample97 vdd nbias ph1e ph1eb inp97 inn97 preamp_sample
xsample98 vdd nbias ph1e ph1eb inp98 inn98 preamp_sample
xsample99 vdd nbias ph1e ph1eb inp99 inn99 preamp_sample

.control
let count = 100
let index = 0
while index < count
  save inp$&index inn$&index
  let index = index + 1
end
tran 5n 600n

* Stored input at the end of offset storage, and after PH1E has opened
* A failed measure would keep the last copy's value, so each is cleared first.
let index = 0
while index < count
  set plus = inp$&index
  set minus = inn$&index
  let input = v($plus) - v($minus)
  unlet stored opened
  meas tran stored find input at=395n
  meas tran opened find input at=590n
  echo result stored$&index $&stored
  echo result opened$&index $&opened
  let index = index + 1
end
.endc
.end
