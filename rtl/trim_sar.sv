// Bias trim search
`timescale 1ns / 1ps

module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  output logic [5:0] code,
  output logic       half,
  output logic       done,
  output logic       cmp_en
);

  logic       running;
  logic [1:0] phase;
  logic [2:0] bit_index;

  // Step the search on falling edges
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running   <= 1'b0;
      phase     <= 2'd0;
      bit_index <= 3'd5;
      code      <= 6'b100000;
      done      <= 1'b0;
      cmp_en    <= 1'b0;
    end else if (!done) begin
      if (!running) begin
        // The trial MSB is already set, so the first edge only starts the count.
        running <= 1'b1;
        phase   <= 2'd1;
      end else if (phase == 2'd3) begin
        // Enable the gate ahead of the fourth rising edge only
        cmp_en <= 1'b1;
        phase  <= 2'd0;
      end else if (phase == 2'd0) begin
        cmp_en <= 1'b0;
        phase  <= 2'd1;
        if (dec)
          code[bit_index] <= 1'b0;
        if (bit_index == 3'd0)
          done <= 1'b1;
        else begin
          code[bit_index - 3'd1] <= 1'b1;
          bit_index <= bit_index - 3'd1;
        end
      end else begin
        phase <= phase + 2'd1;
      end
    end
  end

  assign half = done;

endmodule

// Single-vector ports for d_cosim, because vlnggen reorders separate ports
module trim_sar_cosim (
  input  logic [2:0] in,
  output logic [8:0] out
);

  trim_sar core (
    .clk    (in[2]),
    .rst_n  (in[1]),
    .dec    (in[0]),
    .code   (out[8:3]),
    .half   (out[2]),
    .done   (out[1]),
    .cmp_en (out[0])
  );

endmodule
