Baftrip clock generator: td and the non-overlap gaps over three clocks
.param vdd=1.2 vref=0.5

* Rail and the monitor benches' 1 MHz clock, which swings to the rail through 1 kohm
vsupply supply 0 {vdd}
.include stimulus.inc

xclock vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b strobe bor_clockgen

* Loads of the core beyond the block
* Gates of the divider switches, the preamplifier feedback switches and the latch, with the
* core's wiring to them.
xph1load ph1 0 cparasitic c=40f
xph2load ph2 0 cparasitic c=40f
xph1bload ph1b 0 cparasitic c=30f
xph2bload ph2b 0 cparasitic c=30f
xph1eload ph1e 0 cparasitic c=15f
xph1ebload ph1eb 0 cparasitic c=15f
xstrobeload strobe 0 cparasitic c=15f

.control
save v(vdd) v(clk) v(strobe) v(ph1) v(ph2)
tran 0.2n 3.6u 0 1n

meas tran rail find v(vdd) at=100n
let half = rail/2

* CLK rises at 1, 2 and 3 us and falls 500 ns later
* Each edge starts at -1 and keeps it if its measure fails, which the checks below catch.
let wrong = 0
let gap_min = 1e3
let gap_max = -1e3
let td_min = 1e3
let td_max = -1e3
foreach k 1 2 3
  let rise_from = $k*1u - 50n
  let fall_from = $k*1u + 450n
  let next_rise = $k*1u + 950n
  let clk_rise = -1
  let strobe_fall = -1
  let ph2_fall = -1
  let ph1_rise = -1
  let clk_fall = -1
  let ph1_fall = -1
  let ph2_rise = -1
  meas tran clk_rise when v(clk)=$&half rise=1 td=$&rise_from
  meas tran strobe_fall when v(strobe)=$&half fall=1 td=$&rise_from
  meas tran ph2_fall when v(ph2)=$&half fall=1 td=$&rise_from
  meas tran ph1_rise when v(ph1)=$&half rise=1 td=$&rise_from
  meas tran clk_fall when v(clk)=$&half fall=1 td=$&fall_from
  meas tran ph1_fall when v(ph1)=$&half fall=1 td=$&fall_from
  meas tran ph2_rise when v(ph2)=$&half rise=1 td=$&fall_from

  * Every edge in its own half period
  if (clk_rise lt rise_from) or (strobe_fall lt rise_from) or (ph2_fall lt rise_from)
    let wrong = wrong + 1
  end
  if (ph1_rise lt rise_from) or (ph1_rise gt clk_fall) or (clk_fall lt fall_from)
    let wrong = wrong + 1
  end
  if (ph1_fall lt fall_from) or (ph2_rise lt fall_from) or (ph2_rise gt next_rise)
    let wrong = wrong + 1
  end

  * PH1 waits for the later of STROBE and PH2
  let td = (strobe_fall - clk_rise)*1e9
  if td lt td_min
    let td_min = td
  end
  if td gt td_max
    let td_max = td
  end
  let phase_off = strobe_fall
  if ph2_fall gt strobe_fall
    let phase_off = ph2_fall
  end
  let gap_on = (ph1_rise - phase_off)*1e9
  let gap_off = (ph2_rise - ph1_fall)*1e9
  if gap_on lt gap_min
    let gap_min = gap_on
  end
  if gap_off lt gap_min
    let gap_min = gap_off
  end
  if gap_on gt gap_max
    let gap_max = gap_on
  end
  if gap_off gt gap_max
    let gap_max = gap_off
  end
  echo "clock $k: STROBE falls $&td ns after CLK, PH1 rises $&gap_on ns later, PH2 rises $&gap_off ns after PH1 falls"
end

* Both ends of td are judged
if wrong eq 0
  echo "td_ns = $&td_min"
  echo "td_ns = $&td_max"
  echo "gap_min_ns = $&gap_min"
  echo "gap_max_ns = $&gap_max"
else
  echo "phases out of order on $&wrong checks"
end
.endc
.end
