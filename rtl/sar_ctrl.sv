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
    if (!rst_n) phase <= 2'b00;
    else        phase <= {phase[0], ~phase[1]};
  end

  // phase[1] falls at the edge that ends each conversion, so the first fall after reset
  // release sets started. Clocking it there, not on clk, keeps a register off the 64 MHz
  // clock (the SDC makes phase[1] a generated clock).
  always_ff @(negedge phase[1] or negedge rst_n) begin
    if (!rst_n) started <= 1'b0;
    else        started <= 1'b1;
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
  // The bits resolve from the top, so once bit 0 is resolved every bit is, and the code
  // is dp. dn[7:1] only locate the first unresolved bit of a conversion that ran out of
  // time, so they have a clock gate of their own that opens only while bit 0 is
  // unresolved. This keeps seven registers unclocked in a normal conversion. That gate
  // is clocked by the capture clock, so it only sees the capture edge, and its enable
  // comes straight from the pins.
  logic       capture, capture_clock;
  logic       unfinished, unfinished_clock;
  logic       reported;                // a code has been registered since reset
  logic [7:0] held_dp;                 // of the last reported conversion
  logic       held_dn_low;             // its bit 0 decided as 0
  logic [7:1] held_dn_high;            // of the last conversion that ran out of time

  assign capture    = (phase == 2'b10) && started;
  assign unfinished = !(dp[0] || dn[0]);

  // the kit's clock gates in synthesis, a latch and a gate of the same function in simulation
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 capture_gate (.CLK(clk), .GATE(capture), .GCLK(capture_clock));
  sky130_fd_sc_hd__dlclkp_1 unfinished_gate (.CLK(capture_clock), .GATE(unfinished), .GCLK(unfinished_clock));
`else
  logic capture_enabled, unfinished_enabled;

  always_latch begin
    if (!clk) capture_enabled = capture;
  end

  always_latch begin
    if (!capture_clock) unfinished_enabled = unfinished;
  end

  assign capture_clock    = clk & capture_enabled;
  assign unfinished_clock = capture_clock & unfinished_enabled;
`endif

  always_ff @(posedge capture_clock or negedge rst_n) begin
    if (!rst_n) begin
      held_dp     <= 8'h00;
      held_dn_low <= 1'b1;
      reported    <= 1'b0;
    end else begin
      held_dp     <= dp;
      held_dn_low <= dn[0];
      reported    <= 1'b1;
    end
  end

  always_ff @(posedge unfinished_clock or negedge rst_n) begin
    if (!rst_n) held_dn_high <= 7'h7f;
    else        held_dn_high <= dn[7:1];
  end

  // FORCING OF UNRESOLVED BITS
  // The first unresolved bit from the top is forced to 1 and every bit below it to 0.
  // eoc is assigned after the code in the same block, so that a reader woken by its
  // rising edge in simulation sees the new code.
  // eoc is the track window once a code has been registered. The flag rises at the same
  // edge as track the first time, and then stays, so eoc never glitches. This keeps a
  // register off the 64 MHz clock.
  logic [7:0] resolved;
  logic       found, finished;

  assign finished = held_dp[0] || held_dn_low;

  always_comb begin
    if (finished) resolved = 8'hff;
    else          resolved = held_dp | {held_dn_high, 1'b0};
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
    eoc = track && reported;
  end

endmodule
