* Baftrip netlists for the benches
.include ../netlist/bor_bias.sp
.include ../netlist/bor_clockgen.sp
.include ../netlist/bor_clockwatch.sp
.include ../netlist/bor_divider.sp
.include ../netlist/bor_preamp.sp
.include ../netlist/bor_latch.sp
.include ../build/bor_deglitch.sp
.include ../netlist/bor_core.sp
.include ../netlist/bor_top.sp

* Simulation view: the counter as event-driven logic behind kit cells
.include counter_event.inc
