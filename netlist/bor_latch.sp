* bor_latch: StrongARM latch with NOR set-reset output stage
.subckt bor_latch VDD VSS INP INN STROBE DEC

* tail
* A weak tail keeps the input pair near weak inversion, so the pair has more gain
* before the cross-coupled devices turn on and their offset counts for less.
XMT TAIL STROBE VSS VSS sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* input pair
* 1.0 um2 each sets the pair's share of the offset near 5.5 mV at 3.5 fF input load.
* L = 0.4 um for its lower threshold at 0.67 V common mode, slow and cold.
XM1 DP INP TAIL VSS sg13_lv_nmos w=2.5u l=0.4u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM2 DN INN TAIL VSS sg13_lv_nmos w=2.5u l=0.4u ad=0.85p as=0.85p pd=5.68u ps=5.68u

* cross-coupled inverters
* NMOS area set by offset, near 2.5 mV share; PMOS share is below 0.5 mV.
XM3 OP ON DP VSS sg13_lv_nmos w=1.5u l=0.4u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM4 ON OP DN VSS sg13_lv_nmos w=1.5u l=0.4u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM5 OP ON VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM6 ON OP VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* precharge
XM7 OP STROBE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM8 ON STROBE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM9 DP STROBE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM10 DN STROBE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* equalizers
* Both sides rise together on the falling STROBE edge, which cuts the differential
* kick into the preamplifier at the sampling instant from about 6 mV to 2.5 mV.
XM11 DP STROBE DN VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM12 OP STROBE ON VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* output inverters
* OP and ON see only these inverters, whose load does not depend on the held state.
* Set-reset gates placed on OP and ON directly would load them differently in each
* held state, which shows up as hysteresis of several mV.
* Long PMOS lowers the threshold, so the common dip of both outputs sets neither S nor R.
XM13 S OP VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM14 S OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM15 R ON VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM16 R ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* set-reset latch, Q = nor(R, QB), QB = nor(S, Q)
XM17 Q1 R VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM18 Q QB Q1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM19 Q R VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM20 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM21 Q2 S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM22 QB Q Q2 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM23 QB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM24 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* output driver
* Sized for 55 fF (one cell input and the test load) with edges under 1 ns, slow and cold.
XM25 DEC QB VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM26 DEC QB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends bor_latch
