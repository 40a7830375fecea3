// cictherm_trim: companion trim logic, temperature = gain * code + offset
module cictherm_trim #(
    parameter int N_BITS = 10,
    parameter int GW     = 16,  // gain word: unsigned, 2^-14 C per code (0 to 4 C/code)
    parameter int OW     = 16,  // offset word: signed, 2^-6 C (+-512 C)
    parameter int TW     = 12   // temperature: signed, 2^-4 C (-128 to 127.9375 C)
) (
    input  logic                 clk,
    input  logic                 rst_n,        // asynchronous clear, active low
    input  logic                 done,         // from cictherm_sar: code valid
    input  logic [N_BITS-1:0]    code,
    input  logic [GW-1:0]        trim_gain,    // static word
    input  logic signed [OW-1:0] trim_offset,  // static word
    output logic signed [TW-1:0] temp,         // held until the next conversion
    output logic                 temp_valid
);

  localparam int GF = 14;                 // gain fraction bits
  localparam int OF = 6;                  // offset fraction bits
  localparam int TF = 4;                  // temperature fraction bits
  localparam int PW = N_BITS + GW + 2;    // product, sign and carry
  localparam int SH = GF - TF;            // product to temperature shift

  // ---- gain * code + offset, in 2^-GF C ----
  localparam logic signed [PW-1:0] HALF = PW'(1) <<< (SH - 1);
  logic [N_BITS+GW-1:0] uprod;
  logic signed [PW-1:0] prod, off, sum, rnd;
  assign uprod = code * trim_gain;
  assign prod  = $signed({2'b00, uprod});
  assign off   = PW'(trim_offset) <<< (GF - OF);  // sign-extended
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
