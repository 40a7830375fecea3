// cictherm_trim: companion trim logic, temperature = gain * (code + frac/16) + offset
module cictherm_trim #(
    parameter int N_BITS = 10,
    parameter int FB     = 4,   // fraction bits of the precision mode's mean
    parameter int GW     = 16,  // gain word: unsigned, 2^-14 C per code (0 to 4 C/code)
    parameter int OW     = 16,  // offset word: signed, 2^-6 C (+-512 C)
    parameter int TW     = 12   // temperature: signed, 2^-4 C (-128 to 127.9375 C)
) (
    input  logic                 clk,
    input  logic                 rst_n,          // asynchronous clear, active low
    input  logic                 done,           // from cictherm_sar: code valid
    input  logic                 prec,           // cictherm_sar's prec_q: word pair
    input  logic [N_BITS-1:0]    code,
    input  logic [FB-1:0]        frac,           // 0 in single mode
    input  logic [GW-1:0]        trim_gain_s,    // static words, single mode
    input  logic signed [OW-1:0] trim_offset_s,
    input  logic [GW-1:0]        trim_gain_p,    // static words, precision mode
    input  logic signed [OW-1:0] trim_offset_p,
    output logic signed [TW-1:0] temp,           // held until the next conversion
    output logic                 temp_valid
);

  localparam int GF = 14 + FB;            // product fraction bits
  localparam int OF = 6;                  // offset fraction bits
  localparam int TF = 4;                  // temperature fraction bits
  localparam int CW = N_BITS + FB;        // code with its fraction
  localparam int PW = CW + GW + 2;        // product, sign and carry
  localparam int SH = GF - TF;            // product to temperature shift

  // ---- the mode's word pair ----
  logic [GW-1:0]        gain;
  logic signed [OW-1:0] offset;
  assign gain   = prec ? trim_gain_p : trim_gain_s;
  assign offset = prec ? trim_offset_p : trim_offset_s;

  // ---- gain * (code + frac/16) + offset, in 2^-GF C ----
  localparam logic signed [PW-1:0] HALF = PW'(1) <<< (SH - 1);
  logic [CW+GW-1:0] uprod;
  logic signed [PW-1:0] prod, off, sum, rnd;
  assign uprod = {code, frac} * gain;
  assign prod  = $signed({2'b00, uprod});
  assign off   = PW'(offset) <<< (GF - OF);  // sign-extended
  assign sum   = prod + off;
  assign rnd   = (sum + HALF) >>> SH;  // round half up

  // ---- saturation at both ends ----
  localparam logic signed [PW-1:0] TMAX = (PW'(1) <<< (TW - 1)) - 1;
  localparam logic signed [PW-1:0] TMIN = -(PW'(1) <<< (TW - 1));
  logic signed [TW-1:0] sat;
  assign sat = (rnd > TMAX) ? TMAX[TW-1:0] : (rnd < TMIN) ? TMIN[TW-1:0] : rnd[TW-1:0];

  // ---- registered on done's rising edge ----
  logic done_q;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done_q     <= 1'b0;
      temp       <= '0;
      temp_valid <= 1'b0;
    end else begin
      done_q <= done;
      if (done && !done_q) temp <= sat;
      temp_valid <= done && done_q;
    end
  end

endmodule
