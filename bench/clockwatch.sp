Baftrip clock watchdog with the clock stopped high, low and at half the rail
vsupply vdd 0 {vdd}

* Clock shape, 1 while CLK is high
* Each stop is held 14 us, past the longest timeout allowed. The mid-rail stop falls from high
* only to half the rail, so its last full edge is the rising one 0.5 us before.
vshape shape 0 pwl(
+ 0 1 0.5u 1 0.501u 0 1u 0 1.001u 1 1.5u 1 1.501u 0 2u 0 2.001u 1 2.5u 1 2.501u 0 3u 0 3.001u 1
+ 3.5u 1 3.501u 0 4u 0 4.001u 1 4.5u 1 4.501u 0 5u 0 5.001u 1 5.5u 1 5.501u 0 6u 0 6.001u 1
+ 20u 1 20.001u 0 20.5u 0 20.501u 1 21u 1 21.001u 0 21.5u 0 21.501u 1 22u 1 22.001u 0
+ 22.5u 0 22.501u 1 23u 1 23.001u 0 23.5u 0 23.501u 1 24u 1 24.001u 0
+ 38u 0 38.001u 1 38.5u 1 38.501u 0 39u 0 39.001u 1 39.5u 1 39.501u 0 40u 0 40.001u 1
+ 40.5u 1 40.501u 0 41u 0 41.001u 1 41.5u 1 41.501u 0 42u 0 42.001u 1 42.5u 1 42.501u 0.5
+ 56.5u 0.5 56.501u 0 57u 0 57.001u 1 57.5u 1 57.501u 0 58u 0 58.001u 1 58.5u 1 58.501u 0
+ 59u 0 59.001u 1 59.5u 1 59.501u 0 60u 0 60.001u 1)
bclock clocksource 0 v=v(shape)*v(vdd)
rclock clocksource clk 1k

xdut vdd 0 clk clk_ok bor_clockwatch
xokload clk_ok 0 cparasitic c=5f

* At the operating point CLK is high and the high timer sits charged, so both start cleared.
.ic v(xdut.timer_high)=0 v(xdut.timer_low)=0

.control
set wr_singlescale
set wr_vecnames
save vdd clk clk_ok xdut.timer_high xdut.timer_low vsupply#branch

* Last full edge of each stop, the level held and the first edge after it
echo "event stop 6.0005e-6 1"
echo "event restart 20.0005e-6"
echo "event stop 24.0005e-6 0"
echo "event restart 38.0005e-6"
echo "event stop 42.0005e-6 0.5"
echo "event restart 56.5005e-6"
echo "event end 60.5e-6"

tran 20n 60.5u
let vdd = v(vdd)
let clk = v(clk)
let clk_ok = v(clk_ok)
let timer_high = v(xdut.timer_high)
let timer_low = v(xdut.timer_low)
let isupply = i(vsupply)
wrdata clockwatch.dat vdd clk clk_ok timer_high timer_low isupply
.endc
.end
