* A small flat core in the shape of the core's extraction, written for the probe tests
.subckt bor_core VDD VSS VREF CLK DEC BIAS_OK PH1 CLK_OK
X0 xp xdiv_bap cap_cmim l=3u w=3u
X1 xn xdiv_ban cap_cmim l=3u w=3u
X2 outn ph1eb xp VDD sg13_lv_pmos w=2u l=0.13u
X3 xn ph1eb outp VDD sg13_lv_pmos w=2u l=0.13u
X4 xp ph1e xp VDD sg13_lv_pmos w=1u l=0.13u
X5 VSS nbias xpre_tail VSS sg13_lv_nmos w=4u l=2u
X6 xpre_tail nbias VSS VSS sg13_lv_nmos w=4u l=2u
X7 nbias nbias VSS VSS sg13_lv_nmos w=4u l=2u
Cw0 xp outn 2.48e-15
.ends bor_core
