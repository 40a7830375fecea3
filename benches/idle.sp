cictherm idle: power-down current of the analog blocks (row i_pd)
* The whole circuit with en held low: the logic is cleared, so every control input of
* the analog is low, and every block sits in power-down. The clock keeps running, as it
* would in the SoC. The current is read from a transient (an operating point can be
* taken silently from a transient and leave latches undefined), averaged over the last
* 10 us of 20 us.
.include circuits/cictherm.spice
.include circuits/cictherm_ana.spice
.model cictherm_sar_model d_cosim simulation="$ROOT/build/cosim/cictherm_sar_cosim.so"
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Ven en 0 0
Vclk clk 0 pulse(0 {vddd} 0.25u 200p 200p 249.8n 500n)
Xdut VDDA VDDD 0 en clk c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done cictherm
.control
set num_threads=1
save i(Vdda) v(xdut.xana.top) v(xdut.xana.vbh)
tran 10n 20u
meas tran iavg avg i(Vdda) from=10u to=20u
meas tran vtop max v(xdut.xana.top) from=10u to=20u
let ipd = -iavg*1e9
let vtop_mv = vtop*1e3
echo "i_pd_na = $&ipd"
echo "top_max_mv = $&vtop_mv"
.endc
.end
