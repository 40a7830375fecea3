// reset_cictherm_sar: Icarus reset test of the SAR logic
`timescale 1ns / 1ps

module reset_cictherm_sar;
  reg clk;      // X until driven
  reg en;
  reg bias_ok;
  reg cmp;
  wire act, smpt, smp, prst, strb, done;
  wire [9:0] b, code;

  cictherm_sar dut (
      .clk(clk), .en(en), .bias_ok(bias_ok), .cmp(cmp),
      .act(act), .smpt(smpt), .smp(smp), .b(b), .prst(prst), .strb(strb),
      .code(code), .done(done)
  );

  wire [25:0] outs = {act, smpt, smp, b, prst, strb, code, done};
  integer unknown = 0;
  integer checks = 0;

  task count(input [8*32-1:0] tag);
    integer i, n;
    begin
      n = 0;
      for (i = 0; i < 26; i = i + 1)
        if (outs[i] === 1'bx || outs[i] === 1'bz) n = n + 1;
      if (n > 0) $display("unknown after %0s: %0d output bits (%b)", tag, n, outs);
      unknown = unknown + n;
      checks = checks + 1;
    end
  endtask

  initial begin
    // 1. everything unknown, clock stopped at X: en falls for 100 ns, less than a clock
    #50;
    en = 1'b0;
    #100;
    count("en low, clock unknown");
    // 2. inputs other than en still unknown, clock running
    clk = 1'b0;
    repeat (6) #250 clk = ~clk;
    count("en low, clock running");
    // 3. en high but bias_ok low (the bias is not up): still held
    bias_ok = 1'b0;
    cmp = 1'b0;
    en = 1'b1;
    repeat (8) #250 clk = ~clk;
    count("en high, bias_ok low");
    // 4. a full conversion with cmp unknown at first must not leave X once en falls
    bias_ok = 1'b1;
    cmp = 1'bx;
    repeat (80) #250 clk = ~clk;
    en = 1'b0;
    #10;
    count("en low after a run with unknown cmp");
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
