// Reset test of the conversion control: no output may be unknown once reset has been asserted.

`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam real PERIOD = 15.625;
  localparam integer EPISODES = 40;

  logic       clk, rst_n;
  logic [7:0] dp, dn;
  logic       track, eoc, timeout;
  logic [7:0] code;

  sar_ctrl control (.*);

  // CHECK
  // Every output bit is looked at every 0.1 ns and on every change from the first
  // assertion of reset on. A bit counts once, however often it is unknown.
  logic [10:0] unknown = '0;
  logic        armed = 1'b0;
  integer      checks = 0;
  integer      conversions = 0;

  task automatic check;
    logic [10:0] outputs;
    outputs = {track, eoc, timeout, code};
    checks++;
    for (int i = 0; i < 11; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("unknown output bit %0d ({track, eoc, timeout, code}) at %0.3f ns: %b", i, $realtime, outputs[i]);
      end
    end
  endtask

  always #0.1 if (armed) check();
  always @(track, eoc, timeout, code) if (armed) #0 check();
  always @(posedge eoc) conversions++;

  // CLOCK
  // The clock is unknown at power-up, starts at a random phase and may stop while reset is held.
  logic running = 1'b0;
  integer seed = 5;

  initial begin
    clk = 1'bx;
    forever begin
      wait (running);
      clk = 1'b0;
      #(($unsigned($random(seed)) % 1000) * PERIOD / 1000.0);
      while (running) begin
        clk = ~clk;
        #(PERIOD / 2.0);
      end
      clk = $random(seed) % 2 ? 1'bx : clk;
    end
  end

  // CONVERSION RESULT
  // While track is high the sequencer is cleared, from an unknown state at power-up, so
  // its rails are unknown. While track is low its bits settle one by one, at any time
  // relative to the clock, and both rails of a bit can be high.
  initial begin
    dp = 'x;
    dn = 'x;
    forever begin
      #(0.2 + ($unsigned($random(seed)) % 3000) / 1000.0);
      if (track === 1'b0) begin
        dp = $random(seed);
        dn = $random(seed);
      end else begin
        dp = 'x;
        dn = 'x;
      end
    end
  end

  // RESET EPISODES
  // The first reset comes at power-up with every input unknown. Later ones fall at a
  // random time, into a conversion or a track window, with the clock running or stopped.
  initial begin
    rst_n = 1'bx;
    #(10.0 + ($unsigned($random(seed)) % 20000) / 1000.0);
    for (int episode = 0; episode < EPISODES; episode++) begin
      rst_n = 1'b0;
      #0.05 armed = 1'b1;
      if (episode == 0 || $unsigned($random(seed)) % 4 == 0) running = 1'b0;
      #(($unsigned($random(seed)) % 40000) / 1000.0);
      running = 1'b1;
      #(PERIOD * (1 + $unsigned($random(seed)) % 3) + ($unsigned($random(seed)) % 15625) / 1000.0);
      rst_n = 1'b1;
      #(PERIOD * (4 + $unsigned($random(seed)) % 60) + ($unsigned($random(seed)) % 15625) / 1000.0);
    end
    rst_n = 1'b1;
    #(20 * PERIOD);

    $display("%0d reset episodes, %0d reports, %0d checks", EPISODES, conversions, checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
