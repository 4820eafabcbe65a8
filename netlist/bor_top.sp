* Baftrip brown-out monitor
.subckt bor_top VDD VSS VREF CLK RST_N BOR DEC
XCORE VDD VSS VREF CLK DEC BIAS_OK PH1 CLK_OK bor_core
XCOUNT VDD VSS PH1 RST_N CLK_OK DEC BIAS_OK BOR bor_deglitch
.ends bor_top

