* Capacitive rail divider with bottom-plate switches
.subckt bor_divider VDD VSS VREF PH1 PH1B PH2 PH2B XP XN

* CaP bottom plate: VDD in PH1, VSS in PH2
XSAP1 BAP PH1B VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSAP2 BAP PH2 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CbP bottom plate: VSS in PH1, VREF in PH2
* The VREF gate has only 0.4 V of drive at a 0.90 V rail, so the NMOS is 0.5 um long, where
* its threshold is far lower than at 0.13 um. Its off leakage at ff 85 C loads VREF by about 30 nA.
XSBP1 BBP PH1 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSBP2 BBP PH2 VREF VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSBP3 BBP PH2B VREF VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CaN bottom plate: VSS in PH1, VDD in PH2
XSAN1 BAN PH1 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSAN2 BAN PH2B VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CbN bottom plate: VREF in PH1, VSS in PH2
XSBN1 BBN PH1 VREF VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSBN2 BBN PH1B VREF VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSBN3 BBN PH2 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Capacitor banks
* Every unit is its own instance, because copies made with m share one mismatch draw.

* Ca on XP, 25 units of 3 x 3 um
XCaP1 XP BAP cap_cmim w=3u l=3u
XCaP2 XP BAP cap_cmim w=3u l=3u
XCaP3 XP BAP cap_cmim w=3u l=3u
XCaP4 XP BAP cap_cmim w=3u l=3u
XCaP5 XP BAP cap_cmim w=3u l=3u
XCaP6 XP BAP cap_cmim w=3u l=3u
XCaP7 XP BAP cap_cmim w=3u l=3u
XCaP8 XP BAP cap_cmim w=3u l=3u
XCaP9 XP BAP cap_cmim w=3u l=3u
XCaP10 XP BAP cap_cmim w=3u l=3u
XCaP11 XP BAP cap_cmim w=3u l=3u
XCaP12 XP BAP cap_cmim w=3u l=3u
XCaP13 XP BAP cap_cmim w=3u l=3u
XCaP14 XP BAP cap_cmim w=3u l=3u
XCaP15 XP BAP cap_cmim w=3u l=3u
XCaP16 XP BAP cap_cmim w=3u l=3u
XCaP17 XP BAP cap_cmim w=3u l=3u
XCaP18 XP BAP cap_cmim w=3u l=3u
XCaP19 XP BAP cap_cmim w=3u l=3u
XCaP20 XP BAP cap_cmim w=3u l=3u
XCaP21 XP BAP cap_cmim w=3u l=3u
XCaP22 XP BAP cap_cmim w=3u l=3u
XCaP23 XP BAP cap_cmim w=3u l=3u
XCaP24 XP BAP cap_cmim w=3u l=3u
XCaP25 XP BAP cap_cmim w=3u l=3u

