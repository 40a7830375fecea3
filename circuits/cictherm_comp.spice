* cictherm_comp: held-vcm comparator: hold, resistively loaded preamp, StrongARM, SR latch
.subckt cictherm_comp VDDA VSS en vbp vbn smpt top vcm prst strb cmp

* ---- control inverters: minimum L and small W (at ff_hot a 0.13u device leaks less than
* a 0.5u one; every off gate costs ~0.5-2 nA in power-down) ----
XIEp enb en VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIEn enb en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XISp smptb smpt VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XISn smptb smpt VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIBp strbb strb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIBn strbb strb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- reference hold: vh tracks vcm while smpt = 1, opens on the DAC top switch's edge ----
* hs = NAND(smptb, en): closed in power-down too, so vh follows vcm to VSS with no
* pull-down of its own (one leaked 0.5 nA off vh at ff_hot: 24 uV/us of droop)
XHp1 hs smptb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHp2 hs en VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHn1 hs smptb h1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHn2 h1 en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHIp hsb hs VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHIn hsb hs VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* w=4u: the DAC's top switch (4u on 20.7 pF) scaled by C_H/C_top, equal R*C, so vcm's and
* the bias's noise reach top and vh alike (2u left 31 uV unshared at ff_hot; now 5 uV)
XSH vh hs vcm VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* half-size dummy: takes back most of the switch's channel charge
XSD vh hsb vh VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* C_H = 20 pF, 10 units: sqrt(kT/C_H) = 15.7 uV at 85 C; 40 pF could not be charged from
* VSS within TRACK at ss_cold
XCH0 vh VSS cap_cmim w=36.5u l=36.5u
XCH1 vh VSS cap_cmim w=36.5u l=36.5u
XCH2 vh VSS cap_cmim w=36.5u l=36.5u
XCH3 vh VSS cap_cmim w=36.5u l=36.5u
XCH4 vh VSS cap_cmim w=36.5u l=36.5u
XCH5 vh VSS cap_cmim w=36.5u l=36.5u
XCH6 vh VSS cap_cmim w=36.5u l=36.5u
XCH7 vh VSS cap_cmim w=36.5u l=36.5u
XCH8 vh VSS cap_cmim w=36.5u l=36.5u
XCH9 vh VSS cap_cmim w=36.5u l=36.5u

* ---- preamp ----
* tail: 10 copies of the core's PMOS unit, 20 uA at tt (PTAT), one instance each
XPT0 t vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPT1 t vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPT2 t vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPT3 t vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPT4 t vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPT5 t vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPT6 t vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPT7 t vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPT8 t vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPT9 t vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* input pair: 34 fingers of 6u/1u; the vcm replica is 7 of the same finger at 2 uA, so the
* tail's Vsd is I_u*R1 of the vcm block. W/L = 204 at 10 uA: weak inversion, gm ~0.25 mS
* (thermal ~14 uV over the band), 204 um^2 a device for flicker (~6 uV). Bulk on source.
* xt: drain of the top-input device (top up -> xt down)
XP1 xt top t t sg13_lv_pmos w=204u l=1u ng=34 ad=34.68p as=36.72p pd=215.6u ps=228.2u
XP2 xr vh t t sg13_lv_pmos w=204u l=1u ng=34 ad=34.68p as=36.72p pd=215.6u ps=228.2u
* PTAT sinks: 1.5 units = 3 uA a side (a unit and a series pair of units, one device of
* twice the length). The output level is (1 - share)*gain*n*kT/q whatever the pair's size;
* a 30 % share keeps it at ~0.39 V (tt), where the +-0.17 V swing at +-25 mV keeps the
* sinks (Vdsat ~0.17 V) and the pair in saturation.
XN1 xt vbn VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN1a xt vbn n1m VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN1b n1m vbn VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2 xr vbn VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2a xr vbn n2m VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2b n2m vbn VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* RL = 56 kohm at tt: gain = gm*RL = 13.4..14.2 over corners, a ratio against the
* core's rppd; RL carries 7 uA
XRL1 xt VSS VSS rppd w=0.5u l=110u b=0
XRL2 xr VSS VSS rppd w=0.5u l=110u b=0
* band limit: two 1.6 pF units in anti-parallel (equal plate parasitics), tau = RL*(C_par +
* 2 C_D) = 303..426 ns; 0.55 pF units gave 23 uV rms at ff_hot, these 14 uV, and +-60 uV
* still decides after a large opposite overdrive within the 500 ns build-up
XCD1 xt xr cap_cmim w=33u l=33u
XCD2 xr xt cap_cmim w=33u l=33u
* output short while prst = 1: each bit starts from zero
XSP xt prst xr VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- StrongARM, PMOS inputs (inputs at ~0.35..0.5 V); evaluates while strb = 1 ----
* xt low (top > vh) -> XL1 conducts more -> p1, o1 rise first -> cmp = 1
* weak tail: with 4u/0.5u inputs and 0.49 pF on p1/p2, T_int = C_p*Vtn/I = 20..33 ns,
* latch noise 5..8 uV referred through the preamp (0.25 pF gave 6..11 uV)
XLT ts strbb VDDA VDDA sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL1 p1 xt ts VDDA sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL2 p2 xr ts VDDA sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 0.49 pF: the integration time above
XCP1 p1 VSS cap_cmim w=18u l=18u
XCP2 p2 VSS cap_cmim w=18u l=18u
XL3 o1 o2 p1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL4 o2 o1 p2 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL5 o1 o2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL6 o2 o1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRp1 p1 strbb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRp2 p2 strbb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRo1 o1 strbb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRo2 o2 strbb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- o1, o2 drive identical inverters only: a NOR latch hung on them gave ~1 mV of
* state-dependent offset ----
XV1p o1b o1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XV1n o1b o1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XV2p o2b o2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XV2n o2b o2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* ---- SR latch (NAND, active-low set/reset), holds through the StrongARM reset ----
* q = NAND(o1b, qb); qb = NAND(o2b, q, en): en low forces qb = 1 and so q = o1 = 0.
XQp1 q o1b VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XQp2 q qb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XQn1 q o1b q1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XQn2 q1 qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBp1 qb o2b VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBp2 qb q VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBp3 qb en VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBn1 qb o2b b1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBn2 b1 q b2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBn3 b2 en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output buffer: cmp = NOT qb = q
XIOp cmp qb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIOn cmp qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- wire loads, estimates (0.1 fF/um of Metal2 plus 0.5 fF of vias a net) ----
Cw_xt xt VSS 7f     $ estimate: 65 um, pair drain to RL, sinks, C_D, XL1 gate
Cw_xr xr VSS 7f     $ estimate: 65 um, pair drain to RL, sinks, C_D, XL2 gate
Cw_t t VSS 6f       $ estimate: 55 um, tail units to the pair's sources
Cw_p1 p1 VSS 3f     $ estimate: 25 um, to the 18 um cap
Cw_p2 p2 VSS 3f     $ estimate: 25 um, to the 18 um cap
Cw_o1 o1 VSS 2f     $ estimate: 15 um
Cw_o2 o2 VSS 2f     $ estimate: 15 um
Cw_vh vh VSS 20f    $ estimate: 200 um, hold switch over ten 36.5 um units to XP2
Cw_vcm vcm VSS 2f   $ estimate: 15 um, port to the hold switch

* ---- power-down: nodes that would float go to VSS ----
XPDT t enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends cictherm_comp
