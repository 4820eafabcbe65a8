// Deglitch counter for the brown-out comparator. A decision is low when dec is 0 or
// bias_ok is 0, and BOR asserts on the second consecutive low decision and releases on the
// eighth consecutive high one. One 3-bit count serves both directions, holding the low run
// while released and the high run while asserted. The power-on reset asserts BOR and clears
// the count, so the block always starts by counting eight high decisions.
module bor_deglitch (
  input  logic clk,
  input  logic rst_n,
  input  logic dec,
  input  logic bias_ok,
  output logic bor
);

  localparam logic [2:0] AssertRun  = 3'd1;
  localparam logic [2:0] ReleaseRun = 3'd7;

  logic       low;
  logic [2:0] count;

  assign low = ~(dec & bias_ok);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bor   <= 1'b1;
      count <= '0;
    end else if (bor) begin
      if (low) begin
        count <= '0;
      end else if (count == ReleaseRun) begin
        bor   <= 1'b0;
        count <= '0;
      end else begin
        count <= count + 3'd1;
      end
    end else begin
      if (!low) begin
        count <= '0;
      end else if (count == AssertRun) begin
        bor   <= 1'b1;
        count <= '0;
      end else begin
        count <= count + 3'd1;
      end
    end
  end

endmodule
