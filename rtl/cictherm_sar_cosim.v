// cictherm_sar_cosim: cictherm_sar for d_cosim, one input and one output vector
// (vlnggen reorders ports; vectors read in the order of the SPICE lists)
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
