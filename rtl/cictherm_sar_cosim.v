// cictherm_sar_cosim: cictherm_sar for d_cosim, one input and one output vector
// (vlnggen reorders ports; vectors read in the order of the SPICE lists)
// The SPICE side lists dout[41:0], MSB first. vlnggen's shim reads each port with a
// 32-bit shift, so the vector is two 21-bit halves: one size class, so that Verilator
// keeps them in the order declared here.
module cictherm_sar_cosim (
    input  wire [4:0]  din,     // clk en bias_ok cmp prec
    output wire [20:0] dout_h,  // dout[41:21]
    output wire [20:0] dout_l   // dout[20:0]
);
  wire [9:0] b;
  wire [8:0] pg;
  wire [9:0] code;
  wire [3:0] frac;
  wire act, smpt, smp, prst, strb, chp, swp, off, done;
  wire prec_q;  // the trim's, not the analog's

  cictherm_sar u_sar (
      .clk(din[4]), .en(din[3]), .bias_ok(din[2]), .cmp(din[1]), .prec(din[0]),
      .act(act), .smpt(smpt), .smp(smp), .b(b), .prst(prst), .strb(strb),
      .chp(chp), .swp(swp), .pg(pg), .off(off),
      .code(code), .frac(frac), .done(done), .prec_q(prec_q)
  );

  assign {dout_h, dout_l} = {act, smpt, smp, b, prst, strb, chp, swp, pg, off, code, frac, done};
endmodule
