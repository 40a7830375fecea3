// cictherm_sar: sequencer and successive-approximation register of cictherm
module cictherm_sar #(
    parameter int N_BITS  = 10,
    parameter int N_WAIT  = 2,   // cycles after the synchroniser before tracking starts
    parameter int N_TRACK = 8,   // cycles of TRACK; at least 2
    parameter int CPB     = 2    // cycles a bit; at least 1
) (
    input  logic              clk,
    input  logic              en,       // asynchronous enable, high = run
    input  logic              bias_ok,  // from the bias replica, asynchronous
    input  logic              cmp,      // comparator: 1 = top above held vcm
    input  logic              prec,     // static: 1 = precision mode, taken when en rises
    output logic              act,      // arrays driven (TRACK to off)
    output logic              smpt,     // top plate on vcm
    output logic              smp,      // track: A bottoms at VSS, B bottoms at VBH
    output logic [N_BITS-1:0] b,        // trial bits, b[N_BITS-1] is the MSB
    output logic              prst,     // preamp output short
    output logic              strb,     // latch strobe
    output logic              chp,      // DAC drive complemented, decision inverted
    output logic              swp,      // npn groups swapped: group Q is the I side
    output logic [8:0]        pg,       // PMOS unit k's drain: 1 = group P, 0 = group Q
    output logic              off,      // analog off: done two rising edges late
    output logic [N_BITS-1:0] code,
    output logic [3:0]        frac,     // mean's sixteenths; 0 in single mode
    output logic              done,
    output logic              prec_q    // prec as taken for this enable
);

  typedef enum logic [2:0] {
    S_IDLE    = 3'd0,
    S_WAIT    = 3'd1,
    S_TRACK   = 3'd2,
    S_CONVERT = 3'd3,
    S_DONE    = 3'd4,
    S_DIV     = 3'd5
  } state_t;

  // precision mode: 18 conversions, 9 PMOS units, mean to 1/16 code
  localparam int N_CONV = 18;
  localparam int N_DIV  = 7;                  // radix-4 steps of the divider
  localparam int SW     = N_BITS + 5;         // sum of 18 codes
  localparam int QW     = N_BITS + 4;         // mean in sixteenths
  localparam int JW     = $clog2(N_CONV);

  function automatic int max2(input int x, input int y);
    return (x > y) ? x : y;
  endfunction
  localparam int CW = $clog2(max2(max2(N_WAIT, N_TRACK), max2(CPB, N_DIV)) + 1);
  localparam int BW = $clog2(N_BITS + 1);

  // ---- clears ----
  // done_q, code, frac, off and prec_q are cleared by en alone; the sequencer also by
  // bias_ok low before done.
  logic done_q;
  logic run_n;  // active-low asynchronous clear of the sequencer
  assign run_n = en & (bias_ok | done_q);

  logic [1:0] sync_q;
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) sync_q <= 2'b00;
    else sync_q <= {sync_q[0], 1'b1};
  end
  wire go = sync_q[1];

  // ---- mode: taken once an enable, on the second edge after en rises ----
  logic [1:0] en_q;
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_q   <= 2'b00;
      prec_q <= 1'b0;
    end else begin
      en_q <= {en_q[0], 1'b1};
      if (en_q == 2'b01) prec_q <= prec;
    end
  end

  // ---- sequencer (rising edge) ----
  state_t              state;
  logic   [CW-1:0]     cnt;      // cycles within WAIT, TRACK, a bit or the divider
  logic   [BW-1:0]     bitn;     // bits decided so far
  logic   [N_BITS-1:0] sar;
  logic                bs_p;     // toggles at every bit start
  logic                st_p;     // copies st_n at every rising edge
  logic   [JW-1:0]     j;        // conversion of the precision mode
  logic   [SW-1:0]     sum;      // sum of codes, then dividend and quotient
  logic   [3:0]        rem;      // divider's remainder, below 9
  logic                off_d;    // done one edge late

  // decision: the comparator's sense inverts under chop
  wire c = cmp ^ chp;
  wire [N_BITS-1:0] code_j = {sar[N_BITS-1:1], sar[0] & ~c};
  wire conv_end = (state == S_CONVERT) && (cnt == CW'(CPB - 1)) && (bitn == BW'(N_BITS - 1));

  // divider step: two quotient bits of floor(N / 9), N = 8 sum + 4
  wire [5:0] dt = {rem, sum[QW-1:QW-2]};
  wire [1:0] dq = (dt >= 6'd27) ? 2'd3 : (dt >= 6'd18) ? 2'd2 : (dt >= 6'd9) ? 2'd1 : 2'd0;
  wire [3:0] dr = 4'(dt - 6'd9 * {4'd0, dq});
  wire [QW-1:0] mean16 = {sum[QW-3:0], dq};

  // sum with this conversion's code; 8 sum + 4 splits into remainder and dividend
  wire [SW-1:0] sum_j = sum + SW'(code_j);

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state <= S_IDLE;
      cnt   <= '0;
      bitn  <= '0;
      sar   <= '0;
      act   <= 1'b0;
      smp   <= 1'b0;
      bs_p  <= 1'b0;
      j     <= '0;
      sum   <= '0;
      rem   <= '0;
      pg    <= 9'b000000001;  // centre unit 0 to P
      swp   <= 1'b0;
      chp   <= 1'b0;
    end else begin
      case (state)
        S_IDLE: begin
          cnt <= '0;
          if (go) state <= S_WAIT;
        end
        S_WAIT: begin
          if (cnt == CW'(N_WAIT - 1)) begin
            state <= S_TRACK;
            cnt   <= '0;
            act   <= 1'b1;
            smp   <= 1'b1;
          end else cnt <= cnt + 1'b1;
        end
        S_TRACK: begin
          // smpt falls on the falling edge of the last TRACK cycle (hold_n below);
          // this rising edge ends HOLD: smp falls and the MSB trial starts.
          if (cnt == CW'(N_TRACK - 1)) begin
            state <= S_CONVERT;
            cnt   <= '0;
            smp   <= 1'b0;
            sar   <= {1'b1, {(N_BITS - 1) {1'b0}}};
            bitn  <= '0;
            bs_p  <= ~bs_p;
          end else cnt <= cnt + 1'b1;
        end
        S_CONVERT: begin
          if (cnt == CW'(CPB - 1)) begin
            // end of bit (N_BITS-1-bitn): keep it unless the top plate is high
            cnt <= '0;
            if (c) sar[N_BITS-1-int'(bitn)] <= 1'b0;
            if (bitn == BW'(N_BITS - 1)) begin
              if (!prec_q) begin
                state <= S_DONE;
              end else if (j != JW'(N_CONV - 1)) begin
                // next conversion: track again, next unit, groups and chop swapped
                state <= S_TRACK;
                smp   <= 1'b1;
                sar   <= '0;
                sum   <= sum_j;
                j     <= j + 1'b1;
                pg    <= ~{pg[7:0], pg[8]};
                swp   <= ~swp;
                chp   <= ~chp;
              end else begin
                // last conversion: N = 8 sum + 4 into the divider
                state <= S_DIV;
                rem   <= sum_j[SW-1:QW-3];
                sum   <= {1'b0, sum_j[QW-4:0], 3'b100};
              end
            end else begin
              sar[N_BITS-2-int'(bitn)] <= 1'b1;
              bitn <= bitn + 1'b1;
              bs_p <= ~bs_p;
            end
          end else cnt <= cnt + 1'b1;
        end
        S_DIV: begin
          rem <= dr;
          sum <= {1'b0, mean16};
          if (cnt == CW'(N_DIV - 1)) state <= S_DONE;
          else cnt <= cnt + 1'b1;
        end
        S_DONE: begin
          if (off_d) act <= 1'b0;  // falls with off
        end
        default: state <= S_IDLE;
      endcase
    end
  end

  // ---- falling-edge half of the half-cycle outputs ----
  logic hold_n;  // set on the falling edge of the last TRACK cycle
  logic bs_n;    // copies bs_p on the falling edge: prst = bs_p ^ bs_n
  logic st_n;    // toggles on the falling edge of the last cycle of a bit
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      hold_n <= 1'b0;
      bs_n   <= 1'b0;
      st_n   <= 1'b0;
    end else begin
      hold_n <= (state == S_TRACK) && (cnt == CW'(N_TRACK - 1));
      bs_n   <= bs_p;
      if (state == S_CONVERT && cnt == CW'(CPB - 1)) st_n <= ~st_n;
    end
  end

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) st_p <= 1'b0;
    else st_p <= st_n;
  end

  // trk_q: high in TRACK; a flop so that smpt does not see a decode of the state.
  logic trk_q;
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) trk_q <= 1'b0;
    else trk_q <= (state == S_WAIT && cnt == CW'(N_WAIT - 1)) ||
                  (state == S_TRACK && cnt != CW'(N_TRACK - 1)) ||
                  (conv_end && prec_q && j != JW'(N_CONV - 1));
  end

  assign smpt = trk_q & ~hold_n;
  assign prst = bs_p ^ bs_n;
  assign strb = st_n ^ st_p;
  // sar is zero until the MSB trial and holds the code in DONE, so the final residue
  // stays on the top plate for the benches' fractional code (R7).
  assign b    = sar;

  // ---- result: cleared by en alone ----
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      done_q <= 1'b0;
      code   <= '0;
      frac   <= '0;
      off_d  <= 1'b0;
      off    <= 1'b0;
    end else begin
      off_d <= done_q;
      off   <= off_d;
      if (conv_end && !prec_q) begin
        done_q <= 1'b1;
        code   <= code_j;
      end else if (state == S_DIV && cnt == CW'(N_DIV - 1)) begin
        done_q <= 1'b1;
        code   <= mean16[QW-1:4];
        frac   <= mean16[3:0];
      end
    end
  end
  assign done = done_q;

endmodule
