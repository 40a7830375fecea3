// cictherm_logic, RTL or routed netlist: seeded random inputs, outputs after each edge
`timescale 1ns / 10ps
module gate_tb;
  logic clk = 0, en = 1, bias_ok = 1, cmp = 0, prec = 0, rst_n = 1;
  logic [15:0] trim_gain_s = 0, trim_offset_s = 0, trim_gain_p = 0, trim_offset_p = 0;
  wire act, smpt, smp, prst, strb, chp, swp, off, done, temp_valid;
  wire [9:0] b, code;
  wire [8:0] pg;
  wire [3:0] frac;
  wire [11:0] temp;
  integer f, i, seed = 7;
  integer en_rate, ok_rate;

  cictherm_logic dut (.*);

  always #250 clk = ~clk;

  initial begin
    f = $fopen(`OUT, "w");
    #10 {en, bias_ok, rst_n} = 3'b000;
    #110 rst_n = 1;
    for (i = 0; i < 200000; i = i + 1) begin
      @(clk);
      // outputs settled
      #100 $fdisplay(f, "%b %b %b %b %b %b %b %b %b %b %b %b %b %b %b", act, smpt, smp, b, prst,
                     strb, chp, swp, pg, off, code, frac, done, temp, temp_valid);
      // inputs move between edges; every other 4000 half cycles en and bias_ok stay up
      // long enough for the precision mode's 516 cycles
      #50;
      en_rate = (i / 4000) % 2 ? 2000 : 67;
      ok_rate = (i / 4000) % 2 ? 20000 : 61;
      if ($random(seed) % en_rate == 0) en = ~en;
      if ($random(seed) % ok_rate == 0) bias_ok = ~bias_ok;
      else if (!bias_ok && $random(seed) % 5 == 0) bias_ok = 1;
      if (clk) cmp = $random(seed);
      if ($random(seed) % 500 == 0) prec = ~prec;
      // trim words near a real trim: about 0.7 C/code, -300 C
      if ($random(seed) % 40 == 0) begin
        trim_gain_s   = 16'(11000 + ($random(seed) & 4095));
        trim_offset_s = 16'(-21000 + ($random(seed) & 8191));
        trim_gain_p   = 16'(11000 + ($random(seed) & 4095));
        trim_offset_p = 16'(-21000 + ($random(seed) & 8191));
      end
      if ($random(seed) % 3000 == 0) rst_n = 0;
      else if (!rst_n) rst_n = 1;
    end
    $fclose(f);
    $finish;
  end
endmodule
