* Counter netlist with a flip-flop that holds neither BOR nor a count bit
.SUBCKT bor_deglitch VDD VSS clk rst_n dec bias_ok bor
X0 count.0 clk 1 rst_n VDD VSS sg13g2_dfrbpq_1
X1 bor clk 2 rst_n VDD VSS sg13g2_dfrbpq_1
X2 spare clk 3 rst_n VDD VSS sg13g2_dfrbpq_1
.ENDS bor_deglitch
