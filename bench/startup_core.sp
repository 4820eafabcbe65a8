Baftrip bias start-up from the zero-current state, on the core's extraction
.include core_probe.inputs

vsupply supply 0 {vdd}
.include rail.inc

* CLK held high, so the core rests in PH1 with the preamplifier in unity feedback. The six
* tail units of the preamplifier return to VSS through vtail.
vclk clk 0 {vdd}
xcore vdd 0 vref clk dec bias_ok ph1 clk_ok tail_source bor_core_probe
vtail tail_source 0 0
xdecload dec 0 cparasitic c=50f

* Trapezoidal steps ring on the source currents here, so we use gear
.options method=gear reltol=1e-4

* Zero-current state, with the rail already up
.ic v(xcore.nbias)=0 v(xcore.xbias_pgate)={vdd}

.control
save i(vtail)
tran 2n 4u
meas tran tail_final avg i(vtail) from=3u to=4u
if abs(tail_final) > 0.3u
  let error = abs(i(vtail) / tail_final - 1)
  meas tran settle_time when error=0.05 cross=last
  let settle_us = settle_time * 1e6
  print settle_us
  * Unit current, one of the six tail copies
  let unit_ua = abs(tail_final) / 6 * 1e6
  print unit_ua
else
  echo "settle_us: the bias did not start"
end
.endc

.end
