// Control of the converter as the transistor benches run it, with a log of every reported conversion.

`timescale 1ps / 1ps

module sar_ctrl_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] dp,
    input  logic [7:0] dn,
    output logic       track,
    output logic [7:0] code,
    output logic       eoc,
    output logic       timeout
);

  sar_ctrl control (.*);

  // CONVERSION LOG
  // One line a reported conversion: the time its track window closed (ns), its code and
  // its timeout flag. The post scripts match each line to the input held at that time.
  integer log_file;
  real    closed_ns;

  initial begin
    log_file  = $fopen("codes.txt", "w");
    closed_ns = -1.0;
  end

  always @(negedge track) closed_ns = $realtime / 1000.0;

  always @(posedge eoc) begin
    $fwrite(log_file, "%0.4f %0d %0d\n", closed_ns, code, timeout);
    $fflush(log_file);
  end

endmodule
