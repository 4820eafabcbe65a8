* Small extracted divider: 2 Ca and 4 Cb units a side of 10 fF, with couplings
.subckt bor_divider VDD VSS VREF PH1 PH1B PH2 PH2B XP XN
X0 bap PH1B VDD VDD sg13_lv_pmos w=2u l=0.13u
X1 bap PH2 VSS VSS sg13_lv_nmos w=2u l=0.13u
X2 bbp PH1 VSS VSS sg13_lv_nmos w=2u l=0.13u
X3 bbp PH2 VREF VSS sg13_lv_nmos w=4u l=0.5u
X4 VSS PH1 ban VSS sg13_lv_nmos w=2u l=0.13u
X5 VDD PH2B ban VDD sg13_lv_pmos w=2u l=0.13u
X6 VREF PH1 bbn VSS sg13_lv_nmos w=4u l=0.5u
X7 bbn PH2 VSS VSS sg13_lv_nmos w=2u l=0.13u
X10 XP bap cap_cmim l=3u w=3u
X11 XP bap cap_cmim l=3u w=3u
X12 XP bbp cap_cmim l=3u w=3u
X13 XP bbp cap_cmim l=3u w=3u
X14 XP bbp cap_cmim l=3u w=3u
X15 XP bbp cap_cmim l=3u w=3u
X16 XN ban cap_cmim l=3u w=3u
X17 XN ban cap_cmim l=3u w=3u
X18 XN bbn cap_cmim l=3u w=3u
X19 XN bbn cap_cmim
+ l=3u w=3u
X20 XN bbn cap_cmim l=3u w=3u
X21 XN bbn cap_cmim l=3u w=3u
X22 VSS VSS cap_cmim l=3u w=3u
Cw0 XP bap 2f
Cw1 XP ban 1f
Cw2 XN ban 2f
Cw3 XN bap 1f
Cw4 XP bbp 3e-15
Cw5 XN bbn 3e-15
Cw6 XP XN 5f
Cw7 XP VSS 10f
Cw8 XN VSS 10f
.ends bor_divider

.subckt bor_preamp VDD VSS NBIAS INP INN OUTP OUTN PH1E PH1EB
Cw0 INP VSS 4f
Cw1 INN VSS 4f
Cw2 INP INN 1f
Cw3 OUTP VSS 2f
.ends bor_preamp
