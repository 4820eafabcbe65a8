* Rail, reference and clock of the monitor benches
* The deck defines the source vsupply on node supply.
.include rail.inc

* CLK swings between VSS and the monitored rail, because the chip's clock source sits on the
* same rail. The shape is 1 while CLK is high.
vclockshape clockshape 0 pulse(1 0 500n 1n 1n 499n 1u)
bclock clocksource 0 v=v(clockshape)*v(vdd)
rclock clocksource clk 1k
