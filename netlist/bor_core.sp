* Sampled comparator core
.subckt bor_core VDD VSS VREF CLK DEC BIAS_OK PH1 CLK_OK
XBIAS VDD VSS NBIAS BIAS_OK bor_bias
XCLOCK VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B STROBE bor_clockgen
XWATCH VDD VSS CLK CLK_OK bor_clockwatch
XDIV VDD VSS VREF PH1 PH1B PH2 PH2B XP XN bor_divider
XPRE VDD VSS NBIAS XP XN OUTP OUTN PH1E PH1EB bor_preamp

* Latch inputs swapped
* A good rail drives XP below XN, so OUTN is the higher output and DEC is 1.
XLATCH VDD VSS OUTN OUTP STROBE DEC bor_latch
.ends bor_core
