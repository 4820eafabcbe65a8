* Counter netlist whose BOR flip-flop stores the inverse of BOR
.SUBCKT bor_deglitch VDD VSS clk rst_n dec bias_ok bor
X0 count.1 clk 1 rst_n VDD VSS sg13g2_dfrbpq_1
X1 count.0 clk 2 rst_n VDD VSS sg13g2_dfrbpq_1
X2 3 clk 4 rst_n VDD VSS sg13g2_dfrbpq_1
X14 bor 3 VDD VSS sg13g2_inv_1
X16 count.2 clk 5 rst_n VDD VSS sg13g2_dfrbpq_1
.ENDS bor_deglitch
