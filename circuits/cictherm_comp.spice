* cictherm_comp: held-reference comparator: hold switch + 20 pF, resistively loaded
* gain-setting preamp (gain = gm*RL, a resistor ratio against the bias core's rppd),
* PMOS-input StrongARM, NAND SR latch, output buffer. cmp = 1 when top > held vcm.
* Timing (per bit, 1 us): prst = 1 for the first 250 ns shorts the preamp outputs; the
* preamp then builds up for 500 ns (tau 303..426 ns: noise before speed, as the decision
* needs only the sign); strb = 1 in the last 250 ns evaluates the StrongARM (reset while
* strb = 0); the SR latch holds the decision until the next one.
* en low: sources off (vbp = VDDA, vbn = VSS), every internal node at a rail, cmp = 0.
.subckt cictherm_comp VDDA VSS en vbp vbn smpt top vcm prst strb cmp

* ---- control inverters: minimum L and small W (at ff_hot a 0.13u device leaks less than a
* 0.5u one here; every off gate costs ~0.5-2 nA in power-down) ----
XIEp enb en VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIEn enb en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XISp smptb smpt VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XISn smptb smpt VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIBp strbb strb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIBn strbb strb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- reference hold: vh follows vcm while smpt = 1 and holds it from the instant the DAC's
* top switch opens (same smpt edge), so the follower's noise and any vcm drift then are
* common to top and vh. C_H = 20 pF: sqrt(kT/C_H) = 15.7 uV rms at 85 C (14.4 uV at 27 C),
* the "vcm" line of the noise budget. 10 separate 2.0 pF cap_cmim units, bottom plate on VSS.
* (40 pF would take 5 uV off, but vcm could not charge it from VSS within TRACK at ss_cold.)
* NMOS switch w=4u, the DAC's top switch (w=4u on C_top = 20.7 pF) scaled by C_H/C_top:
* equal R*C, so vcm's and the bias's noise reach top and vh alike and cancel in the hold
* (with w=2u they left 31 uV unshared at ff_hot in the noise bench; matched, 5 uV). A
* half-size dummy on the complement takes back most of its channel charge.
* hold switch gate hs = smpt OR (NOT en) = NAND(smptb, en): closed in power-down too, so
* vh goes to VSS with vcm and needs no pull-down of its own (one leaked 0.5 nA off vh at
* ff_hot: 24 uV/us of droop in the hold).
XHp1 hs smptb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHp2 hs en VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHn1 hs smptb h1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHn2 h1 en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHIp hsb hs VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHIn hsb hs VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSH vh hs vcm VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSD vh hsb vh VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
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
* tail: 10 PMOS units = 20 uA at tt (PTAT, copy of the core)
XPT t vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=10
* input pair: 34 fingers of 6u/1u (the vcm replica is 7 of the same fingers at 2 uA, so the
* tail's Vsd is exactly I_u*R1 of the vcm block, 0.34 V at tt). W/L = 204 at 10 uA: weak
* inversion, gm ~0.25 mS, so thermal noise ~14 uV over the 120 ns band; 204 um^2 a device
* for flicker (~6 uV). A single 30 um finger had a 0.1 V higher Vsg than five 6 um fingers:
* the replica and the pair must share the finger. Bulk on the common source.
* xt is the drain of the top-input device: top up -> less current -> xt down.
XP1 xt top t t sg13_lv_pmos w=204u l=1u ng=34 ad=34.68p as=36.72p pd=215.6u ps=228.2u
XP2 xr vh t t sg13_lv_pmos w=204u l=1u ng=34 ad=34.68p as=36.72p pd=215.6u ps=228.2u
* PTAT NMOS sinks: 1.5 units = 3 uA a side (1 unit and a series pair of units, i.e. one
* device of twice the length = half a unit). In weak inversion the output common mode is
* (1 - share)*gain*n*kT/q whatever the pair's size; 30 % keeps it at ~0.39 V (tt), where
* the +-0.17 V swing at +-25 mV stays inside the sinks' and the pair's saturation (|Vds| >
* 6 kT/q at every corner; the sinks' Vdsat ~0.17 V leaves 0.3..1.8 kT/q beyond it).
XN1 xt vbn VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN1a xt vbn n1m VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN1b n1m vbn VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2 xr vbn VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2a xr vbn n2m VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2b n2m vbn VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* loads: RL = 56 kohm rppd (0.5u x 110u) at tt: gain = gm*RL = 13.4..14.2 over corners (a
* ratio against the core's rppd; RL carries 7 uA)
XRL1 xt VSS VSS rppd w=0.5u l=110u b=0
XRL2 xr VSS VSS rppd w=0.5u l=110u b=0
* differential band limit: tau = RL*(C_par + 2*C_D), noise band 1/(4 tau). Two 1.6 pF
* cap_cmim units in anti-parallel keep both outputs' plate parasitics equal; tau = 303 to
* 426 ns over corners (comp bench). With 0.55 pF units (tau 116..157 ns) the preamp gave
* 23 uV rms at ff_hot in the noise bench, a third of the estimate; now 14 uV. The output
* still has 500 ns (end of the short to the strobe) to build up: decisions at about +-60 uV
* after a large opposite overdrive hold at every corner (comp bench).
XCD1 xt xr cap_cmim w=33u l=33u
XCD2 xr xt cap_cmim w=33u l=33u
* output short while prst = 1 (first 250 ns of a bit): each bit starts from zero
XSP xt prst xr VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- StrongARM latch, PMOS inputs (its inputs sit at ~0.35..0.5 V, Vsg ~0.7 V) ----
* Evaluates while strb = 1 (tail on), resets p1 p2 o1 o2 to VSS while strb = 0.
* xt low (top > vh) -> XL1 conducts more -> p1, o1 rise first -> cmp = 1.
* Noise: input-referred sigma^2 ~ 4kT*gamma/(gm*T_int), T_int = C_p*Vtn/I: a weak tail
* (1u/1u), 4u/0.5u inputs and 0.49 pF on p1/p2 give T_int = 20..33 ns, about 65..110 uV
* rms at the latch, 5..8 uV referred through the preamp gain (0.25 pF gave 6..11 uV, and
* the repeatability estimate had no margin at ff_hot); cmp follows strb by 33..59 ns.
XLT ts strbb VDDA VDDA sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL1 p1 xt ts VDDA sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL2 p2 xr ts VDDA sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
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

* ---- o1, o2 drive identical inverters only: any load difference between them is a
* latch offset (a NOR latch hung on o1/o2 directly gave ~1 mV, state dependent) ----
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

* ---- power-down: nodes that would float go to VSS ----
XPDT t enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends cictherm_comp
