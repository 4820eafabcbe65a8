Baftrip model block: latches with the kit's mismatch, each bisecting its own offset
.include model.inputs
.csparam steps={steps}
.csparam span={span}

* One strobe every 200 ns from 50 ns
vsupply vdd 0 {rail}
vcommon common 0 {common}
vstrobe strobe 0 pulse(0 {rail} 50n 0.5n 0.5n 99n 200n)

* Latches
* Each input is driven through 1 kohm, and vdN adds the latch's own level to INP.
vd0 inp0 common dc 0
rinp0 inp0 gatep0 1k
rinn0 common gaten0 1k
xlatch0 vdd 0 gatep0 gaten0 strobe dec0 bor_latch
xdecload0 dec0 0 cparasitic c=5f
vd1 inp1 common dc 0
rinp1 inp1 gatep1 1k
rinn1 common gaten1 1k
xlatch1 vdd 0 gatep1 gaten1 strobe dec1 bor_latch
xdecload1 dec1 0 cparasitic c=5f
vd2 inp2 common dc 0
rinp2 inp2 gatep2 1k
rinn2 common gaten2 1k
xlatch2 vdd 0 gatep2 gaten2 strobe dec2 bor_latch
xdecload2 dec2 0 cparasitic c=5f
vd3 inp3 common dc 0
rinp3 inp3 gatep3 1k
rinn3 common gaten3 1k
xlatch3 vdd 0 gatep3 gaten3 strobe dec3 bor_latch
xdecload3 dec3 0 cparasitic c=5f

.control
let count = 4
save vdd dec0 dec1 dec2 dec3

* Bisection of every latch at once, one strobe a step, read 90 ns after the strobe
let low = vector(count)*0 - span
let high = vector(count)*0 + span
let level = vector(count)*0
let stop = (steps + 1)*200e-9
stop when time > 140e-9
tran 1n $&stop
let step = 1
while step <= steps
  let index = 0
  while index < count
    set node = dec$&index
    set source = vd$&index
    let last = length(time) - 1
    let good = v($node)[last] gt 0.5*v(vdd)[last]
    if good
      let high[index] = level[index]
    else
      let low[index] = level[index]
    end
    let level[index] = 0.5*(low[index] + high[index])
    alter $source dc = level[$&index]
    let index = index + 1
  end
  let step = step + 1
  let tnext = (step - 1)*200e-9 + 140e-9
  delete all
  if step <= steps
    stop when time > $&tnext
  end
  resume
end

let index = 0
while index < count
  let offset = level[index]
  echo result offset$&index $&offset
  let index = index + 1
end
.endc
.end
