// cictherm_logic: the SAR and the trim on one clock, the stdcell flow's top
module cictherm_logic (
    input  logic               clk,
    input  logic               en,
    input  logic               bias_ok,
    input  logic               cmp,
    input  logic               prec,
    input  logic               rst_n,
    input  logic        [15:0] trim_gain_s,
    input  logic signed [15:0] trim_offset_s,
    input  logic        [15:0] trim_gain_p,
    input  logic signed [15:0] trim_offset_p,
    output logic               act,
    output logic               smpt,
    output logic               smp,
    output logic        [ 9:0] b,
    output logic               prst,
    output logic               strb,
    output logic               chp,
    output logic               swp,
    output logic        [ 8:0] pg,
    output logic               off,
    output logic        [ 9:0] code,
    output logic        [ 3:0] frac,
    output logic               done,
    output logic signed [11:0] temp,
    output logic               temp_valid
);

  logic prec_q;  // the mode of this enable, as the SAR took it

  cictherm_sar u_sar (
      .clk,
      .en,
      .bias_ok,
      .cmp,
      .prec,
      .act,
      .smpt,
      .smp,
      .b,
      .prst,
      .strb,
      .chp,
      .swp,
      .pg,
      .off,
      .code,
      .frac,
      .done,
      .prec_q
  );

  cictherm_trim u_trim (
      .clk,
      .rst_n,
      .done,
      .prec(prec_q),
      .code,
      .frac,
      .trim_gain_s,
      .trim_offset_s,
      .trim_gain_p,
      .trim_offset_p,
      .temp,
      .temp_valid
  );

endmodule
