// cictherm_sar_cosim: wrapper of cictherm_sar for ngspice's d_cosim (Verilator, built by
// ngspice's vlnggen). vlnggen reorders ports, so the wrapper has exactly one input vector
// and one output vector. d_cosim maps the first node of an instance's list to a vector's
// most significant bit, so the vectors below read in the order of the SPICE lists:
//   [clk en bias_ok cmp]
//   [act smpt smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 prst strb c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done]
module cictherm_sar_cosim (
    input  wire [3:0]  din,
    output wire [25:0] dout
);
  wire [9:0] b;
  wire [9:0] code;
  wire act, smpt, smp, prst, strb, done;

  cictherm_sar u_sar (
      .clk(din[3]), .en(din[2]), .bias_ok(din[1]), .cmp(din[0]),
      .act(act), .smpt(smpt), .smp(smp), .b(b), .prst(prst), .strb(strb),
      .code(code), .done(done)
  );

  assign dout = {act, smpt, smp, b, prst, strb, code, done};
endmodule
