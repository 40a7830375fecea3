// tb_cictherm_sar: self-checking bench of the SAR logic around a model of the analog
`timescale 1ns / 1ps

module tb_cictherm_sar;
  localparam real TCLK = 500.0;  // 2 MHz

  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic en = 1'b0;
  logic bias_ok = 1'b0;
  logic cmp = 1'b0;
  logic prec = 1'b0;
  wire act, smpt, smp, prst, strb, chp, swp, off, done, prec_q;
  wire [9:0] b, code;
  wire [8:0] pg;
  wire [3:0] frac;

  cictherm_sar dut (
      .clk(clk), .en(en), .bias_ok(bias_ok), .cmp(cmp), .prec(prec),
      .act(act), .smpt(smpt), .smp(smp), .b(b), .prst(prst), .strb(strb),
      .chp(chp), .swp(swp), .pg(pg), .off(off),
      .code(code), .frac(frac), .done(done), .prec_q(prec_q)
  );

  int failures = 0;
  int cases = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %t: %s", $realtime, what);
  endtask

  // ---- clock: stoppable ----
  always begin
    #(TCLK / 2);
    if (clk_run) clk = ~clk;
  end

  // ---- behavioural analog: comparator decides on the applied code ----
  // The top plate sits at b - x LSB, x = 1024 mu plus the npn groups' and the I-side
  // PMOS unit's errors; chp complements the DAC, so the top plate moves the other way;
  // the comparator adds its offset voff.
  real mu = 0.4;
  real voff = 0.0;    // comparator offset, LSB
  real e_grp = 0.0;   // group P as the I side against Q, LSB
  real e_unit[9] = '{default: 0.0};  // I-side PMOS unit, LSB

  function automatic real x_of(input int u, input bit s);
    return 1024.0 * mu + (s ? -e_grp : e_grp) + e_unit[u];
  endfunction

  // the I-side unit that pg and swp select; -1 unless exactly one
  function automatic int i_unit(input logic [8:0] p, input logic s);
    logic [8:0] oh;
    oh = p ^ {9{s}};
    if ($countones(oh) != 1) return -1;
    for (int k = 0; k < 9; k++) if (oh[k]) return k;
    return -1;
  endfunction

  always @(posedge strb or negedge en) begin
    if (!en) cmp <= 1'b0;
    else begin
      int u;
      real top;
      u = i_unit(pg, swp);
      if (u < 0) begin
        fail($sformatf("pg %b with swp %b: not one unit on the I side", pg, swp));
        u = 0;
      end
      top = real'(b) - x_of(u, swp);
      if (chp) top = -top;
      cmp <= (top + voff > 0.0);
    end
  end

  // ---- reference: conversion j's code, from j alone ----
  // unchopped: a bit clears when b > x - voff; chopped: when b >= x + voff
  function automatic int ref_code(input int jj, input bit pmode);
    int u, r;
    bit s;
    real x;
    u = pmode ? jj % 9 : 0;
    s = pmode ? 1'(jj % 2) : 1'b0;
    x = x_of(u, s);
    if (!s) r = int'($floor(x - voff));
    else r = int'($ceil(x + voff)) - 1;
    if (r > 1023) r = 1023;
    if (r < 0) r = 0;
    return r;
  endfunction

  // reference mean in sixteenths: floor((16 sum + 9) / 18)
  function automatic int ref_mean16();
    int sum = 0;
    for (int jj = 0; jj < 18; jj++) sum += ref_code(jj, 1'b1);
    return (16 * sum + 9) / 18;
  endfunction

  // pg, swp, chp of conversion jj; jj < 0 or single mode: the reset values
  function automatic logic [10:0] ref_ctl(input int jj);
    logic [8:0] p;
    logic s;
    if (jj < 0) return {9'b000000001, 1'b0, 1'b0};
    s = 1'(jj % 2);
    p = (9'd1 << (jj % 9)) ^ {9{s}};
    return {p, s, s};
  endfunction

  // ---- monitors ----
  // bias_ok must have been high for two rising edges before smp may rise.
  int ok_edges = 0;
  always @(posedge clk or negedge bias_ok) begin
    if (!bias_ok) ok_edges <= 0;
    else if (ok_edges < 100) ok_edges <= ok_edges + 1;
  end
  always @(posedge smp) begin
    if (!bias_ok || !en) fail("smp rose with bias_ok or en low");
    else if (ok_edges < 2) fail("smp rose before bias_ok was synchronised");
  end

  realtime t_smpt_fall = 0;
  always @(negedge smpt) t_smpt_fall = $realtime;
  always @(negedge smp) begin
    if (en && bias_ok && !smpt && ($realtime - t_smpt_fall) < 200.0)
      fail($sformatf("smpt fell only %0.1f ns before smp", $realtime - t_smpt_fall));
    if (en && bias_ok && smpt) fail("smp fell while smpt was high");
  end

  // every TRACK, the precision mode's too: smp and smpt rise together, smpt falls half a
  // cycle before the end of the 8 cycles
  realtime t_smp_rise = 0;
  always @(posedge smp) begin
    t_smp_rise = $realtime;
    #1;
    if (!smpt) fail("smpt not up with smp at a TRACK start");
  end
  always @(negedge smpt) if (en && bias_ok && clk_run && $realtime - t_smp_rise != 7.5 * TCLK)
      fail($sformatf("smpt high %0.1f ns after smp rose", $realtime - t_smp_rise));
  always @(negedge smp) if (en && bias_ok && clk_run && $realtime - t_smp_rise != 8.0 * TCLK)
      fail($sformatf("smp high %0.1f ns", $realtime - t_smp_rise));

  // prst: rises with a rising clock edge, lasts half a cycle; strb: rises on a falling
  // edge, lasts half a cycle.
  realtime t_prst = 0, t_strb = 0;
  int decisions = 0;
  always @(posedge prst) begin
    t_prst = $realtime;
    if (!clk) fail("prst rose outside the first half of a bit");
  end
  always @(negedge prst) if (en && bias_ok && clk_run && ($realtime - t_prst) > TCLK / 2 + 1.0)
      fail("prst longer than half a cycle");
  always @(posedge strb) begin
    t_strb = $realtime;
    if (clk) fail("strb rose outside the last half of a bit");
    if (prst) fail("strb and prst high together");
    if (smp || smpt) fail("strb while tracking");
  end
  always @(negedge strb) if (en && bias_ok && clk_run) decisions++;
  // reset when tracking ends: in the precision mode the last strobe of a conversion ends
  // on the edge that starts the next TRACK
  always @(negedge smp) decisions = 0;

  always @(posedge done) begin
    #1;  // the last strobe ends on the same clock edge
    if (decisions != 10) fail($sformatf("done rose after %0d decisions", decisions));
  end

  // ---- the precision mode's conversions as the bench sees them ----
  bit mode_tb = 1'b0;   // prec when en rose
  int jt = -1;          // conversion, from TRACK starts since the last clear
  int nstrb = 0;        // strobes in this conversion
  int obs_n = 0;        // codes read so far
  int obs[18];          // each conversion's code, read from its strobes
  always @(posedge en) mode_tb = prec;
  always @(negedge en) begin
    jt = -1;
    obs_n = 0;
  end
  always @(negedge bias_ok) if (!done) begin
    jt = -1;
    obs_n = 0;
  end
  always @(posedge smp) begin
    jt++;
    nstrb = 0;
    #1;
    if (jt > 0 && decisions != 10)
      fail($sformatf("conversion %0d ended after %0d decisions", jt - 1, decisions));
    if (!mode_tb && jt > 0) fail("single mode: a second TRACK");
    if (jt > 17) fail("precision mode: a 19th TRACK");
    if ({pg, swp, chp} !== ref_ctl(mode_tb ? jt : -1))
      fail($sformatf("TRACK %0d: pg %b swp %b chp %b, expected %b", jt, pg, swp, chp,
                     ref_ctl(mode_tb ? jt : -1)));
  end
  // the tenth strobe: its trial has bit 0 set, and the decision gives the code
  always @(posedge strb) begin
    #1;
    nstrb++;
    if (nstrb == 10 && jt >= 0 && jt < 18) begin
      if (b[0] !== 1'b1) fail("tenth strobe without bit 0 on trial");
      obs[jt] = int'({b[9:1], ~(cmp ^ chp)});
      obs_n = jt + 1;
    end
  end
  // pg, swp, chp: the values of the current conversion at every edge, reset values
  // before the first TRACK and in single mode
  always @(posedge clk) begin
    #1;
    if (en && {pg, swp, chp} !== ref_ctl(mode_tb ? jt : -1))
      fail($sformatf("conversion %0d: pg %b swp %b chp %b, expected %b", jt, pg, swp, chp,
                     ref_ctl(mode_tb ? jt : -1)));
  end
  // no partial result: done only after the last conversion of the mode
  always @(posedge done) begin
    #1;
    if (mode_tb && (jt != 17 || obs_n != 18))
      fail($sformatf("precision done after conversion %0d, %0d codes read", jt, obs_n));
    if (!mode_tb && (jt != 0 || obs_n != 1))
      fail($sformatf("single done after conversion %0d, %0d codes read", jt, obs_n));
    if (prec_q !== mode_tb) fail("prec_q is not the mode of this enable");
    if (!mode_tb && (frac !== 4'd0 || code !== 10'(obs[0])))
      fail("single mode: code is not the conversion's, or frac not 0");
  end

  // ---- off: done two rising edges late, act falls with it, en low clears it ----
  realtime t_done = 0, t_off = 0;
  always @(posedge done) t_done = $realtime;
  always @(posedge off) begin
    t_off = $realtime;
    if (!done) fail("off rose without done");
    else if (clk_run && $realtime - t_done != 2 * TCLK)
      fail($sformatf("off rose %0.1f ns after done", $realtime - t_done));
    #1;
    if (act) fail("act still high after off rose");
  end
  always @(negedge act) begin
    #1;
    if (en && done && !(off && t_off == $realtime - 1))
      fail("act fell after done without off rising");
  end
  always @(negedge off) begin
    #1;
    if (en) fail("off fell with en high");
  end
  always @(posedge done) begin
    #1;
    if (!act) fail("act low at done");
    #(2 * TCLK);
    if (en && clk_run && (!off || act)) fail("off not up, or act not down, two edges after done");
  end

  // the analog goes off after off: in some cases the bias replica then drops
  bit bias_off = 1'b0;
  always @(posedge off) if (bias_off) begin
    #(300);
    bias_ok = 1'b0;
  end

  // code, frac and done hold until en falls
  logic [9:0] held_code;
  logic [3:0] held_frac;
  logic       holding = 1'b0;
  always @(posedge done) begin
    #1;
    held_code = code;
    held_frac = frac;
    holding   = 1'b1;
  end
  always @(negedge en) holding = 1'b0;
  always @(code or done or frac) begin
    if (holding && en && (code !== held_code || frac !== held_frac || done !== 1'b1))
      fail("code, frac or done moved before en fell");
  end

  // outputs never X or Z once en has been low once
  logic started = 1'b0;
  always @(negedge en) started = 1'b1;
  always @(clk) begin
    if (started && ($isunknown({act, smpt, smp, b, prst, strb, chp, swp, pg, off, code, frac,
                                done, prec_q})))
      fail("an output is X or Z");
  end

  // ---- helpers ----
  task automatic power_down();
    en = 1'b0;
    bias_ok = 1'b0;
    #(3 * TCLK);
    if (act || smp || smpt || b != 0 || done || code != 0 || prst || strb)
      fail("outputs not cleared with en low");
    if (off || frac != 0 || pg != 9'b000000001 || swp || chp || prec_q)
      fail("off, frac, pg, swp, chp or prec_q not at reset with en low");
  endtask

  // en rises; the bias replica answers after bias_delay.
  task automatic start(input real bias_delay);
    en = 1'b1;
    #(bias_delay);
    bias_ok = 1'b1;
  endtask

  task automatic wait_done(output bit ok);
    int n = 0;
    ok = 0;
    while (!done && n < 100) begin
      @(posedge clk);
      n++;
    end
    ok = done;
  endtask

  task automatic check_code(input real m, input string tag);
    bit ok;
    int expect_code;
    mu = m;
    expect_code = int'($floor(1024.0 * m));
    if (expect_code > 1023) expect_code = 1023;
    if (expect_code < 0) expect_code = 0;
    wait_done(ok);
    cases++;
    if (!ok) fail({tag, ": no done within 100 cycles"});
    else if (code != expect_code)
      fail($sformatf("%s: mu %0.6f gave code %0d, expected %0d", tag, m, code, expect_code));
  endtask

  task automatic conversion(input real m, input string tag);
    power_down();
    start(2100.0);
    check_code(m, tag);
    #(2 * TCLK);
  endtask

  task automatic wait_done_n(input int limit, output bit ok);
    int n = 0;
    while (!done && n < limit) begin
      @(posedge clk);
      n++;
    end
    ok = done;
  endtask

  // after a precision done: the 18 codes, the mean, and the chop's cancellation
  task automatic check_prec(input string tag);
    int m16;
    real ideal, e_mean;
    m16 = ref_mean16();
    for (int jj = 0; jj < 18; jj++)
      if (obs[jj] != ref_code(jj, 1'b1))
        fail($sformatf("%s: conversion %0d gave %0d, expected %0d", tag, jj, obs[jj],
                       ref_code(jj, 1'b1)));
    if (obs_n != 18) fail($sformatf("%s: %0d codes read", tag, obs_n));
    if (code != 10'(m16 >> 4) || frac != 4'(m16 & 15))
      fail($sformatf("%s: mu %0.6f gave %0d + %0d/16, expected %0d + %0d/16", tag, mu, code,
                     frac, m16 >> 4, m16 & 15));
    if (!prec_q) fail({tag, ": prec_q low after a precision run"});
    // first order, the offset and the group error cancel and the units average:
    // the mean is about 1024 mu + mean unit error - 0.5
    e_mean = 0.0;
    foreach (e_unit[k]) e_mean += e_unit[k] / 9.0;
    ideal = 1024.0 * mu + e_mean - 0.5;
    if (ideal > 8.0 && ideal < 1015.0 && (real'(m16) / 16.0 - ideal > 1.0 ||
                                          ideal - real'(m16) / 16.0 > 1.0))
      fail($sformatf("%s: mean %0.4f, %0.4f without the errors", tag, real'(m16) / 16.0,
                     ideal));
  endtask

  task automatic prec_conversion(input real m, input string tag);
    bit ok;
    power_down();
    prec = 1'b1;
    mu = m;
    start(2100.0);
    wait_done_n(600, ok);
    cases++;
    if (!ok) fail({tag, ": no done within 600 cycles"});
    else check_prec(tag);
    #(2 * TCLK);
  endtask

  // single mode with the errors: one unchopped conversion, group P, unit 0
  task automatic single_conversion(input real m, input string tag);
    bit ok;
    power_down();
    prec = 1'b0;
    mu = m;
    start(2100.0);
    wait_done_n(100, ok);
    cases++;
    if (!ok) fail({tag, ": no done within 100 cycles"});
    else if (code != 10'(ref_code(0, 1'b0)) || frac != 0)
      fail($sformatf("%s: code %0d + %0d/16, expected %0d", tag, code, frac, ref_code(0, 1'b0)));
    #(2 * TCLK);
  endtask

  // xorshift32 for the errors, so that every simulator draws the same cases
  int unsigned rng = 32'd20261226;
  function automatic int unsigned draw();
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return rng;
  endfunction

  task automatic no_errors();
    voff = 0.0;
    e_grp = 0.0;
    foreach (e_unit[k]) e_unit[k] = 0.0;
  endtask

  // rising edges from the release of en and bias_ok (between edges) to done
  task automatic cycles_to_done(input bit pmode, input int want, input string tag);
    int n = 0;
    power_down();
    prec = pmode;
    en = 1'b1;
    @(negedge clk);
    #(100);
    bias_ok = 1'b1;
    do begin
      @(posedge clk);
      #1;
      n++;
    end while (!done && n < 1000);
    cases++;
    if (n != want) fail($sformatf("%s: done on the %0dth edge, expected the %0dth", tag, n, want));
    if (pmode) check_prec(tag);
    #(4 * TCLK);
  endtask

  // ---- the cases ----
  initial begin
    real edges[] = '{0.0, 0.3149, 0.315, 0.4, 0.484, 0.49999, 0.5, 0.5001,
                     1.0 / 1024.0, 511.5 / 1024.0, 1023.0 / 1024.0, 1.0, 1.2, -0.1};
    int unsigned seed = 32'd20261224;
    bit ok;
    $timeformat(-9, 1, " ns", 12);
    #(0.3 * TCLK);

    // edge values of mu
    foreach (edges[i]) conversion(edges[i], $sformatf("edge %0d", i));

    // random values of mu (fixed seed, fixed count)
    for (int i = 0; i < 200; i++) begin
      real r;
      r = real'($urandom(seed) % 1000000) / 1000000.0;
      seed = seed + 32'd7919;
      conversion(0.30 + 0.2 * r, $sformatf("random %0d", i));
    end

    // en pulse shorter than a clock in the middle of the conversion: all clears at once
    power_down();
    start(1000.0);
    mu = 0.37;
    repeat (22) @(posedge clk);  // inside CONVERT
    #(100);
    en = 1'b0;
    #(1);
    if (act || smp || smpt || b != 0 || done) fail("short en pulse: outputs not cleared at once");
    #(299);
    en = 1'b1;  // the bias replica stays up through 300 ns in this model
    check_code(0.37, "after short en pulse");

    // bias_ok drop in the middle of the conversion: back to IDLE, then a whole new one
    power_down();
    start(1000.0);
    mu = 0.45;
    repeat (22) @(posedge clk);
    #(60);
    bias_ok = 1'b0;
    #(1);
    if (act || smp || b != 0 || done) fail("bias_ok drop: arrays not released at once");
    #(2 * TCLK);
    bias_ok = 1'b1;
    check_code(0.45, "after bias_ok drop");

    // bias_ok drop after done: code and done hold (the check runs in the monitor)
    #(3 * TCLK);
    bias_ok = 1'b0;
    #(2 * TCLK);
    bias_ok = 1'b1;
    #(20 * TCLK);
    cases++;
    if (!done || code != 10'd460) fail("bias_ok drop after done erased the result");
    if (smp) fail("bias_ok drop after done started a second conversion");

    // restart right after en falls: en low for 100 ns only, between clocks
    en = 1'b0;
    #(100);
    if (done || code != 0) fail("en low did not clear done and code");
    en = 1'b1;
    check_code(0.33, "restart right after en fell");

    // stopped clock in the middle of a conversion: outputs hold, en low clears them,
    // and with the clock back a new conversion completes.
    power_down();
    start(1000.0);
    mu = 0.41;
    repeat (24) @(posedge clk);
    clk_run = 1'b0;
    #(50);
    begin
      logic [9:0] bb;
      bb = b;
      #(20 * TCLK);
      if (b != bb || done) fail("stopped clock: outputs moved");
    end
    en = 1'b0;
    #(1);
    if (act || b != 0) fail("stopped clock: en low did not clear");
    #(100);
    en = 1'b1;
    clk_run = 1'b1;
    check_code(0.41, "after stopped clock");
    cases++;

    // ================= precision mode, and the new outputs in single mode =================
    // cycle counts: single mode unchanged (33), precision 33 + 17 x 28 + 7 (divider)
    no_errors();
    mu = 0.4;
    cycles_to_done(1'b0, 33, "single cycle count");
    mu = 0.4321;
    cycles_to_done(1'b1, 516, "precision cycle count");

    // edge values of mu, no errors: codes differ between conversions only through the
    // chop at integer 1024 mu
    foreach (edges[i]) prec_conversion(edges[i], $sformatf("precision edge %0d", i));

    // comparator offset alone: single mode reads floor(1024 mu - voff), the chop cancels it
    voff = 2.7;
    single_conversion(0.40017, "single, offset +2.7");
    prec_conversion(0.40017, "precision, offset +2.7");
    voff = -3.55;
    single_conversion(0.3519, "single, offset -3.55");
    prec_conversion(0.3519, "precision, offset -3.55");
    voff = 0.5;
    prec_conversion(0.5, "precision, offset +0.5 at 512");

    // offset, group and unit errors drawn at random: the codes differ from one
    // conversion to the next
    for (int i = 0; i < 40; i++) begin
      real r;
      r = real'(draw() % 1000000) / 1000000.0;
      voff = (real'(draw() % 8001) - 4000.0) / 1000.0;
      e_grp = (real'(draw() % 12001) - 6000.0) / 1000.0;
      foreach (e_unit[k]) e_unit[k] = (real'(draw() % 6001) - 3000.0) / 1000.0;
      if (i % 4 == 0) single_conversion(0.30 + 0.2 * r, $sformatf("single random %0d", i));
      prec_conversion(0.30 + 0.2 * r, $sformatf("precision random %0d", i));
    end
    // at the ends of the range the codes clamp
    e_grp = 5.0;
    voff = 1.5;
    prec_conversion(0.001, "precision near 0, clamped");
    prec_conversion(0.999, "precision near 1023, clamped");

    // prec moves while en is high: no effect until the next enable
    voff = 1.2;
    e_grp = -2.25;
    mu = 0.4411;
    power_down();
    prec = 1'b0;
    start(1000.0);
    repeat (6) @(posedge clk);
    prec = 1'b1;  // taken on the next enable only
    wait_done_n(100, ok);
    cases++;
    if (!ok || frac != 0 || code != 10'(ref_code(0, 1'b0)) || prec_q)
      fail("prec raised with en high changed this enable");
    repeat (4) @(posedge clk);
    en = 1'b0;  // next enable: precision, and prec falls mid-way
    #(100);
    en = 1'b1;
    repeat (40) @(posedge clk);
    prec = 1'b0;
    wait_done_n(600, ok);
    cases++;
    if (!ok) fail("prec fallen with en high: no precision done");
    else check_prec("prec fallen with en high");
    // prec moves while en is high and bias_ok still low: taken when en rose
    power_down();
    prec = 1'b1;
    en = 1'b1;
    repeat (3) @(posedge clk);
    #(100);
    prec = 1'b0;
    repeat (3) @(posedge clk);
    bias_ok = 1'b1;
    wait_done_n(600, ok);
    cases++;
    if (!ok) fail("prec fallen before bias_ok: no precision done");
    else check_prec("prec fallen before bias_ok");

    // en falls for 300 ns in conversion 7: everything clears, the next enable starts at 0
    power_down();
    prec = 1'b1;
    mu = 0.3777;
    start(1000.0);
    while (jt < 7) @(posedge clk);
    repeat (13) @(posedge clk);
    #(100);
    en = 1'b0;
    #(1);
    if (act || smp || smpt || b != 0 || done || off || pg != 9'b000000001 || swp || chp)
      fail("en low in conversion 7: outputs not cleared at once");
    #(299);
    en = 1'b1;
    wait_done_n(600, ok);
    cases++;
    if (!ok) fail("en low in conversion 7: no done after the restart");
    else check_prec("after en low in conversion 7");

    // bias_ok drops in conversion 11: back to IDLE, sum and j cleared, restart from 0;
    // the mode is kept although the pin moved
    power_down();
    prec = 1'b1;
    mu = 0.4590;
    start(1000.0);
    while (jt < 11) @(posedge clk);
    repeat (17) @(posedge clk);
    #(60);
    bias_ok = 1'b0;
    prec = 1'b0;
    #(1);
    if (act || smp || b != 0 || done || pg != 9'b000000001 || swp || chp || !prec_q)
      fail("bias_ok drop in conversion 11: not back to IDLE, or the mode lost");
    #(3 * TCLK);
    bias_ok = 1'b1;
    wait_done_n(600, ok);
    cases++;
    if (!ok) fail("bias_ok drop in conversion 11: no done after the restart");
    else check_prec("after a bias_ok drop in conversion 11");

    // bias_ok drops in conversion 17 and in the divider: no partial result
    for (int i = 0; i < 2; i++) begin
      power_down();
      prec = 1'b1;
      mu = 0.3333;
      start(1000.0);
      while (jt < 17) @(posedge clk);
      repeat (i == 0 ? 15 : 30) @(posedge clk);  // conversion 17, then the divider
      #(60);
      if (done || (i == 0 ? nstrb >= 10 : nstrb != 10 || smp))
        fail($sformatf("bias_ok drop late in the run: not where meant (%0d strobes)", nstrb));
      bias_ok = 1'b0;
      #(2 * TCLK);
      cases++;
      if (done || code != 0 || frac != 0) fail("bias_ok drop late in the run: a result");
      bias_ok = 1'b1;
      wait_done_n(600, ok);
      if (!ok) fail("bias_ok drop late in the run: no done after the restart");
      else check_prec("after a bias_ok drop late in the run");
    end

    // analog off: bias_ok falls 300 ns after off; done, code and frac hold (monitors)
    bias_off = 1'b1;
    prec_conversion(0.4242, "precision, bias falls after off");
    #(30 * TCLK);
    cases++;
    if (!done || !off || act || smp || code != 10'(ref_mean16() >> 4) ||
        frac != 4'(ref_mean16() & 15))
      fail("precision: the result or off moved after bias_ok fell");
    single_conversion(0.4242, "single, bias falls after off");
    #(30 * TCLK);
    cases++;
    if (!done || !off || act || smp || code != 10'(ref_code(0, 1'b0)) || frac != 0)
      fail("single: the result or off moved after bias_ok fell");
    bias_off = 1'b0;

    // restart: en low for 100 ns right after a precision done, then a new run
    e_grp = 0.8;
    prec_conversion(0.3911, "precision before a restart");
    en = 1'b0;
    #(100);
    if (done || off || code != 0 || frac != 0) fail("en low did not clear done, off, code, frac");
    mu = 0.4702;
    en = 1'b1;
    wait_done_n(600, ok);
    cases++;
    if (!ok) fail("precision restart: no done");
    else check_prec("precision restart right after en fell");

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that never ends is a failure too
  initial begin
    #(500_000_000);
    $display("FAIL: bench time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
