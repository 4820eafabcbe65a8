# Operating point fails with the top plates floating

With CLK low at time zero the divider is in PH2, the top plates hang on capacitors alone, and
the operating point failed. Every bench now starts with CLK high, so PH1 ties each top plate to
its own preamplifier drain and the operating point is defined.
