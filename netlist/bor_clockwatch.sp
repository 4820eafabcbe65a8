* bor_clockwatch: placeholder until the watchdog is designed, CLK_OK held high
.subckt bor_clockwatch VDD VSS CLK CLK_OK
XMTIE CLK_OK VSS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
.ends bor_clockwatch
