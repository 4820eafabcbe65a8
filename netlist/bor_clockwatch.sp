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

* High timer, charging while CLK is high
* 2100 um of rhigh (6.2 Mohm) into 29 x 29 um of MIM (1.26 pF) reaches the detector threshold in
* about 5 us. The PMOS cuts the resistor off while the timer is cleared, so each timer draws
* current only in its own half period.
XPH CHARGE_HIGH CKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRH CHARGE_HIGH TIMER_HIGH VSS rhigh w=0.5u l=2100u
XCH TIMER_HIGH VSS cap_cmim w=29u l=29u
XNH TIMER_HIGH CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Low timer, charging while CLK is low
XPL CHARGE_LOW CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRL CHARGE_LOW TIMER_LOW VSS rhigh w=0.5u l=2100u
XCL TIMER_LOW VSS cap_cmim w=29u l=29u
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

* Estimated wire loads
XWCK CK VSS cparasitic c=5f
XWCKB CKB VSS cparasitic c=5f
XWOK CLK_OK VSS cparasitic c=3f
.ends bor_clockwatch
