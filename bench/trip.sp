Baftrip falling trip point by bisection of a held rail
.include monitor.inc
.param bisection_decisions=6
.include trip_body.inc
.end
