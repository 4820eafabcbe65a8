Baftrip latch decision time on a 1 mV input of either sign
.param vdd=1.2 vref=0.5
.param vcm={vdd-0.3} vhalf=0.5m

vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecap vdd 0 10n

* Strobe with 1 ns edges, high for 150 ns every 500 ns
vstrobe strobesource 0 pulse(0 {vdd} 200n 1n 1n 150n 500n)
rstrobe strobesource strobe 1k

* Inputs at the preamplifier's output common mode through its 100 kohm loads
* INP - INN is -1, +1 and -1 mV for the three decisions and changes halfway through precharge.
vinp inpsource 0 pwl(0 {vcm-vhalf} 450n {vcm-vhalf} 451n {vcm+vhalf} 950n {vcm+vhalf} 951n {vcm-vhalf})
vinn innsource 0 pwl(0 {vcm+vhalf} 450n {vcm+vhalf} 451n {vcm-vhalf} 950n {vcm-vhalf} 951n {vcm+vhalf})
rinp inpsource inp 100k
rinn innsource inn 100k

xlatch vdd 0 inp inn strobe dec bor_latch

* Next stage, the counter's AND gate, and the test load
xnext next dec vdd vdd 0 sg13g2_and2_1
xdecload dec 0 cparasitic c=50f

.control
save v(vdd) v(strobe) v(dec)
tran 0.1n 1.4u 0 0.5n

meas tran rail find v(vdd) at=100n
let half = rail/2
meas tran dec_first find v(dec) at=340n
meas tran dec_second find v(dec) at=840n
meas tran dec_third find v(dec) at=1340n
meas tran strobe_second when v(strobe)=$&half rise=2
meas tran strobe_third when v(strobe)=$&half rise=3
meas tran dec_rise when v(dec)=$&half rise=1 td=650n
meas tran dec_fall when v(dec)=$&half fall=1 td=1150n

* Each decision must be right before any time is reported
let right = (dec_first lt half) and (dec_second gt half) and (dec_third lt half)
if right
  let rise_ns = (dec_rise - strobe_second)*1e9
  let fall_ns = (dec_fall - strobe_third)*1e9
  let decision_ns = rise_ns
  if fall_ns gt rise_ns
    let decision_ns = fall_ns
  end
  echo "decision_rise_ns = $&rise_ns"
  echo "decision_fall_ns = $&fall_ns"
  echo "decision_ns = $&decision_ns"
else
  echo "wrong decision: $&dec_first $&dec_second $&dec_third"
end
.endc
.end
