cictherm conv: one whole conversion, every analog block as transistors, logic in d_cosim
* Rows: t_valid (conv.t_valid_us), no_early_sample (conv.bias_lead_us), i_conv
* (conv.i_avg_ua); review tests R2 (vcm_err_uv), R3 (hold_ns). The deck runs the
* transient and writes the waveforms that benches/conv_post.py reads; the post script
* prints every figure, and t_valid_us and i_avg_ua only for a completed conversion whose
* code lies within 4 LSB of mu from this run's own VBH and VBL at hold.
* Supply at its value from t = 0, the circuit starting from the all-zero state (uic): a
* defined start state. An operating point in power-down stalled in the kit's HBT
* self-heating network at ss_cold -40 C and at tt 0 C (NaN in its temperature limiting).
* The circuit settles into power-down long before en rises at 1 us; clock 2 MHz.
* dvstep (V) steps VDDA 10 us after en, over 1 us (0 here; the step bench sets it).
.param dvstep=0
.include circuits/cictherm.spice
.include circuits/cictherm_ana.spice
.model cictherm_sar_model d_cosim simulation="$ROOT/build/cosim/cictherm_sar_cosim.so"
Vdda VDDA 0 pwl(0 {vdd} 11u {vdd} 12u {vdd+dvstep})
Vddd VDDD 0 {vddd}
Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vclk clk 0 pulse(0 {vddd} 0.25u 200p 200p 249.8n 500n)
Xdut VDDA VDDD 0 en clk c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done cictherm
.control
set num_threads=1
* the vectors that conv_post.py reads, in this order
save v(en) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(Vdda) v(VDDA) v(xdut.smp) v(xdut.smpt) v(xdut.act) v(xdut.bias_ok) v(xdut.xana.top) v(xdut.xana.vcm) v(xdut.xana.vbh) v(xdut.xana.vbl) v(xdut.xana.xcmp.vh) @n.xdut.xana.xfe.xp1.nsg13_lv_pmos[ids]
* tmax 1 ns: with 2 ns the supply-step run at ff_hot stopped with 'timestep too small' at
* a clock edge during the ramp (on a DAC driver node)
tran 1n 31.5u 0 1n uic
wrdata conv_wave.txt v(en) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(Vdda) v(VDDA) v(xdut.smp) v(xdut.smpt) v(xdut.act) v(xdut.bias_ok) v(xdut.xana.top) v(xdut.xana.vcm) v(xdut.xana.vbh) v(xdut.xana.vbl) v(xdut.xana.xcmp.vh) @n.xdut.xana.xfe.xp1.nsg13_lv_pmos[ids]
.endc
.end
