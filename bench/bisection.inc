* Bisection of a held rail, one level a clock
* The deck sets decisions, low, high and level, and pauses its transient at 1.3 us. Decision k is
* made at the strobe k us and read 0.3 us later, in PH1, where vsupply moves to the next level.
* The transient is left paused at the last read, so the deck decides what follows.
let k = 1
while k <= decisions
  let last = length(time) - 1
  let good = v(dec)[last] gt 0.5*v(vdd)[last]
  echo "bisection $&k level $&level good $&good"
  if good
    let high = level
  else
    let low = level
  end
  let level = 0.5*(low + high)
  alter vsupply dc = $&level
  let k = k + 1
  if k <= decisions
    let tnext = (k + 0.3)*1e-6
    delete all
    stop when time > $&tnext
    resume
  end
end
