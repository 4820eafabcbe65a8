* Deglitch counter as event-driven logic behind kit cells, a simulation view for the benches
.subckt bor_deglitch_event VDD VSS clk rst_n clk_ok dec bias_ok bor released=0

* Input cells
* Each net sees one kit cell whose Liberty input capacitance is close to the gates that the
* synthesised counter hangs on it: PH1 11.1 fF (four flip-flop clocks) against 11.2 fF for
* inv_4, RST_N, CLK_OK, DEC and BIAS_OK 2.5 fF (one and2 input each) against 2.6 fF for buf_2.
XCLK clk_n clk VDD VSS sg13g2_inv_4
XRESET rst_n_buffered rst_n VDD VSS sg13g2_buf_2
XCLKOK clk_ok_buffered clk_ok VDD VSS sg13g2_buf_2
XDEC dec_buffered dec VDD VSS sg13g2_buf_2
XBIAS bias_ok_buffered bias_ok VDD VSS sg13g2_buf_2

* Analog to logic at half the rail
* The monitor runs from the rail that it watches (0.90 to 1.32 V), so a fixed bridge level would
* cut a rail-to-rail edge at a different place at every rail. Each edge is compared with VDD/2
* instead, the level at which the measurements time PH1, DEC and BOR.
EHALF half VSS VDD VSS 0.5
AINPUTS [%vd(clk_n half) %vd(rst_n_buffered half) %vd(clk_ok_buffered half) %vd(dec_buffered half)
+ %vd(bias_ok_buffered half)] [clk_n_logic rst_n_logic clk_ok_logic dec_logic bias_ok_logic] rail_half
.model rail_half adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* Released start
* The bench sets released=1 by alterparam to start with BOR released and the count clear, which
* the transistor counter could only reach through .ic on its storage nodes.
VSTART start VSS {released}
ASTART [%vd(start VSS)] [start_logic] start_level
.model start_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* Counter
* The d_cosim model counter_logic comes from build/bor_deglitch_cosim.model, which the build
* writes with the absolute path of the compiled logic, because ngspice opens that path from
* each run's own folder.
* The logic's output is BOR inverted, so that the 0 which d_cosim drives before the logic first
* runs, and for an unknown state, both assert BOR.
ACOUNT [~clk_n_logic rst_n_logic clk_ok_logic dec_logic bias_ok_logic start_logic] [released_logic]
+ counter_logic

* Logic to analog and the BOR driver
* BOR is driven by the same inv_1 as in the synthesised counter, from a rail-scaled input edge.
* It lacks the o21ai input (3.4 fF) that reads BOR back inside that counter, beside the 50 fF
* bench load. A released start holds the driver's input high through the operating point and
* the first nanosecond, until the logic drives it.
ABOR [released_logic] [bor_n_unit] unit_level
.model unit_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
VHOLD hold VSS pwl(0 {released} 1n {released} 1.1n 0)
BBOR bor_n VSS v=max(v(bor_n_unit), v(hold))*v(VDD,VSS)
XBOR bor bor_n VDD VSS sg13g2_inv_1
.ends bor_deglitch_event

* The monitor with this counter
.subckt bor_top_event VDD VSS VREF CLK RST_N BOR DEC
XCORE VDD VSS VREF CLK DEC BIAS_OK PH1 CLK_OK bor_core
XCOUNT VDD VSS PH1 RST_N CLK_OK DEC BIAS_OK BOR bor_deglitch_event
.ends bor_top_event
