// tb_cictherm_trim: self-checking bench of the trim logic against a real-valued reference
`timescale 1ns / 1ps

module tb_cictherm_trim;
  localparam real TCLK = 500.0;  // 2 MHz

  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n = 1'b1;
  logic done = 1'b0;
  logic prec = 1'b0;
  logic [9:0] code = '0;
  logic [3:0] frac = '0;
  logic [15:0] gain = '0;             // the single mode's pair
  logic signed [15:0] offset = '0;
  logic [15:0] gain_p = '0;           // the precision mode's pair
  logic signed [15:0] offset_p = '0;
  wire signed [11:0] temp;
  wire temp_valid;

  cictherm_trim dut (
      .clk(clk), .rst_n(rst_n), .done(done), .prec(prec), .code(code), .frac(frac),
      .trim_gain_s(gain), .trim_offset_s(offset),
      .trim_gain_p(gain_p), .trim_offset_p(offset_p),
      .temp(temp), .temp_valid(temp_valid)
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

  // ---- reference: real-valued gain*(code + frac/16) + offset, in 1/16 C, half up,
  // saturated ----
  function automatic int ref_temp(input int c, input int g, input int o, input int f = 0);
    real x;
    int t;
    x = real'(g) / 16384.0 * (real'(c) + real'(f) / 16.0) + real'(o) / 64.0;
    t = int'($floor(16.0 * x + 0.5));
    if (t > 2047) t = 2047;
    if (t < -2048) t = -2048;
    return t;
  endfunction

  // ---- cycle model of the register: temp loads on the first edge that sees done,
  // temp_valid follows on the edge after and drops on the first edge without done ----
  int exp_temp = 0;
  bit exp_valid = 1'b0;
  bit done_seen = 1'b0;  // done at the previous edge
  bit checking = 1'b0;   // set once the first reset has been applied

  always @(negedge rst_n) begin
    exp_temp = 0;
    exp_valid = 1'b0;
    done_seen = 1'b0;
    checking = 1'b1;
    #1;
    if (temp !== 12'sd0 || temp_valid !== 1'b0) fail("rst_n low did not clear at once");
  end

  always @(posedge clk) begin
    if (rst_n) begin
      if (done && !done_seen)
        exp_temp = prec ? ref_temp(int'(code), int'(gain_p), int'(offset_p), int'(frac))
                        : ref_temp(int'(code), int'(gain), int'(offset), int'(frac));
      exp_valid = done && done_seen;
      done_seen = done;
    end
    #1;
    if (checking) begin
      if ($isunknown({temp, temp_valid})) fail("temp or temp_valid is X or Z");
      else if (int'(temp) != exp_temp)
        fail($sformatf("temp %0d, expected %0d (code %0d frac %0d prec %b)",
                       temp, exp_temp, code, frac, prec));
      if (temp_valid !== exp_valid)
        fail($sformatf("temp_valid %b, expected %b", temp_valid, exp_valid));
    end
  end

  // ---- helpers ----
  // one result as the SAR gives it: code, frac and done change together just after an
  // edge, prec (the SAR's prec_q) is set since en rose; the mode's pair holds g and o,
  // the other pair their complements
  task automatic result_m(input int c, input int f, input bit p, input int g, input int o,
                          input string tag);
    int want;
    want = ref_temp(c, g, o, f);
    prec = p;
    {gain, offset, gain_p, offset_p} = p ? {~16'(g), ~16'(o), 16'(g), 16'(o)}
                                         : {16'(g), 16'(o), ~16'(g), ~16'(o)};
    @(posedge clk);
    #(0.1 * TCLK);
    code = 10'(c);
    frac = 4'(f);
    done = 1'b1;
    @(posedge clk);
    #2;
    cases++;
    if (int'(temp) != want || temp_valid)
      fail($sformatf("%s: code %0d + %0d/16 prec %b gain %0d offset %0d gave %0d/%b, expected %0d/0",
                     tag, c, f, p, g, o, temp, temp_valid, want));
    @(posedge clk);
    #2;
    if (!temp_valid || int'(temp) != want) fail({tag, ": temp_valid not set on the next edge"});
    // en falls between edges: done, code, frac and prec clear, the words may change
    #(0.3 * TCLK);
    done = 1'b0;
    code = '0;
    frac = '0;
    prec = 1'b0;
    {gain, offset, gain_p, offset_p} = ~{gain, offset, gain_p, offset_p};
    @(posedge clk);
    #2;
    if (temp_valid) fail({tag, ": temp_valid still high after done fell"});
    if (int'(temp) != want) fail({tag, ": temp not held after done fell"});
  endtask

  // single mode: frac 0, the single pair
  task automatic result(input int c, input int g, input int o, input string tag);
    result_m(c, 0, 1'b0, g, o, tag);
  endtask

  // xorshift32, so that every simulator draws the same cases
  int unsigned rng = 32'd20261225;
  function automatic int unsigned draw();
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return rng;
  endfunction

  // ---- the SAR and the trim together, as in the system ----
  logic en = 1'b0, bias_ok = 1'b0, cmp = 1'b0, sprec = 1'b0;
  wire act, smpt, smp, prst, strb, schp, sswp, soff, sdone, sprec_q;
  wire [9:0] b, scode;
  wire [8:0] spg;
  wire [3:0] sfrac;
  wire signed [11:0] stemp;
  wire stemp_valid;
  real mu = 0.4;
  real e_grp = 0.0;  // npn groups: P as the I side reads e_grp LSB high, Q as low

  cictherm_sar sar (
      .clk(clk), .en(en), .bias_ok(bias_ok), .cmp(cmp), .prec(sprec),
      .act(act), .smpt(smpt), .smp(smp), .b(b), .prst(prst), .strb(strb),
      .chp(schp), .swp(sswp), .pg(spg), .off(soff),
      .code(scode), .frac(sfrac), .done(sdone), .prec_q(sprec_q)
  );
  cictherm_trim sys_trim (
      .clk(clk), .rst_n(rst_n), .done(sdone), .prec(sprec_q), .code(scode), .frac(sfrac),
      .trim_gain_s(16'd12536), .trim_offset_s(-16'sd17711),
      .trim_gain_p(16'd12544), .trim_offset_p(-16'sd17650),
      .temp(stemp), .temp_valid(stemp_valid)
  );
  // top plate b - x LSB, complemented under chop
  always @(posedge strb or negedge en) begin
    if (!en) cmp <= 1'b0;
    else cmp <= ((schp ? -1.0 : 1.0) * (real'(b) - 1024.0 * mu - (sswp ? -e_grp : e_grp)) > 0.0);
  end

  // mode p taken when en rises; the pin moves to pin_late once the SAR has taken it
  int fracs_seen = 0;
  task automatic system_conversion(input real m, input bit p = 1'b0, input bit pin_late = p);
    int want_code, want, want16, sum;
    int n = 0;
    mu = m;
    sum = 0;
    for (int jj = 0; jj < 18; jj++)
      sum += (jj % 2 == 0) ? int'($floor(1024.0 * m + e_grp))
                           : int'($ceil(1024.0 * m - e_grp)) - 1;
    want16 = p ? (16 * sum + 9) / 18 : 16 * int'($floor(1024.0 * m + e_grp));
    want_code = want16 / 16;
    want = p ? ref_temp(want_code, 12544, -17650, want16 % 16)
             : ref_temp(want_code, 12536, -17711);
    en = 1'b0;
    bias_ok = 1'b0;
    sprec = p;
    #(3 * TCLK);
    en = 1'b1;
    #(1000.0);
    bias_ok = 1'b1;
    repeat (4) @(posedge clk);
    sprec = pin_late;
    while (!stemp_valid && n < 600) begin
      @(posedge clk);
      n++;
    end
    #2;
    cases++;
    if (sfrac != 0) fracs_seen++;
    if (!stemp_valid) fail($sformatf("system mu %0.4f: no temp_valid within 600 cycles", m));
    else if (int'({scode, sfrac}) != want16 || int'(stemp) != want)
      fail($sformatf("system mu %0.4f prec %b: code %0d + %0d/16 temp %0d, expected %0d + %0d/16 and %0d",
                     m, p, scode, sfrac, stemp, want16 / 16, want16 % 16, want));
    // held through en low, until the next conversion
    en = 1'b0;
    #(4 * TCLK);
    if (stemp_valid || int'(stemp) != want) fail("system: temp not held or still valid after en fell");
  endtask

  // ---- the cases ----
  int codes[] = '{0, 1, 2, 511, 512, 1022, 1023};
  int gains[] = '{0, 1, 512, 12536, 16383, 16384, 32768, 65535};
  int offs[] = '{-32768, -32767, -17711, -8195, -8194, -2, -1, 0, 1, 2, 8190, 8191, 32767};
  initial begin
    $timeformat(-9, 1, " ns", 12);
    #(0.3 * TCLK);
    rst_n = 1'b0;
    #(2 * TCLK);
    rst_n = 1'b1;

    // edge codes, gain words and offsets of both signs: every combination
    foreach (codes[i])
      foreach (gains[j])
        foreach (offs[k]) result(codes[i], gains[j], offs[k], "edge");

    // ties and the ends of the range, each worked by hand (1/16 C)
    result(0, 0, 8189, "2047.25 rounds to 2047");
    result(0, 0, 8190, "2047.5 rounds up to 2048, saturates at 2047");
    result(0, 0, -8192, "-2048 exactly");
    result(0, 0, -8194, "-2048.5 rounds up to -2048");
    result(0, 0, -8195, "-2048.75 saturates at -2048");
    result(1, 512, 0, "+0.5 rounds up to 1");
    result(1, 512, -4, "-0.5 rounds up to 0");
    result(3, 512, -8, "-0.5 from a product rounds up to 0");
    result(1, 1536, -8, "-0.5 rounds up to 0, second tie");
    result(1023, 65535, -32768, "largest product and most negative offset");
    result(1023, 65535, 32767, "largest sum saturates at 2047");

    // random words and codes over the whole range (fixed seed, fixed count)
    for (int i = 0; i < 1500; i++) begin
      int c, g, o;
      c = int'(draw() % 1024);
      g = int'(draw() % 65536);
      o = int'(draw() % 65536) - 32768;
      result(c, g, o, $sformatf("random %0d", i));
    end
    // random words near a sensor's trim: 0.6 to 0.9 C a code, -320 to -200 C
    for (int i = 0; i < 1500; i++) begin
      int c, g, o;
      c = 250 + int'(draw() % 300);
      g = 9830 + int'(draw() % 4916);
      o = -20480 + int'(draw() % 7681);
      result(c, g, o, $sformatf("random trim %0d", i));
    end

    // temp held until the next done: words and code move while done is low
    result(400, 12536, -17711, "before the hold");
    begin
      int held;
      held = int'(temp);
      repeat (20) begin
        @(negedge clk);
        code = 10'(draw());
        gain = 16'(draw());
        offset = 16'(draw());
      end
      @(posedge clk);
      #2;
      cases++;
      if (int'(temp) != held || temp_valid) fail("temp moved or became valid without done");
    end

    // words moving while done is high: temp stays from done's rising edge
    gain = 16'd12536;
    offset = -16'sd17711;
    @(posedge clk);
    #(0.1 * TCLK);
    code = 10'd420;
    done = 1'b1;
    repeat (3) @(posedge clk);
    #(0.1 * TCLK);
    gain = 16'd20000;
    offset = 16'sd100;
    code = 10'd10;
    repeat (5) @(posedge clk);
    #2;
    cases++;
    if (int'(temp) != ref_temp(420, 12536, -17711) || !temp_valid)
      fail("temp followed the words while done was high");

    // rst_n low between edges clears at once (checked in its monitor); done still high
    // when rst_n rises loads on the next edge
    #(0.2 * TCLK);
    rst_n = 1'b0;
    #(0.3 * TCLK);
    rst_n = 1'b1;
    cases++;
    repeat (3) @(posedge clk);
    done = 1'b0;

    // stopped clock: done rises with no clock, nothing loads until the clock is back
    @(posedge clk);
    #(0.1 * TCLK);
    clk_run = 1'b0;
    gain = 16'd16384;
    offset = 16'sd64;
    code = 10'd30;
    done = 1'b1;
    #(20 * TCLK);
    cases++;
    if (temp_valid || int'(temp) == ref_temp(30, 16384, 64)) fail("stopped clock: temp loaded");
    clk_run = 1'b1;
    repeat (3) @(posedge clk);
    #2;
    if (!temp_valid || int'(temp) != ref_temp(30, 16384, 64))
      fail("stopped clock: temp not loaded once the clock was back");
    done = 1'b0;
    code = '0;

    // a done pulse between two edges is not seen
    @(posedge clk);
    #(0.1 * TCLK);
    code = 10'd700;
    done = 1'b1;
    #(0.5 * TCLK);
    done = 1'b0;
    code = '0;
    repeat (2) @(posedge clk);
    #2;
    cases++;
    if (int'(temp) != ref_temp(30, 16384, 64)) fail("a done pulse between edges loaded temp");

    // ---- precision mode: fractional codes, the second pair ----
    foreach (codes[i])
      foreach (gains[j])
        foreach (offs[k]) begin
          int f;
          f = (i + j + k) % 4 == 0 ? 0 : (i + j + k) % 4 == 1 ? 1 : (i + j + k) % 4 == 2 ? 8 : 15;
          result_m(codes[i], f, 1'b1, gains[j], offs[k], "precision edge");
        end
    // ties and the ends of the range with a fraction, each worked by hand (1/16 C)
    result_m(0, 1, 1'b1, 8192, 0, "a sixteenth at 0.5 C a code: +0.5 rounds up to 1");
    result_m(0, 1, 1'b1, 8192, -1, "+0.25 rounds to 0");
    result_m(0, 1, 1'b1, 8192, -4, "-0.5 rounds up to 0");
    result_m(0, 3, 1'b1, 8192, -8, "1.5 - 2 = -0.5 rounds up to 0");
    result_m(0, 15, 1'b1, 8192, -12, "7.5 - 3 = 4.5 rounds up to 5");
    result_m(1, 8, 1'b1, 1, 0, "1.5 x 2^-14 C rounds to 0");
    result_m(400, 8, 1'b1, 16384, -25600, "400.5 - 400 = 0.5 C is 8");
    result_m(1023, 15, 1'b1, 65535, 32767, "largest sum saturates at 2047");
    result_m(1023, 15, 1'b1, 65535, -32768, "largest product and most negative offset");
    result_m(0, 15, 1'b1, 0, -32768, "gain 0: offset only, saturates at -2048");
    // the same code and words in both modes: the mode picks the pair
    result_m(397, 0, 1'b0, 12537, -17724, "single pair");
    result_m(397, 0, 1'b1, 12537, -17724, "precision pair");

    // random words, codes and fractions over the whole range (fixed seed, fixed count)
    for (int i = 0; i < 1500; i++) begin
      int c, f, g, o;
      c = int'(draw() % 1024);
      f = int'(draw() % 16);
      g = int'(draw() % 65536);
      o = int'(draw() % 65536) - 32768;
      result_m(c, f, 1'b1, g, o, $sformatf("precision random %0d", i));
    end
    // random near a sensor's trim, the mode drawn too
    for (int i = 0; i < 1500; i++) begin
      int c, f, g, o;
      bit p;
      p = 1'(draw() % 2);
      c = 250 + int'(draw() % 300);
      f = p ? int'(draw() % 16) : 0;
      g = 9830 + int'(draw() % 4916);
      o = -20480 + int'(draw() % 7681);
      result_m(c, f, p, g, o, $sformatf("random trim, mode %b, %0d", p, i));
    end

    // the SAR's done, code and frac into the trim, in both modes
    system_conversion(0.3878);
    system_conversion(0.3149);
    system_conversion(0.4620);
    system_conversion(0.0);
    system_conversion(0.99999);
    e_grp = 0.55;
    system_conversion(0.3878, 1'b1);
    system_conversion(0.42071, 1'b1);
    system_conversion(0.4620, 1'b0);
    // the pin moves after the SAR took it: the trim keeps the mode of the codes
    system_conversion(0.40133, 1'b1, 1'b0);
    system_conversion(0.40133, 1'b0, 1'b1);
    if (fracs_seen == 0) fail("system: no precision run gave a fraction");

    $display("trim_cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that never ends is a failure too
  initial begin
    #(100_000_000);
    $display("FAIL: bench time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
