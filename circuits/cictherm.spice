* cictherm: the whole circuit, analog as transistors and the SAR logic through d_cosim
* the deck defines cictherm_sar_model (its library path is the project's)
.subckt cictherm VDDA VDDD VSS en clk c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done
Xana VDDA VSS en smpt smp act b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 prst strb cmp bias_ok
+ cictherm_ana
* into the logic: clk at the VDDD level, en, bias_ok and cmp at the VDDA level
aclk [clk] [dclk] cictherm_in_vddd
ain [en bias_ok cmp] [den dbok dcmp] cictherm_in_vdda
.model cictherm_in_vddd adc_bridge(in_low={0.45*vddd} in_high={0.55*vddd})
.model cictherm_in_vdda adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
* the logic: one input vector and one output vector (rtl/cictherm_sar_cosim.v)
asar [dclk den dbok dcmp] [dact dsmpt dsmp db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
+ dprst dstrb dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone] cictherm_sar_model
* out of the logic: 200 ps edges
aana [dact dsmpt dsmp db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dprst dstrb]
+ [act smpt smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 prst strb] cictherm_out_vdda
aout [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done]
+ cictherm_out_vddd
.model cictherm_out_vdda dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.model cictherm_out_vddd dac_bridge(out_low=0 out_high={vddd} t_rise=200p t_fall=200p)
.ends cictherm
