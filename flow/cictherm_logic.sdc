# cictherm_logic: constraints of the SAR and the trim (ns, pF)
current_design cictherm_logic

# 2 MHz clock; setup: jitter and margin, hold: margin (same edge)
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load (10 fF: a switch driver's input and wire)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# en, bias_ok: asynchronous clears
# A two-flop synchroniser starts the sequencer; every other flop holds its cleared
# value at release, so no edge relation; the clear must reach all flops in 25 ns.
set async_in [get_ports {en bias_ok}]
set_max_delay 25 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# cmp: SR latch, strobed at the falling edge of the bit's last cycle
# Valid 150 ns after that edge (comp bench: 56 ns at ss_cold, 1.14 V); held
# until the next strobe, so it never moves before that falling edge.
set_input_delay -clock clk -clock_fall -max 150 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# SoC side: reset release, mode pin and trim words from clk registers
set soc_in [get_ports {rst_n prec trim_gain_s[*] trim_offset_s[*] trim_gain_p[*] trim_offset_p[*]}]
set_input_delay -clock clk -max 100 $soc_in
set_input_delay -clock clk -min 0 $soc_in

# SoC side: code, frac, done, temp, temp_valid into clk registers
set soc_out [get_ports {code[*] frac[*] done temp[*] temp_valid}]
set_output_delay -clock clk -max 100 $soc_out
set_output_delay -clock clk -min 0 $soc_out

# analog side, rising edge: array drivers, front-end switches and off within 50 ns
set ana_out [get_ports {act smp b[*] chp swp pg[*] off}]
set_output_delay -clock clk -max 450 $ana_out
set_output_delay -clock clk -min 0 $ana_out

# analog side, half-cycle: smpt, prst, strb within 50 ns of either edge
set half_out [get_ports {smpt prst strb}]
set_output_delay -clock clk -max 200 $half_out
set_output_delay -clock clk -min 0 $half_out
set_output_delay -clock clk -clock_fall -max 200 -add_delay $half_out
set_output_delay -clock clk -clock_fall -min 0 -add_delay $half_out