* Cb on XP, 54 units
XCbP1 XP BBP cap_cmim w=3u l=3u
XCbP2 XP BBP cap_cmim w=3u l=3u
XCbP3 XP BBP cap_cmim w=3u l=3u
XCbP4 XP BBP cap_cmim w=3u l=3u
XCbP5 XP BBP cap_cmim w=3u l=3u
XCbP6 XP BBP cap_cmim w=3u l=3u
XCbP7 XP BBP cap_cmim w=3u l=3u
XCbP8 XP BBP cap_cmim w=3u l=3u
XCbP9 XP BBP cap_cmim w=3u l=3u
XCbP10 XP BBP cap_cmim w=3u l=3u
XCbP11 XP BBP cap_cmim w=3u l=3u
XCbP12 XP BBP cap_cmim w=3u l=3u
XCbP13 XP BBP cap_cmim w=3u l=3u
XCbP14 XP BBP cap_cmim w=3u l=3u
XCbP15 XP BBP cap_cmim w=3u l=3u
XCbP16 XP BBP cap_cmim w=3u l=3u
XCbP17 XP BBP cap_cmim w=3u l=3u
XCbP18 XP BBP cap_cmim w=3u l=3u
XCbP19 XP BBP cap_cmim w=3u l=3u
XCbP20 XP BBP cap_cmim w=3u l=3u
XCbP21 XP BBP cap_cmim w=3u l=3u
XCbP22 XP BBP cap_cmim w=3u l=3u
XCbP23 XP BBP cap_cmim w=3u l=3u
XCbP24 XP BBP cap_cmim w=3u l=3u
XCbP25 XP BBP cap_cmim w=3u l=3u
XCbP26 XP BBP cap_cmim w=3u l=3u
XCbP27 XP BBP cap_cmim w=3u l=3u
XCbP28 XP BBP cap_cmim w=3u l=3u
XCbP29 XP BBP cap_cmim w=3u l=3u
XCbP30 XP BBP cap_cmim w=3u l=3u
XCbP31 XP BBP cap_cmim w=3u l=3u
XCbP32 XP BBP cap_cmim w=3u l=3u
XCbP33 XP BBP cap_cmim w=3u l=3u
XCbP34 XP BBP cap_cmim w=3u l=3u
XCbP35 XP BBP cap_cmim w=3u l=3u
XCbP36 XP BBP cap_cmim w=3u l=3u
XCbP37 XP BBP cap_cmim w=3u l=3u
XCbP38 XP BBP cap_cmim w=3u l=3u
XCbP39 XP BBP cap_cmim w=3u l=3u
XCbP40 XP BBP cap_cmim w=3u l=3u
XCbP41 XP BBP cap_cmim w=3u l=3u
XCbP42 XP BBP cap_cmim w=3u l=3u
XCbP43 XP BBP cap_cmim w=3u l=3u
XCbP44 XP BBP cap_cmim w=3u l=3u
XCbP45 XP BBP cap_cmim w=3u l=3u
XCbP46 XP BBP cap_cmim w=3u l=3u
XCbP47 XP BBP cap_cmim w=3u l=3u
XCbP48 XP BBP cap_cmim w=3u l=3u
XCbP49 XP BBP cap_cmim w=3u l=3u
XCbP50 XP BBP cap_cmim w=3u l=3u
XCbP51 XP BBP cap_cmim w=3u l=3u
XCbP52 XP BBP cap_cmim w=3u l=3u
XCbP53 XP BBP cap_cmim w=3u l=3u
XCbP54 XP BBP cap_cmim w=3u l=3u

* Ca on XN, 25 units
XCaN1 XN BAN cap_cmim w=3u l=3u
XCaN2 XN BAN cap_cmim w=3u l=3u
XCaN3 XN BAN cap_cmim w=3u l=3u
XCaN4 XN BAN cap_cmim w=3u l=3u
XCaN5 XN BAN cap_cmim w=3u l=3u
XCaN6 XN BAN cap_cmim w=3u l=3u
XCaN7 XN BAN cap_cmim w=3u l=3u
XCaN8 XN BAN cap_cmim w=3u l=3u
XCaN9 XN BAN cap_cmim w=3u l=3u
XCaN10 XN BAN cap_cmim w=3u l=3u
XCaN11 XN BAN cap_cmim w=3u l=3u
XCaN12 XN BAN cap_cmim w=3u l=3u
XCaN13 XN BAN cap_cmim w=3u l=3u
XCaN14 XN BAN cap_cmim w=3u l=3u
XCaN15 XN BAN cap_cmim w=3u l=3u
XCaN16 XN BAN cap_cmim w=3u l=3u
XCaN17 XN BAN cap_cmim w=3u l=3u
XCaN18 XN BAN cap_cmim w=3u l=3u
XCaN19 XN BAN cap_cmim w=3u l=3u
XCaN20 XN BAN cap_cmim w=3u l=3u
XCaN21 XN BAN cap_cmim w=3u l=3u
XCaN22 XN BAN cap_cmim w=3u l=3u
XCaN23 XN BAN cap_cmim w=3u l=3u
XCaN24 XN BAN cap_cmim w=3u l=3u
XCaN25 XN BAN cap_cmim w=3u l=3u

