Baftrip core trip point by bisection, on the netlist of the core that the inputs name
.include layout_shift.inputs
.include trip_body.inc
.end
