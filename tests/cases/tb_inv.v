// Testbench of gethra_mt__inv_1 (tests/test_verilog.py): drives A low, high, low and prints
// A and Y once settled, and the time from each A edge to the Y edge (ns, 1 ps precision).
`timescale 1ns / 1ps
module tb_inv;
  reg a, sl;
  wire y;
  realtime t0;
  gethra_mt__inv_1 dut (.A(a), .Y(y), .SL(sl));
  initial begin
    sl = 1'b0; a = 1'b0;
    #1 $display("LEVEL A=%b Y=%b", a, y);
    a = 1'b1; t0 = $realtime;
    @(y) $display("EDGE A=1 Y=%b after %0.3f", y, $realtime - t0);
    #1 $display("LEVEL A=%b Y=%b", a, y);
    a = 1'b0; t0 = $realtime;
    @(y) $display("EDGE A=0 Y=%b after %0.3f", y, $realtime - t0);
    #1 $display("LEVEL A=%b Y=%b", a, y);
    $finish;
  end
endmodule
