cictherm conv: one whole conversion, analog as transistors, logic in d_cosim
* all-zero start (uic): the power-down operating point stalls in the HBT self-heating
* network at ss_cold and at tt 0 C; en rises at 1 us; 2 MHz clock
* dvstep: VDDA step 14 us after en, inside CONVERT (set by the step bench)
.param dvstep=0
* tighter abstol and chgtol: at 2 and 5 ns steps the run at ss, 1.14 V, 85 C stopped
* ('timestep too small') on the DAC's power-down gate gs as act rose
.options abstol=1e-13 chgtol=1e-16
.include circuits/cictherm.spice
.include circuits/cictherm_ana.spice
.model cictherm_sar_model d_cosim simulation="$ROOT/build/cosim/cictherm_sar_cosim.so"
Vdda VDDA 0 pwl(0 {vdd} 15u {vdd} 16u {vdd+dvstep})
Vddd VDDD 0 {vddd}
Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vclk clk 0 pulse(0 {vddd} 0.25u 200p 200p 249.8n 500n)
Xdut VDDA VDDD 0 en clk c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done cictherm
.control
set num_threads=1
* vectors in the order of meas/conv.py
save v(en) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(Vdda) v(VDDA) v(xdut.smp) v(xdut.smpt) v(xdut.act) v(xdut.bias_ok) v(xdut.xana.top) v(xdut.xana.vcm) v(xdut.xana.vbh) v(xdut.xana.vbl) v(xdut.xana.xcmp.vh) i(v.xdut.xana.vfe)
* stop 0.5 us after done: the final residue is read 0.4 us after it
* tmax 5 ns, with the tighter abstol and chgtol above (without them the step bench's run
* stopped at a clock edge at ff_hot at 2 ns)
stop when v(done) > 0.5
tran 5n 31.5u 0 5n uic
let t_done = time[length(time)-1]
if t_done < 31.4u
  let t_end = t_done + 0.5u
  delete all
  stop when time > $&t_end
  resume
end
wrdata conv_wave.txt v(en) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(Vdda) v(VDDA) v(xdut.smp) v(xdut.smpt) v(xdut.act) v(xdut.bias_ok) v(xdut.xana.top) v(xdut.xana.vcm) v(xdut.xana.vbh) v(xdut.xana.vbl) v(xdut.xana.xcmp.vh) i(v.xdut.xana.vfe)
.endc
.end
