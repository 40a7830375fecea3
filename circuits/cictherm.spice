* cictherm: the whole circuit, analog as transistors and the SAR logic through d_cosim
* the deck defines cictherm_sar_model (its library path is the project's)
.subckt cictherm VDDA VDDD VSS en clk prec c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 f3 f2 f1 f0 done
Xana VDDA VSS en off smpt smp act chp swp pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 prst strb cmp bias_ok cictherm_ana
* into the logic: clk and prec at the VDDD level, en, bias_ok and cmp at the VDDA level
aclk [clk prec] [dclk dprec] cictherm_in_vddd
ain [en bias_ok cmp] [den dbok dcmp] cictherm_in_vdda
.model cictherm_in_vddd adc_bridge(in_low={0.45*vddd} in_high={0.55*vddd})
.model cictherm_in_vdda adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
* the logic: one input vector and one output vector (rtl/cictherm_sar_cosim.v)
asar [dclk den dbok dcmp dprec] [dact dsmpt dsmp db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
+ dprst dstrb dchp dswp dpg8 dpg7 dpg6 dpg5 dpg4 dpg3 dpg2 dpg1 dpg0 doff
+ dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 df3 df2 df1 df0 ddone] cictherm_sar_model
* out of the logic: 200 ps edges
aana [dact dsmpt dsmp db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dprst dstrb dchp dswp
+ dpg8 dpg7 dpg6 dpg5 dpg4 dpg3 dpg2 dpg1 dpg0 doff]
+ [act smpt smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 prst strb chp swp
+ pg8 pg7 pg6 pg5 pg4 pg3 pg2 pg1 pg0 off] cictherm_out_vdda
aout [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 df3 df2 df1 df0 ddone]
+ [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 f3 f2 f1 f0 done] cictherm_out_vddd
.model cictherm_out_vdda dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.model cictherm_out_vddd dac_bridge(out_low=0 out_high={vddd} t_rise=200p t_fall=200p)
.ends cictherm
