cictherm idle: power-down current of the analog blocks, en held low
* all-zero start (uic), as the conversion: the power-down operating point stalls in
* the HBT self-heating network when cold; the clock runs, as in the SoC
.include circuits/cictherm.spice
.include circuits/cictherm_ana.spice
.model cictherm_sar_model d_cosim simulation="$ROOT/build/cosim/cictherm_sar_cosim.so"
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Ven en 0 0
Vprec prec 0 0
Vclk clk 0 pulse(0 {vddd} 0.25u 200p 200p 249.8n 500n)
Xdut VDDA VDDD 0 en clk prec c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 f3 f2 f1 f0 done cictherm
.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices (the
* bridges, d_cosim) are present; 7 keeps the analog step control of every other deck
* (tt, 27 C: the same code and residue within 0.002 LSB, 28 % fewer time points)
set xtrtol=7
save i(Vdda) v(xdut.xana.top) v(xdut.xana.vbh) v(xdut.xana.vcm) v(xdut.bias_ok)
* tmax 20 ns: i_pd within 0.01 % of 10 ns at ff_hot, with 27 % fewer iterations
tran 10n 20u 0 20n uic
* average of the last 10 us, from a transient
meas tran iavg avg i(Vdda) from=10u to=20u
meas tran vtop max v(xdut.xana.top) from=10u to=20u
meas tran vvcm max v(xdut.xana.vcm) from=10u to=20u
meas tran vok max v(xdut.bias_ok) from=10u to=20u
let ipd = -iavg*1e9
let vtop_mv = vtop*1e3
let vcm_mv = vvcm*1e3
let ok_mv = vok*1e3
echo "i_pd_na = $&ipd"
echo "top_max_mv = $&vtop_mv"
echo "vcm_max_mv = $&vcm_mv"
echo "bias_ok_max_mv = $&ok_mv"
.endc
.end
