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
Vprec prec 0 0
Vclk clk 0 pulse(0 {vddd} 0.25u 200p 200p 249.8n 500n)
Xdut VDDA VDDD 0 en clk prec c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 f3 f2 f1 f0 done cictherm
.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices (the
* bridges, d_cosim) are present; 7 keeps the analog step control of every other deck
* (tt, 27 C: the same code and residue within 0.002 LSB, 28 % fewer time points)
set xtrtol=7
* vectors in the order of meas/conv.py
save v(en) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(Vdda) v(VDDA) v(xdut.smp) v(xdut.smpt) v(xdut.act) v(xdut.bias_ok) v(xdut.xana.top) v(xdut.xana.vcm) v(xdut.xana.vbh) v(xdut.xana.vbl) v(xdut.xana.xcmp.vh) i(v.xdut.xana.vfe) v(xdut.off)
* stop 3 us after done: the final residue is read 0.4 us after it, the analog turns off
* 1 us after it, and the current after off is averaged from 2 to 3 us after it
* tmax 20 ns, with the tighter abstol and chgtol above: 12 % less CPU than 5 ns, and at
* tt, 27 C the same code, t_valid and i_avg, the residue 0.009 LSB lower (10 ns moved it
* 0.053 LSB)
stop when v(done) > 0.5
tran 5n 35u 0 20n uic
let t_done = time[length(time)-1]
if t_done < 34.9u
  let t_end = t_done + 3u
  delete all
  stop when time > $&t_end
  resume
end
wrdata conv_wave.txt v(en) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(Vdda) v(VDDA) v(xdut.smp) v(xdut.smpt) v(xdut.act) v(xdut.bias_ok) v(xdut.xana.top) v(xdut.xana.vcm) v(xdut.xana.vbh) v(xdut.xana.vbl) v(xdut.xana.xcmp.vh) i(v.xdut.xana.vfe) v(xdut.off)
.endc
.end
