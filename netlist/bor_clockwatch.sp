* bor_clockwatch: clock watchdog, CLK_OK falls when CLK stops high, low or at mid-rail
.subckt bor_clockwatch VDD VSS CLK CLK_OK

* Schmitt input
* The feedback pair sets the thresholds near 0.39 and 0.65 of the rail at every corner, so a CLK
* held at half the rail leaves SCHMITT at a full level and one timer still runs. The four input
* gates load CLK with about 5 fF.
XSP1 SCHMITT_P CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSP2 SCHMITT CLK SCHMITT_P VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSP3 SCHMITT_P SCHMITT VSS VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSN1 SCHMITT_N CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSN2 SCHMITT CLK SCHMITT_N VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSN3 SCHMITT_N SCHMITT VDD VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Clock buffers
XBP1 CK SCHMITT VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBN1 CK SCHMITT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBP2 CKB CK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBN2 CKB CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Timer resistor
* One resistor feeds whichever timer is charging, so its far end stays near ground while CLK
* runs and its own capacitance to the substrate (about 0.2 pF) is not charged every clock.
* 2100 um of rhigh (6.2 Mohm) into 28.6 x 28.6 um of MIM (1.23 pF) reaches the detector
* threshold in about 5 us and draws about 0.2 uA at 1.2 V.
* Drawn as 36 stripes of 57.675 um with 35 bends, which the model counts as 2100 um.
XR VDD CHARGE VSS rhigh w=0.5u l=57.675u b=35

* High timer, charging while CLK is high
* The transmission gate passes the timer up to the threshold even at 0.90 V, ss and -40 C,
* where neither device alone is far above its threshold voltage at mid-rail.
XTHN CHARGE CK TIMER_HIGH VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTHP CHARGE CKB TIMER_HIGH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCH TIMER_HIGH VSS cap_cmim w=28.6u l=28.6u
* Clears 1.23 pF within a few ns at 0.90 V, ss and -40 C.
XNH TIMER_HIGH CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Low timer, charging while CLK is low
XTLN CHARGE CKB TIMER_LOW VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTLP CHARGE CK TIMER_LOW VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCL TIMER_LOW VSS cap_cmim w=28.6u l=28.6u
XNL TIMER_LOW CK VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Threshold detectors
* Long devices with PMOS twice as wide switch at 0.41 to 0.44 of the rail over every corner and
* rail, which keeps the timeout a fixed number of RC time constants. The length also limits
* the crowbar current while a stopped clock's timer ramps through the threshold.
XDHP HIGH_QUIET TIMER_HIGH VDD VDD sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDHN HIGH_QUIET TIMER_HIGH VSS VSS sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XDLP LOW_QUIET TIMER_LOW VDD VDD sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDLN LOW_QUIET TIMER_LOW VSS VSS sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Output, high only while both timers are quiet
XOPH STOPPED HIGH_QUIET VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XOPL STOPPED LOW_QUIET VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XONH STOPPED HIGH_QUIET STOPPED_N VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XONL STOPPED_N LOW_QUIET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XOP CLK_OK STOPPED VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XON CLK_OK STOPPED VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends bor_clockwatch
