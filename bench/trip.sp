Baftrip falling trip point by bisection of a held rail
.include monitor.inc
.include trip_body.inc
.end
