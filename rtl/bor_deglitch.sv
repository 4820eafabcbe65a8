// Deglitch counter for the brown-out comparator. A decision is low when dec is 0 or
// bias_ok is 0, and BOR asserts on the second consecutive low decision and releases on the
// eighth consecutive high one. One 3-bit count serves both directions, holding the low run
// while released and the high run while asserted. The power-on reset asserts BOR and clears
// the count, so the block always starts by counting eight high decisions. The clock watchdog's
// clk_ok low does the same, so a stopped clock cannot hold BOR released.
module bor_deglitch (
  input  logic clk,
  input  logic rst_n,
  input  logic clk_ok,
  input  logic dec,
  input  logic bias_ok,
  output logic bor
);

  localparam logic [2:0] AssertRun  = 3'd1;
  localparam logic [2:0] ReleaseRun = 3'd7;

  logic       low;
  logic       reset_n;
  logic [2:0] count;

  assign low = ~(dec & bias_ok);

  // clk_ok returns within 30 ns of the first clock edge after a stop, while the counting edge
  // (PH1 rising) comes td, at least 60 ns, after CLK rises, so its release never meets an edge.
  assign reset_n = rst_n & clk_ok;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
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
