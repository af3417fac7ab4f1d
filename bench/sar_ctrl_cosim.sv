// Control of the converter as the transistor benches run it, with a log of every reported conversion.

// The shim between ngspice and Icarus reports a time reversal, which voids the run, when
// ngspice asks for a time more than one step of the simulation's precision behind
// Icarus. At 25 MS/s ngspice asked for times up to 4 ps behind, so the control runs at
// a precision of 10 ps, the delay of its bridges.
`timescale 1ns / 10ps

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
  integer reported;
  real    closed_ns;

  initial begin
    log_file  = $fopen("codes.txt", "w");
    closed_ns = -1.0;
    reported  = 0;
  end

  always @(negedge track) closed_ns = $realtime;

  // The same conversion goes to the simulator's log as well, so a long run shows its
  // progress. The line holds no '=', so that nothing reads it as a figure.
  always @(posedge eoc) begin
    reported = reported + 1;
    $fwrite(log_file, "%0.4f %0d %0d\n", closed_ns, code, timeout);
    $fflush(log_file);
    if (timeout) $display("conversion %0d: track closed at %0.1f ns, code %0d, timed out", reported, closed_ns, code);
    else $display("conversion %0d: track closed at %0.1f ns, code %0d", reported, closed_ns, code);
    $fflush();
  end

endmodule