* Cb on XN, 54 units
XCbN1 XN BBN cap_cmim w=3u l=3u
XCbN2 XN BBN cap_cmim w=3u l=3u
XCbN3 XN BBN cap_cmim w=3u l=3u
XCbN4 XN BBN cap_cmim w=3u l=3u
XCbN5 XN BBN cap_cmim w=3u l=3u
XCbN6 XN BBN cap_cmim w=3u l=3u
XCbN7 XN BBN cap_cmim w=3u l=3u
XCbN8 XN BBN cap_cmim w=3u l=3u
XCbN9 XN BBN cap_cmim w=3u l=3u
XCbN10 XN BBN cap_cmim w=3u l=3u
XCbN11 XN BBN cap_cmim w=3u l=3u
XCbN12 XN BBN cap_cmim w=3u l=3u
XCbN13 XN BBN cap_cmim w=3u l=3u
XCbN14 XN BBN cap_cmim w=3u l=3u
XCbN15 XN BBN cap_cmim w=3u l=3u
XCbN16 XN BBN cap_cmim w=3u l=3u
XCbN17 XN BBN cap_cmim w=3u l=3u
XCbN18 XN BBN cap_cmim w=3u l=3u
XCbN19 XN BBN cap_cmim w=3u l=3u
XCbN20 XN BBN cap_cmim w=3u l=3u
XCbN21 XN BBN cap_cmim w=3u l=3u
XCbN22 XN BBN cap_cmim w=3u l=3u
XCbN23 XN BBN cap_cmim w=3u l=3u
XCbN24 XN BBN cap_cmim w=3u l=3u
XCbN25 XN BBN cap_cmim w=3u l=3u
XCbN26 XN BBN cap_cmim w=3u l=3u
XCbN27 XN BBN cap_cmim w=3u l=3u
XCbN28 XN BBN cap_cmim w=3u l=3u
XCbN29 XN BBN cap_cmim w=3u l=3u
XCbN30 XN BBN cap_cmim w=3u l=3u
XCbN31 XN BBN cap_cmim w=3u l=3u
XCbN32 XN BBN cap_cmim w=3u l=3u
XCbN33 XN BBN cap_cmim w=3u l=3u
XCbN34 XN BBN cap_cmim w=3u l=3u
XCbN35 XN BBN cap_cmim w=3u l=3u
XCbN36 XN BBN cap_cmim w=3u l=3u
XCbN37 XN BBN cap_cmim w=3u l=3u
XCbN38 XN BBN cap_cmim w=3u l=3u
XCbN39 XN BBN cap_cmim w=3u l=3u
XCbN40 XN BBN cap_cmim w=3u l=3u
XCbN41 XN BBN cap_cmim w=3u l=3u
XCbN42 XN BBN cap_cmim w=3u l=3u
XCbN43 XN BBN cap_cmim w=3u l=3u
XCbN44 XN BBN cap_cmim w=3u l=3u
XCbN45 XN BBN cap_cmim w=3u l=3u
XCbN46 XN BBN cap_cmim w=3u l=3u
XCbN47 XN BBN cap_cmim w=3u l=3u
XCbN48 XN BBN cap_cmim w=3u l=3u
XCbN49 XN BBN cap_cmim w=3u l=3u
XCbN50 XN BBN cap_cmim w=3u l=3u
XCbN51 XN BBN cap_cmim w=3u l=3u
XCbN52 XN BBN cap_cmim w=3u l=3u
XCbN53 XN BBN cap_cmim w=3u l=3u
XCbN54 XN BBN cap_cmim w=3u l=3u
.ends bor_divider
