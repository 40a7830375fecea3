* cictherm_ana: the analog part of cictherm, every block as transistors
.subckt cictherm_ana VDDA VSS en off smpt smp act chp swp pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7
+ pg8 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 prst strb cmp bias_ok
* analog enable: aen = en and not off (off: done delayed two cycles by the logic)
* HV gates: off leaks a few pA where an LV gate leaks nA at ff_hot; a few fF of en pins
XAI en enb VDDA VSS cictherm_ana_inv
XAN enb off aen VDDA VSS cictherm_ana_nor2
* PTAT bias, start-up, bias_ok
Xbias VDDA VSS aen vbp vbn bias_ok cictherm_bias
* npn groups P and Q, nine source units; its supply through a 0 V sense source (the probe
* of the front end's current)
Vfe VDDA vdda_fe 0
Xfe vdda_fe VSS vbp vbh vbl pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8 swp cictherm_fe
* vcm follower
Xvcm VDDA VSS aen vbp vbn vcm cictherm_vcm
* A and B arrays, switches, drivers; chp complements every bottom-plate drive
Xdac VDDA VSS smpt smp act chp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vbh vbl vcm top cictherm_cdac
* held vcm, preamp, StrongARM
Xcmp VDDA VSS aen vbp vbn smpt top vcm prst strb cmp cictherm_comp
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
* aen: to bias, vcm and comp, 300 um
Cwaen aen VSS 30f
* pg0..pg8, swp: logic to the front end's switches, 300 um each
Cwpg0 pg0 VSS 30f
Cwpg1 pg1 VSS 30f
Cwpg2 pg2 VSS 30f
Cwpg3 pg3 VSS 30f
Cwpg4 pg4 VSS 30f
Cwpg5 pg5 VSS 30f
Cwpg6 pg6 VSS 30f
Cwpg7 pg7 VSS 30f
Cwpg8 pg8 VSS 30f
Cwswp swp VSS 30f
.ends cictherm_ana

* thick-oxide gates of the analog enable (Lmin 0.45 um N, 0.40 um P)
.subckt cictherm_ana_inv a y VDDA VSS
* 0.3/0.45 N, 0.6/0.4 P: a few ns into the 30 fF of aen's pins and wire
XN y a VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP y a VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends cictherm_ana_inv

.subckt cictherm_ana_nor2 a b y VDDA VSS
* series PMOS twice the inverter's width, so both edges match it
XN1 y a VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2 y b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1 n1 a VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XP2 y b n1 VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends cictherm_ana_nor2
