* Small divider whose capacitor Cw3 has a garbled value
.subckt bor_divider VDD VSS VREF PH1 PH1B PH2 PH2B XP XN
X1 bap PH1B VDD VDD sg13_lv_pmos w=2u l=0.13u pre_layout=0
X2 bap PH2 VSS VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0
X3 bbp PH2 VREF VSS sg13_lv_nmos w=4u l=0.5u pre_layout=0
X4 VSS PH1 bbp VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0
X5 VDD PH2B ban VDD sg13_lv_pmos w=2u l=0.13u pre_layout=0
X6 VREF PH1 bbn VSS sg13_lv_nmos w=4u l=0.5u pre_layout=0
X7 XP bap cap_cmim l=3u w=3u
X8 XP bbp cap_cmim l=3u w=3u
X9 XP bbp cap_cmim l=3u w=3u
X10 XN ban cap_cmim l=3u w=3u
X11 XN bbn cap_cmim l=3u w=3u
X12 XN bbn cap_cmim l=3u w=3u
X13 VSS VSS cap_cmim l=3u w=3u
Cw0 XP bap 1e-15
Cw1 ban XN 2f
Cw2 XP bbp 4e-15
Cw3 bbn XN 8f#
Cw4 XP ban 16f
Cw5 bap XN 0.032p
Cw6 XP bbn 64e-15
Cw7 XN bbp 128f
Cw8 VSS XP 256f
Cw9 XN VDD 512f
Cw10 VREF XP 1024f
Cw11 PH1B XN 2048f
Cw12 XP XN 4096f
Cw13 bap bbn 8192f
Cw14 PH1 VSS 16384f
.ends bor_divider
