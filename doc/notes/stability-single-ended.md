# Single-ended loop break read a common-mode loop gain

The first stability bench broke only one side of the offset storage loop. The tail current
source then carries half the perturbation into the other side, and the bench reported a DC loop
gain of 1.1 instead of about 8. The bench now drives both sides in antiphase, which keeps the
tail at AC ground and measures the differential loop that stores the offset: DC gain 7.5 and a
phase margin above 100 degrees at tt.
