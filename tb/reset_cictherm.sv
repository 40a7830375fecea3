// reset_cictherm: Icarus reset test of the SAR logic and the trim logic
`timescale 1ns / 1ps

module reset_cictherm;
  reg clk;      // X until driven
  reg en;
  reg bias_ok;
  reg cmp;
  reg prec;
  reg rst_n;
  reg [15:0] trim_gain;     // both pairs
  reg [15:0] trim_offset;
  wire act, smpt, smp, prst, strb, chp, swp, off, done, prec_q;
  wire [9:0] b, code;
  wire [8:0] pg;
  wire [3:0] frac;
  wire [11:0] temp;
  wire temp_valid;

  cictherm_sar sar (
      .clk(clk), .en(en), .bias_ok(bias_ok), .cmp(cmp), .prec(prec),
      .act(act), .smpt(smpt), .smp(smp), .b(b), .prst(prst), .strb(strb),
      .chp(chp), .swp(swp), .pg(pg), .off(off),
      .code(code), .frac(frac), .done(done), .prec_q(prec_q)
  );

  // wired as in the system: the SAR's done, code, frac and mode
  cictherm_trim trim (
      .clk(clk), .rst_n(rst_n), .done(done), .prec(prec_q), .code(code), .frac(frac),
      .trim_gain_s(trim_gain), .trim_offset_s(trim_offset),
      .trim_gain_p(trim_gain + 16'd8), .trim_offset_p(trim_offset + 16'd61),
      .temp(temp), .temp_valid(temp_valid)
  );

  wire [42:0] sar_outs = {act, smpt, smp, b, prst, strb, chp, swp, pg, off, code, frac, done,
                          prec_q};
  wire [12:0] trim_outs = {temp, temp_valid};
  integer unknown = 0;
  integer checks = 0;

  task count(input [8*48-1:0] tag, input check_sar, input check_trim);
    integer i, n;
    begin
      n = 0;
      if (check_sar)
        for (i = 0; i < 43; i = i + 1)
          if (sar_outs[i] === 1'bx || sar_outs[i] === 1'bz) n = n + 1;
      if (check_trim)
        for (i = 0; i < 13; i = i + 1)
          if (trim_outs[i] === 1'bx || trim_outs[i] === 1'bz) n = n + 1;
      if (n > 0) $display("unknown after %0s: %0d output bits (sar %b, trim %b)", tag, n,
                          sar_outs, trim_outs);
      unknown = unknown + n;
      checks = checks + 1;
    end
  endtask

  // comparator model: decides on the applied trial code, sense inverted under chop
  reg model_on;
  always @(posedge strb) if (model_on) cmp <= (b > 10'd397) ^ chp;

  initial begin
    model_on = 1'b0;
    // 1. everything unknown, clock stopped at X: en and rst_n fall for 100 ns, less than
    //    a clock
    #50;
    en = 1'b0;
    rst_n = 1'b0;
    #100;
    count("en and rst_n low, clock unknown", 1, 1);
    rst_n = 1'b1;
    #100;
    count("rst_n back high, clock unknown", 1, 1);
    // 2. inputs other than en and rst_n still unknown (prec and the trim words too), clock
    //    running
    clk = 1'b0;
    repeat (6) #250 clk = ~clk;
    count("en low, clock running", 1, 1);
    // 3. en high but bias_ok low (the bias is not up): still held
    bias_ok = 1'b0;
    cmp = 1'b0;
    prec = 1'b0;
    en = 1'b1;
    repeat (8) #250 clk = ~clk;
    count("en high, bias_ok low", 1, 1);
    // 4. a full conversion with cmp unknown must not leave X once en falls; the trim
    //    takes the unknown code, and rst_n low for 100 ns clears it; then the same in the
    //    precision mode
    bias_ok = 1'b1;
    cmp = 1'bx;
    repeat (80) #250 clk = ~clk;
    en = 1'b0;
    #10;
    count("en low after a run with unknown cmp", 1, 0);
    prec = 1'b1;
    en = 1'b1;
    repeat (1100) #250 clk = ~clk;
    en = 1'b0;
    #10;
    count("en low after a precision run with unknown cmp", 1, 0);
    prec = 1'b0;
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
    count("rst_n pulse after that run", 1, 1);
    repeat (4) #250 clk = ~clk;
    count("clock running after the rst_n pulse", 1, 1);
    // 5. a conversion with known cmp and words: done, temp and temp_valid known, and
    //    temp held once en falls
    trim_gain = 16'd12536;
    trim_offset = -16'sd17711;
    cmp = 1'b0;
    model_on = 1'b1;
    en = 1'b1;
    repeat (80) #250 clk = ~clk;
    count("done with known cmp and words", 1, 1);
    en = 1'b0;
    repeat (4) #250 clk = ~clk;
    count("en low after done", 1, 1);
    // 5b. the same in the precision mode; bias_ok falls after off
    prec = 1'b1;
    en = 1'b1;
    repeat (1060) #250 clk = ~clk;
    count("precision done with known cmp and words", 1, 1);
    bias_ok = 1'b0;
    repeat (4) #250 clk = ~clk;
    count("precision, bias_ok low after off", 1, 1);
    en = 1'b0;
    repeat (4) #250 clk = ~clk;
    count("en low after precision done", 1, 1);
    bias_ok = 1'b1;
    // 5c. prec unknown while en is high after a known take
    en = 1'b1;
    repeat (8) #250 clk = ~clk;
    prec = 1'bx;
    repeat (1060) #250 clk = ~clk;
    count("precision done, prec unknown after the take", 1, 1);
    en = 1'b0;
    repeat (4) #250 clk = ~clk;
    prec = 1'b0;
    // 6. clock stopped in the middle of a conversion, words unknown again: en and rst_n
    //    low for 100 ns
    trim_gain = 16'bx;
    trim_offset = 16'bx;
    en = 1'b1;
    repeat (40) #250 clk = ~clk;
    #100;
    en = 1'b0;
    rst_n = 1'b0;
    #100;
    en = 1'b1;
    rst_n = 1'b1;
    count("short en and rst_n, clock stopped", 1, 1);
    #1000;
    count("clock still stopped", 1, 1);
    // 7. the same in the precision mode, stopped in conversion 5
    prec = 1'b1;
    en = 1'b0;
    #100;
    en = 1'b1;
    repeat (300) #250 clk = ~clk;
    #100;
    en = 1'b0;
    rst_n = 1'b0;
    #100;
    en = 1'b1;
    rst_n = 1'b1;
    count("precision: short en and rst_n, clock stopped", 1, 1);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
