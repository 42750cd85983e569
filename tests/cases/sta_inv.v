// One gethra_mt__inv_1 between ports in and out, with a tap slice and a rail tie: OpenSTA links it
// against a Gethra Liberty file and times in -> out (tests/test_liberty_sta.py).
module sta_inv (in, out, sl);
  input in;
  output out;
  input sl;
  gethra_mt__railtie_1 tie0 (.SL(sl));
  gethra_mt__tap_1 tap0 (.SL(sl));
  gethra_mt__inv_1 u1 (.A(in), .Y(out), .SL(sl));
endmodule
