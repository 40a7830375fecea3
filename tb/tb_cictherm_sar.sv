// tb_cictherm_sar: self-checking bench of the SAR logic around a model of the analog
`timescale 1ns / 1ps

module tb_cictherm_sar;
  localparam real TCLK = 500.0;  // 2 MHz

  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic en = 1'b0;
  logic bias_ok = 1'b0;
  logic cmp = 1'b0;
  wire act, smpt, smp, prst, strb, done;
  wire [9:0] b, code;

  cictherm_sar dut (
      .clk(clk), .en(en), .bias_ok(bias_ok), .cmp(cmp),
      .act(act), .smpt(smpt), .smp(smp), .b(b), .prst(prst), .strb(strb),
      .code(code), .done(done)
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
  real mu = 0.4;
  always @(posedge strb or negedge en) begin
    if (!en) cmp <= 1'b0;
    else cmp <= (real'(b) > 1024.0 * mu);
  end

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
  always @(posedge smp) decisions = 0;

  always @(posedge done) begin
    #1;  // the last strobe ends on the same clock edge
    if (decisions != 10) fail($sformatf("done rose after %0d decisions", decisions));
  end

  // code and done hold until en falls
  logic [9:0] held_code;
  logic       holding = 1'b0;
  always @(posedge done) begin
    #1;
    held_code = code;
    holding   = 1'b1;
  end
  always @(negedge en) holding = 1'b0;
  always @(code or done) begin
    if (holding && en && (code !== held_code || done !== 1'b1))
      fail("code or done moved before en fell");
  end

  // outputs never X or Z once en has been low once
  logic started = 1'b0;
  always @(negedge en) started = 1'b1;
  always @(clk) begin
    if (started && ($isunknown({act, smpt, smp, b, prst, strb, code, done})))
      fail("an output is X or Z");
  end

  // ---- helpers ----
  task automatic power_down();
    en = 1'b0;
    bias_ok = 1'b0;
    #(3 * TCLK);
    if (act || smp || smpt || b != 0 || done || code != 0 || prst || strb)
      fail("outputs not cleared with en low");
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

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that never ends is a failure too
  initial begin
    #(50_000_000);
    $display("FAIL: bench time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
