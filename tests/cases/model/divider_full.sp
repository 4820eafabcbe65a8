* Divider of 25 Ca and 54 Cb units a side, with the wiring couplings of an extraction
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
X12 XP bap cap_cmim l=3u w=3u
X13 XP bap cap_cmim l=3u w=3u
X14 XP bap cap_cmim l=3u w=3u
X15 XP bap cap_cmim l=3u w=3u
X16 XP bap cap_cmim l=3u w=3u
X17 XP bap cap_cmim l=3u w=3u
X18 XP bap cap_cmim l=3u w=3u
X19 XP bap cap_cmim l=3u w=3u
X20 XP bap cap_cmim l=3u w=3u
X21 XP bap cap_cmim l=3u w=3u
X22 XP bap cap_cmim l=3u w=3u
X23 XP bap cap_cmim l=3u w=3u
X24 XP bap cap_cmim l=3u w=3u
X25 XP bap cap_cmim l=3u w=3u
X26 XP bap cap_cmim l=3u w=3u
X27 XP bap cap_cmim l=3u w=3u
X28 XP bap cap_cmim l=3u w=3u
X29 XP bap cap_cmim l=3u w=3u
X30 XP bap cap_cmim l=3u w=3u
X31 XP bap cap_cmim l=3u w=3u
X32 XP bap cap_cmim l=3u w=3u
X33 XP bap cap_cmim l=3u w=3u
X34 XP bap cap_cmim l=3u w=3u
X35 XP bbp cap_cmim l=3u w=3u
X36 XP bbp cap_cmim l=3u w=3u
X37 XP bbp cap_cmim l=3u w=3u
X38 XP bbp cap_cmim l=3u w=3u
X39 XP bbp cap_cmim l=3u w=3u
X40 XP bbp cap_cmim l=3u w=3u
X41 XP bbp cap_cmim l=3u w=3u
X42 XP bbp cap_cmim l=3u w=3u
X43 XP bbp cap_cmim l=3u w=3u
X44 XP bbp cap_cmim l=3u w=3u
X45 XP bbp cap_cmim l=3u w=3u
X46 XP bbp cap_cmim l=3u w=3u
X47 XP bbp cap_cmim l=3u w=3u
X48 XP bbp cap_cmim l=3u w=3u
X49 XP bbp cap_cmim l=3u w=3u
X50 XP bbp cap_cmim l=3u w=3u
X51 XP bbp cap_cmim l=3u w=3u
X52 XP bbp cap_cmim l=3u w=3u
X53 XP bbp cap_cmim l=3u w=3u
X54 XP bbp cap_cmim l=3u w=3u
X55 XP bbp cap_cmim l=3u w=3u
X56 XP bbp cap_cmim l=3u w=3u
X57 XP bbp cap_cmim l=3u w=3u
X58 XP bbp cap_cmim l=3u w=3u
X59 XP bbp cap_cmim l=3u w=3u
X60 XP bbp cap_cmim l=3u w=3u
X61 XP bbp cap_cmim l=3u w=3u
X62 XP bbp cap_cmim l=3u w=3u
X63 XP bbp cap_cmim l=3u w=3u
X64 XP bbp cap_cmim l=3u w=3u
X65 XP bbp cap_cmim l=3u w=3u
X66 XP bbp cap_cmim l=3u w=3u
X67 XP bbp cap_cmim l=3u w=3u
X68 XP bbp cap_cmim l=3u w=3u
X69 XP bbp cap_cmim l=3u w=3u
X70 XP bbp cap_cmim l=3u w=3u
X71 XP bbp cap_cmim l=3u w=3u
X72 XP bbp cap_cmim l=3u w=3u
X73 XP bbp cap_cmim l=3u w=3u
X74 XP bbp cap_cmim l=3u w=3u
X75 XP bbp cap_cmim l=3u w=3u
X76 XP bbp cap_cmim l=3u w=3u
X77 XP bbp cap_cmim l=3u w=3u
X78 XP bbp cap_cmim l=3u w=3u
X79 XP bbp cap_cmim l=3u w=3u
X80 XP bbp cap_cmim l=3u w=3u
X81 XP bbp cap_cmim l=3u w=3u
X82 XP bbp cap_cmim l=3u w=3u
X83 XP bbp cap_cmim l=3u w=3u
X84 XP bbp cap_cmim l=3u w=3u
X85 XP bbp cap_cmim l=3u w=3u
X86 XP bbp cap_cmim l=3u w=3u
X87 XP bbp cap_cmim l=3u w=3u
X88 XP bbp cap_cmim l=3u w=3u
X89 XN ban cap_cmim l=3u w=3u
X90 XN ban cap_cmim l=3u w=3u
X91 XN ban cap_cmim l=3u w=3u
X92 XN ban cap_cmim l=3u w=3u
X93 XN ban cap_cmim l=3u w=3u
X94 XN ban cap_cmim l=3u w=3u
X95 XN ban cap_cmim l=3u w=3u
X96 XN ban cap_cmim l=3u w=3u
X97 XN ban cap_cmim l=3u w=3u
X98 XN ban cap_cmim l=3u w=3u
X99 XN ban cap_cmim l=3u w=3u
X100 XN ban cap_cmim l=3u w=3u
X101 XN ban cap_cmim l=3u w=3u
X102 XN ban cap_cmim l=3u w=3u
X103 XN ban cap_cmim l=3u w=3u
X104 XN ban cap_cmim l=3u w=3u
X105 XN ban cap_cmim l=3u w=3u
X106 XN ban cap_cmim l=3u w=3u
X107 XN ban cap_cmim l=3u w=3u
X108 XN ban cap_cmim l=3u w=3u
X109 XN ban cap_cmim l=3u w=3u
X110 XN ban cap_cmim l=3u w=3u
X111 XN ban cap_cmim l=3u w=3u
X112 XN ban cap_cmim l=3u w=3u
X113 XN ban cap_cmim l=3u w=3u
X114 XN bbn cap_cmim l=3u w=3u
X115 XN bbn cap_cmim l=3u w=3u
X116 XN bbn cap_cmim l=3u w=3u
X117 XN bbn cap_cmim l=3u w=3u
X118 XN bbn cap_cmim l=3u w=3u
X119 XN bbn cap_cmim l=3u w=3u
X120 XN bbn cap_cmim l=3u w=3u
X121 XN bbn cap_cmim l=3u w=3u
X122 XN bbn cap_cmim l=3u w=3u
X123 XN bbn cap_cmim l=3u w=3u
X124 XN bbn cap_cmim l=3u w=3u
X125 XN bbn cap_cmim l=3u w=3u
X126 XN bbn cap_cmim l=3u w=3u
X127 XN bbn cap_cmim l=3u w=3u
X128 XN bbn cap_cmim l=3u w=3u
X129 XN bbn cap_cmim l=3u w=3u
X130 XN bbn cap_cmim l=3u w=3u
X131 XN bbn cap_cmim l=3u w=3u
X132 XN bbn cap_cmim l=3u w=3u
X133 XN bbn cap_cmim l=3u w=3u
X134 XN bbn cap_cmim l=3u w=3u
X135 XN bbn cap_cmim l=3u w=3u
X136 XN bbn cap_cmim l=3u w=3u
X137 XN bbn cap_cmim l=3u w=3u
X138 XN bbn cap_cmim l=3u w=3u
X139 XN bbn cap_cmim l=3u w=3u
X140 XN bbn cap_cmim l=3u w=3u
X141 XN bbn cap_cmim l=3u w=3u
X142 XN bbn cap_cmim l=3u w=3u
X143 XN bbn cap_cmim l=3u w=3u
X144 XN bbn cap_cmim l=3u w=3u
X145 XN bbn cap_cmim l=3u w=3u
X146 XN bbn cap_cmim l=3u w=3u
X147 XN bbn cap_cmim l=3u w=3u
X148 XN bbn cap_cmim l=3u w=3u
X149 XN bbn cap_cmim l=3u w=3u
X150 XN bbn cap_cmim l=3u w=3u
X151 XN bbn cap_cmim l=3u w=3u
X152 XN bbn cap_cmim l=3u w=3u
X153 XN bbn cap_cmim l=3u w=3u
X154 XN bbn cap_cmim l=3u w=3u
X155 XN bbn cap_cmim l=3u w=3u
X156 XN bbn cap_cmim l=3u w=3u
X157 XN bbn cap_cmim l=3u w=3u
X158 XN bbn cap_cmim l=3u w=3u
X159 XN bbn cap_cmim l=3u w=3u
X160 XN bbn cap_cmim l=3u w=3u
X161 XN bbn cap_cmim l=3u w=3u
X162 XN bbn cap_cmim l=3u w=3u
X163 XN bbn cap_cmim l=3u w=3u
X164 XN bbn cap_cmim l=3u w=3u
X165 XN bbn cap_cmim l=3u w=3u
X166 XN bbn cap_cmim l=3u w=3u
X167 XN bbn cap_cmim l=3u w=3u
Cw0 XP bap 10f
Cw1 XP ban 4f
Cw2 XN ban 10f
Cw3 XN bap 4f
Cw4 XP bbp 20f
Cw5 XP bbn 5f
Cw6 XN bbn 20f
Cw7 XN bbp 5f
Cw8 XP XN 70f
Cw9 XP VSS 18f
Cw10 XN VSS 18f
.ends bor_divider
