// gethra_spine: the routed block of the spine (Gethra specification, section 7.4).
// An 8-stage chain of gethra_mt__inv_1 from port A to port Y. OpenROAD adds the tap slices and the
// rail ties at the row ends (tapcell). The block has no flip-flop yet: CLK is an input port that
// connects to no cell; the SDC times the A-to-Y path with input and output delays relative to CLK.
module gethra_spine (CLK, A, Y);
  input CLK;
  input A;
  output Y;
  wire n1, n2, n3, n4, n5, n6, n7;
  gethra_mt__inv_1 u1 (.A(A), .Y(n1));
  gethra_mt__inv_1 u2 (.A(n1), .Y(n2));
  gethra_mt__inv_1 u3 (.A(n2), .Y(n3));
  gethra_mt__inv_1 u4 (.A(n3), .Y(n4));
  gethra_mt__inv_1 u5 (.A(n4), .Y(n5));
  gethra_mt__inv_1 u6 (.A(n5), .Y(n6));
  gethra_mt__inv_1 u7 (.A(n6), .Y(n7));
  gethra_mt__inv_1 u8 (.A(n7), .Y(Y));
endmodule
