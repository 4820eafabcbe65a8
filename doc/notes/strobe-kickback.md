# Latch kickback at the sampling instant

STROBE first fell with CLK, at the same moment as PH1E. The latch's precharge kick (100 to 430 mV
of common mode and up to 18 mV differential on its 20 fF input nodes) then reached the top plates
while the feedback switches were still closing, and its differential part depends on the
decision just made, which is a source of hysteresis.

STROBE now falls when PH2 ends, td after CLK rises and 3 to 8 ns before PH1 rises. The kick lands
at the start of offset storage, which has 300 ns or more to absorb it before PH1E samples.
DEC is held by the set-reset stage through precharge.
