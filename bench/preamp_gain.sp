Baftrip preamplifier gain in PH2 after offset storage
.param vstep=2m

vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecap vdd 0 10n

* Bias unit
* A bench current into one diode-connected tail unit, as in the bias block
ibias vdd nbias {ibias}
xunit nbias nbias 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xwirebias nbias 0 cparasitic c=5f

* Phases
* Offset storage until 400 ns, then the switches open and stay open
vph1e ph1esource 0 pwl(0 {vdd} 400n {vdd} 401n 0)
rph1e ph1esource ph1e 1k
vph1eb ph1ebsource 0 pwl(0 0 400n 0 401n {vdd})
rph1eb ph1ebsource ph1eb 1k

* Top plates
* One 1.1 pF cap_cmim a side stands for the divider's 79 units. Its bottom plate moves the
* differential input to -vstep and then to +vstep around the stored point.
xtopp inp bottomp cap_cmim w=26.6u l=26.6u
xtopn inn bottomn cap_cmim w=26.6u l=26.6u
vdrivep drivep 0 pwl(0 0 600n 0 601n {-vstep/2} 1000n {-vstep/2} 1001n {vstep/2})
rdrivep drivep bottomp 1k
vdriven driven 0 pwl(0 0 600n 0 601n {vstep/2} 1000n {vstep/2} 1001n {-vstep/2})
rdriven driven bottomn 1k

xdut vdd 0 nbias inp inn outp outn ph1e ph1eb bor_preamp

* Latch inputs
xloadp outp 0 cparasitic c=5f
xloadn outn 0 cparasitic c=5f

.tran 1n 1.4u
.save v(inp) v(inn) v(outp) v(outn)

.meas tran in_low avg par('v(inp)-v(inn)') from=0.9u to=1.0u
.meas tran in_high avg par('v(inp)-v(inn)') from=1.3u to=1.4u
.meas tran out_low avg par('v(outp)-v(outn)') from=0.9u to=1.0u
.meas tran out_high avg par('v(outp)-v(outn)') from=1.3u to=1.4u
.meas tran gain param='(out_high-out_low)/(in_high-in_low)'
.meas tran out_cm avg par('(v(outp)+v(outn))/2') from=0.9u to=1.4u
.meas tran in_cm avg par('(v(inp)+v(inn))/2') from=0.9u to=1.4u
.end
