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
    output logic              act,      // arrays driven (TRACK to end of enable)
    output logic              smpt,     // top plate on vcm
    output logic              smp,      // track: A bottoms at VSS, B bottoms at VBH
    output logic [N_BITS-1:0] b,        // trial bits, b[N_BITS-1] is the MSB
    output logic              prst,     // preamp output short
    output logic              strb,     // latch strobe
    output logic [N_BITS-1:0] code,
    output logic              done
);

  typedef enum logic [2:0] {
    S_IDLE    = 3'd0,
    S_WAIT    = 3'd1,
    S_TRACK   = 3'd2,
    S_CONVERT = 3'd3,
    S_DONE    = 3'd4
  } state_t;

  localparam int CW = $clog2(N_TRACK + N_WAIT + CPB + 1);
  localparam int BW = $clog2(N_BITS + 1);

  // ---- clears ----
  // done_q and code are cleared by en alone; the sequencer also by bias_ok low before done.
  logic done_q;
  logic run_n;  // active-low asynchronous clear of the sequencer
  assign run_n = en & (bias_ok | done_q);

  logic [1:0] sync_q;
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) sync_q <= 2'b00;
    else sync_q <= {sync_q[0], 1'b1};
  end
  wire go = sync_q[1];

  // ---- sequencer (rising edge) ----
  state_t              state;
  logic   [CW-1:0]     cnt;      // cycles within WAIT, TRACK or a bit
  logic   [BW-1:0]     bitn;     // bits decided so far
  logic   [N_BITS-1:0] sar;
  logic                bs_p;     // toggles at every bit start
  logic                st_p;     // copies st_n at every rising edge

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state <= S_IDLE;
      cnt   <= '0;
      bitn  <= '0;
      sar   <= '0;
      act   <= 1'b0;
      smp   <= 1'b0;
      bs_p  <= 1'b0;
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
            if (cmp) sar[N_BITS-1-int'(bitn)] <= 1'b0;
            if (bitn == BW'(N_BITS - 1)) begin
              state <= S_DONE;
            end else begin
              sar[N_BITS-2-int'(bitn)] <= 1'b1;
              bitn <= bitn + 1'b1;
              bs_p <= ~bs_p;
            end
          end else cnt <= cnt + 1'b1;
        end
        S_DONE: ;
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
                  (state == S_TRACK && cnt != CW'(N_TRACK - 1));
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
    end else if (state == S_CONVERT && cnt == CW'(CPB - 1) && bitn == BW'(N_BITS - 1)) begin
      done_q <= 1'b1;
      code   <= {sar[N_BITS-1:1], sar[0] & ~cmp};
    end
  end
  assign done = done_q;

endmodule
