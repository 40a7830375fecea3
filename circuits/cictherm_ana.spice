* cictherm_ana: the analog part of cictherm, every block as transistors
.subckt cictherm_ana VDDA VSS en smpt smp act b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 prst strb
+ cmp bias_ok
* PTAT bias, start-up, bias_ok
Xbias VDDA VSS en vbp vbn bias_ok cictherm_bias
* npn pair at I and 8I; its supply through a 0 V sense source (the 8I current's probe)
Vfe VDDA vdda_fe 0
Xfe vdda_fe VSS vbp vbh vbl cictherm_fe
* vcm follower
Xvcm VDDA VSS en vbp vbn vcm cictherm_vcm
* A and B arrays, switches, drivers
Xdac VDDA VSS smpt smp act b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vbh vbl vcm top cictherm_cdac
* held vcm, preamp, StrongARM
Xcmp VDDA VSS en vbp vbn smpt top vcm prst strb cmp cictherm_comp
* wire loads between blocks: ESTIMATES from the floor plan in doc/,
* 0.1 fF/um of Metal2 or Metal3 to VSS, until the whole macro is drawn
* vbp: bias to fe, vcm, comp tail, 500 um
Cwvbp vbp VSS 50f
* vbn: bias to vcm and comp sinks, 400 um
Cwvbn vbn VSS 40f
* vbh: fe to the A and B drivers, 350 um
Cwvbh vbh VSS 35f
* vbl: fe to the B drivers, 300 um
Cwvbl vbl VSS 30f
* vcm: buffer to top switch and hold switch, 250 um
Cwvcm vcm VSS 25f
* top: array to preamp gate, 150 um shielded (0.15 fF/um)
Cwtop top VSS 23f
* bias_ok, cmp: to the logic, 200 um each
Cwok bias_ok VSS 20f
Cwcmp cmp VSS 20f
.ends cictherm_ana
