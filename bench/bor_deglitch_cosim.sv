`timescale 1ps / 1ps

// Top of the deglitch counter for ngspice's d_cosim, which binds the inputs in port order to its
// input vector and released to its output vector. The counter itself is rtl/bor_deglitch.sv
// unchanged. The output is BOR inverted, because d_cosim drives 0 until the logic first runs
// and drives an unknown as 0, and both must read as BOR asserted.
module bor_deglitch_cosim (
  input  logic clk,
  input  logic rst_n,
  input  logic clk_ok,
  input  logic dec,
  input  logic bias_ok,
  input  logic released_start,
  output logic released
);

  logic reset_n = 1'b1;
  logic clk_ok_delayed = 1'b1;
  logic bor;

  bor_deglitch counter (
    .clk(clk),
    .rst_n(reset_n),
    .clk_ok(clk_ok_delayed),
    .dec(dec),
    .bias_ok(bias_ok),
    .bor(bor)
  );

  assign released = (bor === 1'b0);

  // Reset and clock fault
  // d_cosim sets the inputs before any process runs, so an rst_n or clk_ok that is low from
  // time zero raises no edge. Both therefore stay high for the first picosecond and follow
  // their inputs from then on.
  initial begin
    #1;
    forever begin
      reset_n = rst_n;
      @(rst_n);
    end
  end

  initial begin
    #1;
    forever begin
      clk_ok_delayed = clk_ok;
      @(clk_ok);
    end
  end

  // Released start
  // With released_start high the counter starts released with a clear count, which the
  // transistor counter could only reach through .ic on its storage nodes.
  initial begin
    if (released_start) begin
      force counter.bor = 1'b0;
      force counter.count = 3'd0;
      #1000;
      release counter.bor;
      release counter.count;
    end
  end

endmodule
