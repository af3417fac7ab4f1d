// Conversion control of the asynchronous SAR converter: track window, code register, eoc and timeout.

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,      // four times the sample rate
    input  logic       rst_n,
    input  logic [7:0] dp,       // bit k decided as 1
    input  logic [7:0] dn,       // bit k decided as 0
    output logic       track,
    output logic [7:0] code,
    output logic       eoc,
    output logic       timeout
);

  // PHASE COUNTER
  logic [1:0] phase;
  logic       started;  // a whole conversion has run since reset release

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase   <= 2'd0;
      started <= 1'b0;
    end else begin
      phase <= phase + 2'd1;
      if (phase == 2'd3) started <= 1'b1;
    end
  end

  // TRACK WINDOW
  // Reset sets track without a clock edge, so the sequencer is cleared and every DAC
  // bottom plate sits at vcm for as long as reset is held.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) track <= 1'b1;
    else        track <= (phase == 2'd3);
  end

  // FORCING OF UNRESOLVED BITS
  // The first unresolved bit from the top is forced to 1 and every bit below it to 0.
  logic [7:0] resolved;
  logic [7:0] forced;
  logic       missing;
  logic       found;

  always_comb begin
    resolved = dp | dn;
    missing  = ~&resolved;
    forced   = dp;
    found    = 1'b0;
    for (int bit_index = 7; bit_index >= 0; bit_index--) begin
      if (found) begin
        forced[bit_index] = 1'b0;
      end else if (!resolved[bit_index]) begin
        forced[bit_index] = 1'b1;
        found = 1'b1;
      end
    end
  end

  // CODE REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code    <= 8'd0;
      eoc     <= 1'b0;
      timeout <= 1'b0;
    end else if (phase == 2'd3 && started) begin
      code    <= forced;
      eoc     <= 1'b1;
      timeout <= missing;
    end else begin
      eoc <= 1'b0;
    end
  end

endmodule
