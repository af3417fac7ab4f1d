// Self-checking testbench of the conversion control around the real-number model of the converter.

`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real PERIOD = 15.625;  // 64 MHz, 16 MS/s
  localparam real VCM = 0.9;
  localparam real VREFP = 1.4;
  localparam real VREFN = 0.4;
  localparam real FULL_SCALE = 2.0 * (VREFP - VREFN);  // ideal array, no top-plate parasitic
  localparam real LSB = FULL_SCALE / 256.0;

  // CONVERTER AND CONTROL
  logic       clk = 1'b0;
  logic       rst_n;
  logic       track, eoc, timeout, done;
  logic [7:0] code, dp, dn;
  real        vinp = VCM, vinn = VCM;
  real        vrefp = VREFP, vrefn = VREFN, vcm = VCM, vdd = 1.8, vss = 0.0;

  sar_ctrl control (.*);

  sar_adc_model converter (
      .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn), .vcm(vcm),
      .track(track), .dp(dp), .dn(dn), .done(done), .vdd(vdd), .vss(vss)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // REFERENCE
  integer failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL %0.3f ns: %s", $realtime, what);
  endtask

  function automatic integer ideal_code(input real differential);
    real position;
    position = $floor((differential + FULL_SCALE / 2.0) / LSB);
    if (position < 0.0) return 0;
    if (position > 255.0) return 255;
    return integer'(position);
  endfunction

  // The timeout flag above the code, whose first unresolved bit from the top is 1 and
  // every bit below it 0.
  function automatic logic [8:0] forced_code(input logic [7:0] ones, input logic [7:0] zeros);
    logic [7:0] result;
    result = ones;
    for (int k = 7; k >= 0; k--) begin
      if (!ones[k] && !zeros[k]) begin
        result = ones & ~((9'd1 << (k + 1)) - 1);
        result[k] = 1'b1;
        return {1'b1, result};
      end
    end
    return {1'b0, result};
  endfunction

  // MONITOR
  // Edges are counted from reset release. Track must be high before edge 1, 5, 9 and so
  // on, a conversion ends at edge 4n, and its code is read like a host does, while eoc
  // is high at edge 4n + 1. The conversion ending at edge 4 is never reported.
  integer     edges = 0;
  integer     reported = 0;
  integer     stalls = 0;
  logic       expecting = 1'b0;
  logic [7:0] expected_code, last_code = 8'd0;
  logic       expected_timeout, last_timeout = 1'b0;
  real        held, expected_input;

  always @(negedge track) held = vinp - vinn;

  always @(negedge rst_n) begin
    edges = 0;
    expecting = 1'b0;
    last_code = 8'd0;
    last_timeout = 1'b0;
    #1.0;
    if (track !== 1'b1) fail("track is not raised within 1 ns of reset");
    if (eoc !== 1'b0 || code !== 8'd0 || timeout !== 1'b0)
      fail($sformatf("reset leaves eoc %b code %0d timeout %b", eoc, code, timeout));
  end

  always @(posedge clk) begin
    logic [8:0] forced;
    if (!rst_n) begin
      if (track !== 1'b1 || eoc !== 1'b0) fail($sformatf("track %b eoc %b under reset", track, eoc));
    end else begin
      edges++;

      // track window and eoc cadence
      if (track !== ((edges % 4) == 1))
        fail($sformatf("track %b before edge %0d after reset release", track, edges));
      if (eoc !== (expecting && (edges % 4) == 1))
        fail($sformatf("eoc %b before edge %0d after reset release", eoc, edges));

      // reported code against the model's rails and the held input
      if (eoc === 1'b1 && expecting) begin
        reported++;
        if (code !== expected_code || timeout !== expected_timeout)
          fail($sformatf("code %0d timeout %b, the model resolved %0d timeout %b (input %0.6f V)",
                         code, timeout, expected_code, expected_timeout, expected_input));
        if (code > ideal_code(expected_input) + 1 || code + 1 < ideal_code(expected_input))
          fail($sformatf("code %0d, ideal %0d for %0.6f V", code, ideal_code(expected_input),
                         expected_input));
        if (timeout === 1'b1) stalls++;
        last_code = code;
        last_timeout = timeout;
        expecting = 1'b0;
      end else if (code !== last_code || timeout !== last_timeout) begin
        fail($sformatf("code %0d timeout %b changed outside eoc", code, timeout));
      end

      // the control reads dp/dn as they stand before this edge
      if ((edges % 4) == 0) begin
        forced = forced_code(dp, dn);
        expected_code = forced[7:0];
        expected_timeout = forced[8];
        expected_input = held;
        expecting = edges > 4;
      end
    end
  end

  // STIMULUS
  // The input moves 2 ns into each track window and is held when track falls.
  task automatic convert(input real differential);
    if (track !== 1'b1) @(posedge track);
    #2.0;
    vinp = VCM + differential / 2.0;
    vinn = VCM - differential / 2.0;
    @(negedge track);
  endtask

  function automatic real middle(input integer code_value);
    return -FULL_SCALE / 2.0 + (code_value + 0.5) * LSB;
  endfunction

  // Exactly on the edge between code_value - 1 and code_value, where the model's
  // comparator never regenerates.
  function automatic real threshold(input integer code_value);
    return -FULL_SCALE / 2.0 + code_value * LSB;
  endfunction

  integer seed = 17;
  integer conversions = 0;
  integer stall_levels = 0;

  task automatic level(input real differential, input logic stalls_there = 1'b0);
    convert(differential);
    conversions++;
    if (stalls_there) stall_levels++;
  endtask

  initial begin
    // reset at power-up, released between clock edges
    #1.0;
    rst_n = 1'b0;
    #(3.3 * PERIOD);
    rst_n = 1'b1;

    // first conversion after release, never reported
    convert(middle(37));

    // every code middle, stalls at the top bit, a middle bit and bit 0, and overrange
    for (int c = 0; c < 256; c++) level(middle((c * 97) % 256));
    level(threshold(128), 1'b1);
    level(middle(200));
    level(threshold(100), 1'b1);
    level(threshold(1), 1'b1);
    level(middle(3));
    level(FULL_SCALE * 0.51);
    level(-FULL_SCALE * 0.51);

    // reset 20 ns into a conversion, released between edges
    @(negedge track);
    #20.0;
    rst_n = 1'b0;
    #(3.3 * PERIOD);
    rst_n = 1'b1;
    convert(middle(60));

    // random levels over the full scale, and one more stall
    for (int i = 0; i < 64; i++) level(($unsigned($random(seed)) % 200000) * FULL_SCALE / 200000.0 - FULL_SCALE / 2.0);
    level(threshold(64), 1'b1);
    level(middle(250));

    // last report
    @(posedge track);
    repeat (2) @(posedge clk);
    #1.0;

    if (reported != conversions) fail($sformatf("%0d of %0d conversions reported", reported, conversions));
    if (stalls != stall_levels) fail($sformatf("%0d timeouts for %0d stalled inputs", stalls, stall_levels));
    $display("reported %0d conversions, %0d of them forced after a stall", reported, stalls);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
