// Trim search against a bias model
`timescale 1ns / 1ps

module trim_sar_tb;

  localparam real PERIOD = 100.0;
  localparam real REFERENCE_UA = 50.0;
  localparam real FIXED_SHARE = 0.871;
  localparam real LSB_SHARE = 0.00396;
  localparam int  SWEEP_POINTS = 400;
  localparam int  READ_CYCLES = 64;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       dec = 1'b0;
  logic [5:0] code;
  logic       half;
  logic       done;
  logic       cmp_en;

  trim_sar dut (.clk, .rst_n, .dec, .code, .half, .done, .cmp_en);

  always #(PERIOD / 2) clk = ~clk;

  // Clock gate as the kit's latch cell does it
  logic gate_latched = 1'b0;
  always_latch if (!clk) gate_latched = cmp_en;
  wire clkc = clk & gate_latched;

  // Replica current of the bias model, in uA
  real replica_gain = 1.0;

  function automatic real replica_ua(input logic [5:0] trial, input logic half_on);
    return REFERENCE_UA * replica_gain
           * (FIXED_SHARE + LSB_SHARE * (real'(trial) + (half_on ? 0.5 : 0.0)));
  endfunction

  function automatic int expected_code();
    int best = 0;
    for (int trial = 0; trial < 64; trial++)
      if (replica_ua(trial[5:0], 1'b0) <= REFERENCE_UA)
        best = trial;
    return best;
  endfunction

  // Comparator and SR latch, high when the replica current is above the reference
  always @(posedge clkc) dec <= replica_ua(code, half) > REFERENCE_UA;

  // Watch the timing of every comparator clock
  int   failures = 0;
  int   clkc_count = 0;
  realtime code_changed = 0;

  always @(code) code_changed = $realtime;

  always @(posedge clkc) begin
    clkc_count++;
    if (done === 1'b1) begin
      failures++;
      $display("FAIL: comparator clocked after DONE at %0t", $time);
    end
    if ($realtime - code_changed < 3.5 * PERIOD - 1.0) begin
      failures++;
      $display("FAIL: comparator clocked %0.1f ns after a code change at %0t",
               $realtime - code_changed, $time);
    end
  end

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL: gain %f: %s", replica_gain, message);
    end
  endtask

  // Reset, release away from a clock edge, then read the result
  task automatic run_search(input real gain);
    int done_cycle;
    int expected;

    replica_gain = gain;
    expected = expected_code();
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(PERIOD / 4);
    check(code === 6'b100000, "code is not mid-scale in reset");
    check(done === 1'b0 && half === 1'b0 && cmp_en === 1'b0, "outputs active in reset");

    clkc_count = 0;
    rst_n = 1'b1;
    done_cycle = -1;
    for (int cycle = 1; cycle <= READ_CYCLES; cycle++) begin
      @(posedge clk);
      if (done === 1'b1 && done_cycle < 0) done_cycle = cycle;
    end

    check(code === expected[5:0], $sformatf("code %0d, expected %0d", code, expected));
    check(done_cycle > 0 && done_cycle <= 26, $sformatf("DONE at cycle %0d", done_cycle));
    check(half === 1'b1, "half-LSB cell off after DONE");
    check(cmp_en === 1'b0, "comparator enabled after DONE");
    check(clkc_count == 6, $sformatf("%0d comparator clocks", clkc_count));
    if (expected > 0 && expected < 63)
      check(replica_ua(code, half) > REFERENCE_UA * (1.0 - LSB_SHARE)
            && replica_ua(code, half) < REFERENCE_UA * (1.0 + LSB_SHARE),
            "final current more than half an LSB off");
  endtask

  initial begin
    // Assert reset as an edge at time zero
    rst_n = 1'b0;

    // Sweep the model across the whole range and past both ends
    for (int point = 0; point <= SWEEP_POINTS; point++)
      run_search(0.80 + 0.40 * real'(point) / real'(SWEEP_POINTS));

    // Reset in the middle of a search must start it again
    replica_gain = 0.95;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #(PERIOD / 3);
    rst_n = 1'b0;
    #1;
    check(code === 6'b100000 && done === 1'b0 && cmp_en === 1'b0,
          "reset in a search did not restore the reset state");
    run_search(0.95);

    $display("searches = %0d", SWEEP_POINTS + 2);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
