* cictherm_fe: npn13G2 front end, VBL = Vbe at I, VBH = Vbe at 8I, dVbe = (kT/q) ln 8
*
* Ports: VDDA VSS vbp vbh vbl
*   vbp from cictherm_bias: a PMOS unit (w=4u l=4u) carries I = 2 uA (PTAT, tt 27 C).
*   vbl: npn13G2 Nx=10 diode at I  = 2 uA  (1 unit)
*   vbh: npn13G2 Nx=10 diode at 8I = 16 uA (8 units)
*
* Sources: nine equal PMOS units, 1 + 8, to be drawn as a 3x3 common centroid (the 1x
* unit in the centre, the 8 around it) inside a ring of 16 tied-off dummies; the two npn
* interleaved. Units are separate instances so the drawing and LVS map one to one.
* Unit in moderate inversion (Vsg - |Vth| about 0.1 V), L = 4u for low DIBL and low
* mismatch. Headroom: at 1.14 V, -40 C (ss) VBH = 0.77 V leaves 0.37 V of Vsd, about three
* times the unit's Vsd at saturation; no cascode fits.
* The 1:8 ratio sets dVbe; the 55 mV larger Vsd of the 1x unit raises I by about 0.3 %
* (0.1 mV of dVbe). The kit's npn itself gives dVbe = 1.012 to 1.033 x (kT/q) ln 8 from
* -40 to 85 C even from ideal PTAT sources (high-level and ohmic terms): alpha absorbs it.
*
* Power-down: vbp = VDDA turns all nine units off (1.7 nA of leakage at ff, 85 C);
* vbh and vbl then sit where the units' leakage meets their own diodes (0.29 / 0.23 V at
* ff_hot, 0.41 / 0.13 V at ss_cold). No enable here: the block is a pure load of vbp.
* Self-heating (sign-off and simulator notes, section ngspice: it can stall at zero
* current or cold): with the model's default selft=1, block transients from the
* power-down operating point (en = 0 at t = 0) ran at tt, ss_cold and ff_hot. An operating
* point with VDDA = 0 V stalled once (in the bias replica's npn, one ff_hot mismatch
* sample), and the whole circuit's power-down operating point stalled at ss_cold -40 C
* and tt 0 C, so the start-up and conversion benches start from uic all-zero: the
* defined start state. Any other stalling power-down bench: .ic v(vbh)=0 v(vbl)=0.
* Matching: the kit gives every npn13G2 instance 10 % (1 sigma) of Is mismatch whatever
* its Nx, i.e. sigma(dVbe) = (kT/q) x 0.14 = 3.7 mV at 27 C (7 % of dVbe): a PTAT gain
* error that the two-point trim takes out, but one the model must carry.

.subckt cictherm_fe VDDA VSS vbp vbh vbl

* ---- 1x source (centre of the 3x3)
XP0 vbl vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* ---- 8x source (the eight around the centre)
XP1 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP2 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP3 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP4 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP5 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP6 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP7 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP8 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* ---- dummy ring (16 units, gate, drain, source and bulk at VDDA: no current)
XD01 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD02 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD03 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD04 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD05 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD06 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD07 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD08 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD09 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD10 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD11 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD12 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD13 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD14 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD15 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XD16 VDDA VDDA VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- npn pair, equal devices (Nx = 10), diode-connected, emitters and substrate at VSS
XQL vbl vbl VSS VSS npn13G2 Nx=10
XQH vbh vbh VSS VSS npn13G2 Nx=10

* ---- decoupling of VBH: VBH is sampled on C_B at the hold and read at each decision; its
* own noise (about kT/2C of the node) reached the top plate through C_B, 23 uV rms at
* ff_hot in the noise bench with C_B alone. 30 pF more (47 pF with C_B) takes it to about
* 5 uV and holds VBH while bits switch. Cost: 23 pC more to charge after en, about 2 us
* at 8I cold, inside the bias start and WAIT (conv at ss_cold -40 C: code 315 for
* 1024 mu = 315.0). VBL gets none: 20 pF there took 3.5 uV off the decision noise but
* needed about 10 us to charge at I cold, and the -40 C conversion at ss_cold failed.
* 2.0 pF cap_cmim units, as the comparator's hold capacitor.
XCH00 vbh VSS cap_cmim w=36.5u l=36.5u
XCH01 vbh VSS cap_cmim w=36.5u l=36.5u
XCH02 vbh VSS cap_cmim w=36.5u l=36.5u
XCH03 vbh VSS cap_cmim w=36.5u l=36.5u
XCH04 vbh VSS cap_cmim w=36.5u l=36.5u
XCH05 vbh VSS cap_cmim w=36.5u l=36.5u
XCH06 vbh VSS cap_cmim w=36.5u l=36.5u
XCH07 vbh VSS cap_cmim w=36.5u l=36.5u
XCH08 vbh VSS cap_cmim w=36.5u l=36.5u
XCH09 vbh VSS cap_cmim w=36.5u l=36.5u
XCH10 vbh VSS cap_cmim w=36.5u l=36.5u
XCH11 vbh VSS cap_cmim w=36.5u l=36.5u
XCH12 vbh VSS cap_cmim w=36.5u l=36.5u
XCH13 vbh VSS cap_cmim w=36.5u l=36.5u
XCH14 vbh VSS cap_cmim w=36.5u l=36.5u

* ---- estimated wire loads (ESTIMATES until the layout is drawn and extracted)
CWH vbh VSS 30f
CWL vbl VSS 20f
CWP vbp VSS 20f

.ends cictherm_fe
