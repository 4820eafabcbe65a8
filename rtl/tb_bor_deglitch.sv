// Self-checking testbench for bor_deglitch
module tb_bor_deglitch;

  timeunit 1ns;
  timeprecision 1ps;

  localparam time Period     = 1000ns;
  localparam int  RandomRuns = 40000;

  // Main test signals
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic clk_ok = 1'b1;
  logic dec = 1'b1;
  logic bias_ok = 1'b1;
  wire  bor;

  int failures = 0;
  int checks = 0;
  int stimulus_seed = 1;

  bor_deglitch dut (
    .clk(clk), .rst_n(rst_n), .clk_ok(clk_ok), .dec(dec), .bias_ok(bias_ok), .bor(bor)
  );

  always #(Period / 2) clk = ~clk;

  // Reference model
  // Tracks the length of the current run of low and of high decisions, and moves
  // BOR once the run that opposes it is long enough.
  bit model_bor;
  int low_run;
  int high_run;

  always @(posedge clk or negedge rst_n or negedge clk_ok) begin
    if (!rst_n || !clk_ok) begin
      model_bor = 1'b1;
      low_run = 0;
      high_run = 0;
    end else begin
      if (dec === 1'b1 && bias_ok === 1'b1) begin
        high_run++;
        low_run = 0;
      end else begin
        low_run++;
        high_run = 0;
      end

      if (model_bor && high_run >= 8) model_bor = 1'b0;
      else if (!model_bor && low_run >= 2) model_bor = 1'b1;
    end
  end

  // Checks, made mid-cycle away from the sampling edge
  task automatic compare(input string label);
    checks++;
    if (bor !== model_bor) begin
      failures++;
      if (failures <= 20)
        $display("%0t ns %s: bor = %b, model = %b", $time, label, bor, model_bor);
    end
  endtask

  task automatic expect_bor(input bit expected, input string label);
    checks++;
    if (bor !== expected || model_bor !== expected) begin
      failures++;
      if (failures <= 20)
        $display("%0t ns %s: bor = %b, model = %b, expected %b",
                 $time, label, bor, model_bor, expected);
    end
  endtask

  // One decision
  // Every directed step starts and ends at a falling edge, so exactly one rising
  // edge samples the value set here.
  task automatic decide(input bit next_dec, input bit next_bias_ok = 1'b1);
    dec = next_dec;
    bias_ok = next_bias_ok;
    @(negedge clk);
    compare("step");
  endtask

  task automatic highs(input int count);
    repeat (count) decide(1'b1);
  endtask

  task automatic lows(input int count);
    repeat (count) decide(1'b0);
  endtask

  // Reset from mid-cycle to the next falling edge, across one rising edge
  task automatic pulse_reset(input time offset);
    #(offset);
    rst_n = 1'b0;
    #1ns;
    expect_bor(1'b1, "during reset");
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Watchdog flag low from mid-cycle to the next falling edge, across one rising edge
  task automatic pulse_clock_fault(input time offset);
    #(offset);
    clk_ok = 1'b0;
    #1ns;
    expect_bor(1'b1, "clock fault");
    @(negedge clk);
    clk_ok = 1'b1;
  endtask

  // Directed cases
  task automatic directed();
    rst_n = 1'b0;
    dec = 1'b1;
    bias_ok = 1'b1;
    #(3 * Period);
    @(negedge clk);
    rst_n = 1'b1;
    compare("reset");

    // Release from reset
    highs(7);
    expect_bor(1'b1, "reset, 7 highs");
    highs(1);
    expect_bor(1'b0, "reset, 8 highs");

    // Exactly one low
    lows(1);
    expect_bor(1'b0, "1 low");
    highs(1);
    lows(1);
    expect_bor(1'b0, "low, high, low");

    // Exactly two lows
    highs(3);
    lows(2);
    expect_bor(1'b1, "2 lows");

    // Seven highs then a low
    highs(7);
    expect_bor(1'b1, "7 highs");
    lows(1);
    highs(7);
    expect_bor(1'b1, "7 highs after a low");
    highs(1);
    expect_bor(1'b0, "8 highs");

    // Bias not ready
    decide(1'b1, 1'b0);
    expect_bor(1'b0, "1 bias low");
    decide(1'b1, 1'b0);
    expect_bor(1'b1, "2 bias lows");
    decide(1'b0, 1'b0);
    highs(8);
    expect_bor(1'b0, "release after bias low");

    // Reset while released, with one low pending
    lows(1);
    pulse_reset(100ns);
    expect_bor(1'b1, "after reset pulse");
    highs(7);
    expect_bor(1'b1, "reset pulse, 7 highs");
    highs(1);
    expect_bor(1'b0, "reset pulse, 8 highs");
    lows(1);
    expect_bor(1'b0, "low count cleared by reset");
    highs(1);

    // Reset while asserted, partway through the release count
    lows(2);
    highs(5);
    pulse_reset(300ns);
    highs(7);
    expect_bor(1'b1, "high count cleared by reset");
    highs(1);
    expect_bor(1'b0, "release after mid-count reset");

    // Clock fault while released, with one low pending
    lows(1);
    pulse_clock_fault(200ns);
    expect_bor(1'b1, "after clock fault");
    highs(7);
    expect_bor(1'b1, "clock fault, 7 highs");
    highs(1);
    expect_bor(1'b0, "clock fault, 8 highs");
    lows(1);
    expect_bor(1'b0, "low count cleared by clock fault");
    highs(1);

    // Clock fault while asserted, partway through the release count
    lows(2);
    highs(4);
    pulse_clock_fault(400ns);
    highs(7);
    expect_bor(1'b1, "high count cleared by clock fault");
    highs(1);
    expect_bor(1'b0, "release after mid-count clock fault");
  endtask

  // Random decisions in segments of different low probability (percent)
  task automatic random_runs();
    int low_percent;
    for (int run = 0; run < RandomRuns; run++) begin
      if (run % 2000 == 0) low_percent = 5 + ($unsigned($random(stimulus_seed)) % 60);
      @(negedge clk);
      compare("random");
      dec = ($unsigned($random(stimulus_seed)) % 100) >= low_percent;
      bias_ok = ($unsigned($random(stimulus_seed)) % 100) >= low_percent / 4;
      if ($unsigned($random(stimulus_seed)) % 1000 == 0) begin
        #(1ns + ($unsigned($random(stimulus_seed)) % 300) * 1ns);
        rst_n = 1'b0;
        #(1ns + ($unsigned($random(stimulus_seed)) % 100) * 1ns);
        rst_n = 1'b1;
      end
      if ($unsigned($random(stimulus_seed)) % 1000 == 1) begin
        #(1ns + ($unsigned($random(stimulus_seed)) % 300) * 1ns);
        clk_ok = 1'b0;
        #(1ns + ($unsigned($random(stimulus_seed)) % 100) * 1ns);
        clk_ok = 1'b1;
      end
    end
    @(negedge clk);
    compare("random");
  endtask

  // Reset test on its own instance
  // Inputs start unknown and keep toggling through 0, 1, x and z while the reset is
  // held, then turn clean after it is released.
  logic clk_r = 1'bx;
  logic rst_n_r = 1'bx;
  logic clk_ok_r = 1'bx;
  logic dec_r = 1'bx;
  logic bias_ok_r = 1'bx;
  wire  bor_r;
  int   reset_unknowns = 0;
  bit   clean_inputs = 1'b0;

  bor_deglitch reset_dut (
    .clk(clk_r), .rst_n(rst_n_r), .clk_ok(clk_ok_r), .dec(dec_r), .bias_ok(bias_ok_r), .bor(bor_r)
  );

  // The nonblocking assignment lets every process wait for the edge first.
  initial rst_n_r <= 1'b0;

  function automatic logic any_level(input int value);
    case (value % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  int toggle_seed = 77;

  initial begin
    while (!clean_inputs) begin
      #(37ns + ($unsigned($random(toggle_seed)) % 200) * 1ns);
      if (clean_inputs) break;
      clk_r = any_level($unsigned($random(toggle_seed)));
      clk_ok_r = any_level($unsigned($random(toggle_seed)));
      dec_r = any_level($unsigned($random(toggle_seed)));
      bias_ok_r = any_level($unsigned($random(toggle_seed)));
    end
  end

  task automatic reset_test();
    int samples;
    bit unknown;
    fork
      begin
        repeat (20) @(posedge clk);
        clean_inputs = 1'b1;
        clk_r = 1'b0;
        clk_ok_r = 1'b1;
        dec_r = 1'b1;
        bias_ok_r = 1'b1;
        repeat (2) @(posedge clk);
        rst_n_r = 1'b1;
        repeat (20) begin
          #(Period / 2) clk_r = 1'b1;
          #(Period / 2) clk_r = 1'b0;
        end
      end
      begin
        for (int cycle = 0; cycle < 42; cycle++) begin
          unknown = 1'b0;
          for (samples = 0; samples < 20; samples++) begin
            #(Period / 20);
            if ($isunknown(bor_r)) unknown = 1'b1;
          end
          if (unknown) reset_unknowns++;
        end
      end
    join
  endtask

  initial begin
    fork
      reset_test();
      begin
        directed();
        random_runs();
      end
    join
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
