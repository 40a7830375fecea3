// cictherm_logic: the SAR and the trim on one clock, the stdcell flow's top
module cictherm_logic (
    input  logic               clk,
    input  logic               en,
    input  logic               bias_ok,
    input  logic               cmp,
    input  logic               rst_n,
    input  logic        [15:0] trim_gain,
    input  logic signed [15:0] trim_offset,
    output logic               act,
    output logic               smpt,
    output logic               smp,
    output logic        [ 9:0] b,
    output logic               prst,
    output logic               strb,
    output logic        [ 9:0] code,
    output logic               done,
    output logic signed [11:0] temp,
    output logic               temp_valid
);

  cictherm_sar u_sar (
      .clk,
      .en,
      .bias_ok,
      .cmp,
      .act,
      .smpt,
      .smp,
      .b,
      .prst,
      .strb,
      .code,
      .done
  );

  cictherm_trim u_trim (
      .clk,
      .rst_n,
      .done,
      .code,
      .trim_gain,
      .trim_offset,
      .temp,
      .temp_valid
  );

endmodule
