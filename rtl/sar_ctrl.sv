// Conversion control of the asynchronous SAR converter: track window, code register, eoc and timeout.

`timescale 1ns / 10ps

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
  // Gray code (00, 01, 11, 10), so one phase bit changes at each edge.
  (* fsm_encoding = "none" *)
  logic [1:0] phase;
  logic       started;  // a whole conversion has run since reset release

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase   <= 2'b00;
      started <= 1'b0;
    end else begin
      phase <= {phase[0], ~phase[1]};
      if (phase == 2'b10) started <= 1'b1;
    end
  end

  // TRACK WINDOW
  // Reset clears the phase without a clock edge, so track is high, the sequencer is
  // cleared and every DAC bottom plate sits at vcm for as long as reset is held. Track is
  // decoded from the phase by one gate instead of a register of its own on the 64 MHz
  // clock. Only one input of that gate changes at each edge, so track never glitches.
  assign track = (phase == 2'b00);

  // CODE REGISTER
  // The dual-rail bits arrive at most 1.9 ns before the edge that ends the conversion
  // (45 ns after track falls), which leaves no time for an enable multiplexer or the
  // forcing logic ahead of the register. So the register takes dp/dn straight from the
  // pins on a clock that is gated to that edge alone, and the code is decoded behind it.
  // Reset leaves every bit decided as 0.
  logic       capture, capture_clock;
  logic       reporting;               // eoc as registered
  logic [7:0] held_dp, held_dn;        // of the last reported conversion

  assign capture = (phase == 2'b10) && started;

  // the kit's clock gate in synthesis, a latch and a gate of the same function in simulation
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 capture_gate (.CLK(clk), .GATE(capture), .GCLK(capture_clock));
`else
  logic capture_enabled;

  always_latch begin
    if (!clk) capture_enabled = capture;
  end

  assign capture_clock = clk & capture_enabled;
`endif

  always_ff @(posedge capture_clock or negedge rst_n) begin
    if (!rst_n) begin
      held_dp <= 8'h00;
      held_dn <= 8'hff;
    end else begin
      held_dp <= dp;
      held_dn <= dn;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reporting <= 1'b0;
    else        reporting <= capture;
  end

  // FORCING OF UNRESOLVED BITS
  // The first unresolved bit from the top is forced to 1 and every bit below it to 0.
  // eoc is assigned after the code in the same block, so that a reader woken by its
  // rising edge in simulation sees the new code.
  logic [7:0] resolved;
  logic       found;

  always_comb begin
    resolved = held_dp | held_dn;
    timeout  = ~&resolved;
    code     = held_dp;
    found    = 1'b0;
    for (int bit_index = 7; bit_index >= 0; bit_index--) begin
      if (found) begin
        code[bit_index] = 1'b0;
      end else if (!resolved[bit_index]) begin
        code[bit_index] = 1'b1;
        found = 1'b1;
      end
    end
    eoc = reporting;
  end

endmodule
