cictherm pair: the first two conversions of a precision enable, analog as transistors
* conversion 0: unit 0 on the I side, groups as in single mode, DAC plain;
* conversion 1: unit 1, npn groups swapped, DAC complemented and the decision inverted
* all-zero start (uic) and the conversion deck's tolerances and tmax; en rises at 1 us, prec high
.options abstol=1e-13 chgtol=1e-16
.include circuits/cictherm.spice
.include circuits/cictherm_ana.spice
.model cictherm_sar_model d_cosim simulation="$ROOT/build/cosim/cictherm_sar_cosim.so"
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
Vprec prec 0 {vddd}
Vclk clk 0 pulse(0 {vddd} 0.25u 200p 200p 249.8n 500n)
Xdut VDDA VDDD 0 en clk prec c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 f3 f2 f1 f0 done cictherm
.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices (the
* bridges, d_cosim) are present; 7 keeps the analog step control of every other deck
* (tt, 27 C: the same code and residue within 0.002 LSB, 28 % fewer time points)
set xtrtol=7
* vectors in the order of meas/prec.py
save v(en) v(xdut.smp) v(xdut.smpt) v(xdut.b9) v(xdut.b8) v(xdut.b7) v(xdut.b6) v(xdut.b5) v(xdut.b4) v(xdut.b3) v(xdut.b2) v(xdut.b1) v(xdut.b0) v(xdut.cmp) v(xdut.chp) v(xdut.swp) v(xdut.pg0) v(xdut.pg1) v(xdut.pg2) v(xdut.pg3) v(xdut.pg4) v(xdut.pg5) v(xdut.pg6) v(xdut.pg7) v(xdut.pg8) v(xdut.xana.top) v(xdut.xana.xcmp.vh) v(xdut.xana.vbh) v(xdut.xana.vbl) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(f3) v(f2) v(f1) v(f0) i(Vdda)
* first TRACK, then two conversions of 28 cycles each (8 TRACK, 20 CONVERT): stop just
* after the third TRACK starts (tran runs past that end: resume stops at its tstop)
stop when v(xdut.smp) > 0.5
tran 5n 45u 0 20n uic
let t_trk = time[length(time)-1]
if t_trk < 16u
  let t_end = t_trk + 28.3u
  delete all
  stop when time > $&t_end
  resume
end
wrdata prec_wave.txt v(en) v(xdut.smp) v(xdut.smpt) v(xdut.b9) v(xdut.b8) v(xdut.b7) v(xdut.b6) v(xdut.b5) v(xdut.b4) v(xdut.b3) v(xdut.b2) v(xdut.b1) v(xdut.b0) v(xdut.cmp) v(xdut.chp) v(xdut.swp) v(xdut.pg0) v(xdut.pg1) v(xdut.pg2) v(xdut.pg3) v(xdut.pg4) v(xdut.pg5) v(xdut.pg6) v(xdut.pg7) v(xdut.pg8) v(xdut.xana.top) v(xdut.xana.xcmp.vh) v(xdut.xana.vbh) v(xdut.xana.vbl) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(f3) v(f2) v(f1) v(f0) i(Vdda)
.endc
.end
