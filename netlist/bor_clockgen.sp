* Clock phase generator
.subckt bor_clockgen_inv A Y VDD VSS wn=0.5u wp=1u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=wp l=l ad='wp*0.34u' as='wp*0.34u' pd='2*(wp+0.34u)' ps='2*(wp+0.34u)'
XMN Y A VSS VSS sg13_lv_nmos w=wn l=l ad='wn*0.34u' as='wn*0.34u' pd='2*(wn+0.34u)' ps='2*(wn+0.34u)'
.ends bor_clockgen_inv

.subckt bor_clockgen_nor A B Y VDD VSS
XMPA MID A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPB Y B MID VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends bor_clockgen_nor

.subckt bor_clockgen_nand A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNA Y A MID VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNB MID B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends bor_clockgen_nand

.subckt bor_clockgen VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B STROBE

* Input buffer
XIN1 CLK CKB0 VDD VSS bor_clockgen_inv
XIN2 CKB0 CK VDD VSS bor_clockgen_inv wn=1u wp=2u
XIN3 CK CKB VDD VSS bor_clockgen_inv

* Latch resolve delay td
* An RC from CK sets td near 100 ns. rppd moves by +-10% over its corners and by 170 ppm/K, and
* the MIM by +-10%, far less than any current-starved delay would. rhigh (+-25% and -2300 ppm/K)
* spread td 3.0 to 1 over the corners against the window's 2.67 (clock generator timing note).
* XRD is drawn as 12 legs of 33 um and carries the PCell's own l and b, which LVS measures along
* the centre line of the bends, so a straight l would not match the drawn one. rppd has a fifth
* of rhigh's sheet resistance, so XCD is 14 by 35 um to keep td.
XRD CK DRAMP VSS rppd w=0.5u l=33u b=11
XCD DRAMP VSS cap_cmim w=14u l=35u
XMCLR DRAMP CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Long channel limits the crowbar current while the ramp crosses the threshold.
XTH1 DRAMP DSLOW VDD VSS bor_clockgen_inv wn=0.3u wp=0.6u l=1u
XTH2 DSLOW DGOOD VDD VSS bor_clockgen_inv
XTH3 DGOOD DGOODB VDD VSS bor_clockgen_inv
XAND DGOODB CKB ADONE VDD VSS bor_clockgen_nor
XADB ADONE ADONEB VDD VSS bor_clockgen_inv

* Strobe from CLK rising until td
* The latch precharges when PH2 ends, so its kickback lands while the preamplifier is in
* unity feedback and is gone before PH1E samples. Ending it with CLK instead put a
* decision-dependent kick on the top plates at the sampling instant.
XSN CKB ADONE STROBE0 VDD VSS bor_clockgen_nor
XSB1 STROBE0 STROBEB VDD VSS bor_clockgen_inv
XSB2 STROBEB STROBE VDD VSS bor_clockgen_inv wn=1u wp=2u

* Non-overlapping phases
* Each NOR takes the other phase's final output, so the gap holds whatever the buffer delays.
* The delay pairs are slow inverters loaded by MIM units. Left unloaded, a long inverter's own
* Miller charge kicked its output 0.2 V below ground and stalled the simulator.
* The units are 8 by 8 um because 3 by 3 um gave a 2 ns gap at ff_hot, short of the 5 ns minimum.
XNR1 ADONEB PH2 P1 VDD VSS bor_clockgen_nor
XNR2 ADONE PH1 P2 VDD VSS bor_clockgen_nor
XD1A P1 P1D1 VDD VSS bor_clockgen_inv wn=0.3u wp=0.6u l=1u
XC1A P1D1 VSS cap_cmim w=8u l=8u
XD1B P1D1 P1D2 VDD VSS bor_clockgen_inv wn=0.3u wp=0.6u l=1u
XC1B P1D2 VSS cap_cmim w=8u l=8u
XB1A P1D2 PH1B0 VDD VSS bor_clockgen_inv
XB1B PH1B0 PH1 VDD VSS bor_clockgen_inv wn=1u wp=2u
XB1C PH1 PH1B VDD VSS bor_clockgen_inv wn=1u wp=2u
XD2A P2 P2D1 VDD VSS bor_clockgen_inv wn=0.3u wp=0.6u l=1u
XC2A P2D1 VSS cap_cmim w=8u l=8u
XD2B P2D1 P2D2 VDD VSS bor_clockgen_inv wn=0.3u wp=0.6u l=1u
XC2B P2D2 VSS cap_cmim w=8u l=8u
XB2A P2D2 PH2B0 VDD VSS bor_clockgen_inv
XB2B PH2B0 PH2 VDD VSS bor_clockgen_inv wn=1u wp=2u
XB2C PH2 PH2B VDD VSS bor_clockgen_inv wn=1u wp=2u

* Early phase for the top plates
* PH1E falls one gate after CLK, while PH1 waits for its delay pair, so the top plates are
* isolated before any bottom plate moves.
XE1 P1 ADONE PH1EB VDD VSS bor_clockgen_nand
XE2 PH1EB PH1E VDD VSS bor_clockgen_inv wn=1u wp=2u
.ends bor_clockgen
