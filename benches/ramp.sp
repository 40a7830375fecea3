cictherm ramp: en tied high while VDDA ramps from 0 to its value in 200 us (R18)
.include circuits/cictherm.spice
.include circuits/cictherm_ana.spice
.model cictherm_sar_model d_cosim simulation="$ROOT/build/cosim/cictherm_sar_cosim.so"
Vdda VDDA 0 pwl(0 0 200u {vdd})
Vddd VDDD 0 {vddd}
Ven en 0 pwl(0 0 200u {vdd})
Vprec prec 0 0
Vclk clk 0 pulse(0 {vddd} 0.25u 200p 200p 249.8n 500n)
Xdut VDDA VDDD 0 en clk prec c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 f3 f2 f1 f0 done cictherm
.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices (the
* bridges, d_cosim) are present; 7 keeps the analog step control of every other deck
* (tt, 27 C: the same code and residue within 0.002 LSB, 28 % fewer time points)
set xtrtol=7
save v(en) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(Vdda) v(VDDA) v(xdut.smp) v(xdut.smpt) v(xdut.act) v(xdut.bias_ok) v(xdut.xana.top) v(xdut.xana.vcm) v(xdut.xana.vbh) v(xdut.xana.vbl) v(xdut.xana.xcmp.vh) i(v.xdut.xana.vfe) v(xdut.off)
* stop 0.5 us after done
stop when v(done) > 0.5
tran 2n 240u 0 2n uic
let t_done = time[length(time)-1]
if t_done < 239u
  let t_end = t_done + 0.5u
  delete all
  stop when time > $&t_end
  resume
end
* supply at bias_ok, at the start of tracking and at done
meas tran t_ok when v(xdut.bias_ok)=0.5 rise=1
meas tran t_smp when v(xdut.smp)=0.5 rise=1
meas tran t_dn when v(done)=0.5 rise=1
meas tran vdda_ok find v(VDDA) at=t_ok
meas tran vdda_smp find v(VDDA) at=t_smp
meas tran vdda_done find v(VDDA) at=t_dn
let t_ok_us = t_ok*1e6
let t_done_us = t_dn*1e6
echo "t_bias_ok_us = $&t_ok_us"
echo "t_done_ramp_us = $&t_done_us"
echo "vdda_at_bias_ok_v = $&vdda_ok"
echo "vdda_at_track_v = $&vdda_smp"
echo "vdda_at_done_v = $&vdda_done"
wrdata conv_wave.txt v(en) v(done) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(Vdda) v(VDDA) v(xdut.smp) v(xdut.smpt) v(xdut.act) v(xdut.bias_ok) v(xdut.xana.top) v(xdut.xana.vcm) v(xdut.xana.vbh) v(xdut.xana.vbl) v(xdut.xana.xcmp.vh) i(v.xdut.xana.vfe) v(xdut.off)
.endc
.end
