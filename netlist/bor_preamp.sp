* Preamplifier with input offset storage
.subckt bor_preamp VDD VSS NBIAS INP INN OUTP OUTN PH1E PH1EB

* Input pair
* Weak inversion at 1.5 uA a side gives gm near 45 uS, so A = gm RL is about 9.
* Each side is two 10/0.7 halves so that the layout can cross-couple them.
XM1A OUTN INP TAIL VSS sg13_lv_nmos w=10u l=0.7u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM1B OUTN INP TAIL VSS sg13_lv_nmos w=10u l=0.7u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2A OUTP INN TAIL VSS sg13_lv_nmos w=10u l=0.7u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XM2B OUTP INN TAIL VSS sg13_lv_nmos w=10u l=0.7u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* Loads
* Same rhigh sheet and width as the bias resistor, so the drop is a fixed multiple of UT.
* Drawn as four legs (b=3), where l is one leg. The model counts (b+1) l plus the three bends,
* 67.71 um in all, against 67.7 um straight.
XRLP VDD OUTP VSS rhigh w=0.5u l=16.42u b=3
XRLN VDD OUTN VSS rhigh w=0.5u l=16.42u b=3

* Tail, six copies of the bias unit for 3 uA
XT1 TAIL NBIAS VSS VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT2 TAIL NBIAS VSS VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT3 TAIL NBIAS VSS VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT4 TAIL NBIAS VSS VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT5 TAIL NBIAS VSS VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT6 TAIL NBIAS VSS VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Offset storage switches
* Each gate is tied to its own drain in PH1E. The common mode sits 0.23 to 0.36 V below the rail,
* where an NMOS switch has no drive, so the switch is a PMOS alone.
XSP INP PH1EB OUTN VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSN INN PH1EB OUTP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Half-size dummies
* They take back the channel charge that the switch leaves on the top plate as it opens.
XDP INP PH1E INP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDN INN PH1E INN VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends bor_preamp
