Baftrip model block: offset, integration time and input-referred noise of the latch without mismatch
.include model.inputs
.csparam rail={rail}
.csparam steps={steps}
.csparam span={span}
.csparam drop={drop}

vsupply vdd 0 {rail}
vcommon common 0 {common}

* Decisions
* One strobe every 200 ns from 50 ns. Each input is driven through 1 kohm, and vlevel adds the
* bisected level to INP.
vstrobe strobe 0 pulse(0 {rail} 50n 0.5n 0.5n 99n 200n)
vlevel inp common dc 0
rinp inp gatep 1k
rinn common gaten 1k
xlatch vdd 0 gatep gaten strobe dec bor_latch
xdecload dec 0 cparasitic c=5f

.include latch_held.inc

.control
save vdd strobe dec xlatch.op xlatch.on

* Bisection of the offset, one strobe a step, read 90 ns after the strobe
let low = 0 - span
let high = span
let level = 0
let stop = (steps + 1)*200e-9
stop when time > 140e-9
tran 1n $&stop
let step = 1
while step <= steps
  let last = length(time) - 1
  let good = v(dec)[last] gt 0.5*v(vdd)[last]
  if good
    let high = level
  else
    let low = level
  end
  let level = 0.5*(low + high)
  alter vlevel dc = $&level
  let step = step + 1
  let tnext = (step - 1)*200e-9 + 140e-9
  delete all
  if step <= steps
    stop when time > $&tnext
  end
  resume
end
echo result offset $&level

* Integration time of the first decision, balanced inputs
let half = 0.5*rail
let outputs = 0.5*(v(xlatch.op) + v(xlatch.on))
let integrated = rail - drop
meas tran strobe_rise when v(strobe)=$&half rise=1
meas tran integration_end when outputs=$&integrated fall=1
let integration = integration_end - strobe_rise
echo result integration $&integration

* Input-referred noise over the integration window
* A window of T passes white noise as a bandwidth of 1/(2T).
let bandwidth = 1/(2*integration)
noise v(sense,senseref) vnoise dec 20 1k $&bandwidth
echo result latch_noise $&inoise_total
.endc
.end
