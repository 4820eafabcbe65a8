Baftrip core trip point by bisection, on the netlist of the core that the inputs name
.include layout_shift.inputs
.param bisection_decisions=9
.include trip_body.inc
.end
