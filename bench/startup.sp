Baftrip bias start-up from the zero-current state
.include ../netlist/bor_bias.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
xbias vdd 0 nbias bias_ok bor_bias

* Preamplifier tail and its wiring
Vtail tail 0 0.3
Xtail1 tail nbias 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xtail2 tail nbias 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xtail3 tail nbias 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xtail4 tail nbias 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xtail5 tail nbias 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xtail6 tail nbias 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xwire nbias 0 cparasitic c=20f

* Standard-cell input and wire
Xload bias_ok 0 cparasitic c=5f

* Trapezoidal steps ring on the source currents here, so we use gear
.options method=gear reltol=1e-4

* Zero-current state, with the rail already up
.ic v(nbias)=0 v(xbias.pgate)={vdd}

* The band is 5% of the mean tail current over the last microsecond. A .meas
* line cannot take that as its level, so the check runs here, and a loop that
* never starts prints no figure.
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
