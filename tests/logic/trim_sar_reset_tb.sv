// Trim logic outputs after reset
`timescale 1ns / 1ps

module trim_sar_reset_tb;

  localparam real PERIOD = 100.0;

  logic       clk = 1'bx;
  logic       rst_n;
  logic       dec = 1'bx;
  logic [5:0] code;
  logic       half;
  logic       done;
  logic       cmp_en;

  trim_sar dut (.clk, .rst_n, .dec, .code, .half, .done, .cmp_en);

  // Comparator model whose latch starts unknown
  logic gate_latched = 1'bx;
  always_latch if (clk === 1'b0) gate_latched = cmp_en;
  wire clkc = clk & gate_latched;
  always @(posedge clkc) dec <= code > 6'd20;

  // Count unknown output bits at both clock edges
  int unknowns = 0;
  int samples = 0;
  logic checking = 1'b0;

  always @(clk) if (checking) begin
    samples++;
    foreach (code[bit_index]) if ($isunknown(code[bit_index])) unknowns++;
    if ($isunknown(half)) unknowns++;
    if ($isunknown(done)) unknowns++;
    if ($isunknown(cmp_en)) unknowns++;
  end

  initial begin
    // Assert reset while the clock is still unknown
    #5 rst_n = 1'b0;
    #5 checking = 1'b1;
    #10 clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  initial begin
    #1000 rst_n = 1'b1;
    #(80 * PERIOD);
    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
