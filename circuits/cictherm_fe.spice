* cictherm_fe: npn13G2 front end, VBL = Vbe at I, VBH = Vbe at 8I, with the precision mode's switches

* ---- HV gates, thick oxide: a few pA off at ff, 85 C where an LV gate leaks nA
* NMOS 0.3/0.45 um, PMOS 0.6/0.45 um (the DAC's drivers, at the NMOS's length so one
* poly line crosses both); static between conversions
.subckt cictherm_fe_inv a y VDDA VSS
XN y a VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP y a VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends cictherm_fe_inv
.subckt cictherm_fe_nor2 a b y VDDA VSS
* series PMOS twice the inverter's width
XN1 y a VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2 y b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1 n1 a VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XP2 y b n1 VDDA sg13_hv_pmos w=1.2u l=0.45u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends cictherm_fe_nor2

.subckt cictherm_fe VDDA VSS vbp vbh vbl pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8 swp

* ---- sources: nine equal PMOS units from vbp (I = 2 uA each at tt, 27 C)
* L = 4u for low DIBL and mismatch, moderate inversion; no cascode fits the 0.37 V of
* Vsd left at ss, -40 C, 1.14 V (about three times Vdsat). Separate units, one per
* place of the 3x3 common centroid; unit 0 is the centre.
XP0 d0 vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP1 d1 vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP2 d2 vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP3 d3 vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP4 d4 vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP5 d5 vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP6 d6 vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP7 d7 vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP8 d8 vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* dummy ring, all terminals at VDDA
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

* ---- drain switches: unit k to group P (pgk = 1) or group Q (pgk = 0)
* Make-before-break: each gate reads its partner's (gpk high only while gqk is low), so
* the unit's 2 uA always has a path. Break-before-make left the drain open for the HV
* gates' ~1 ns, and 2 uA on its few fF took it to 0.97 V (out of saturation, a kick
* into vbp through Cgd); the overlap only joins P and Q through two switches for that
* time (a few fC against VBH's 30 pF).
* PMOS 4/0.13 um as 2 x 2u (unit's drain outside, group in the middle): 3.9 mV (VBL
* side) and 2.8 mV (VBH side) at 2 uA at ss, -40 C, 1.14 V, leaving the 8I units 0.372 V
* (2u: 6 and 8 mV); an NMOS is off there (Vgs = VDDA - VBH, 0.38 V, under Vt)
XIG0 pg0 pgb0 VDDA VSS cictherm_fe_inv
XGP0 pg0 gq0 gp0 VDDA VSS cictherm_fe_nor2
XGQ0 pgb0 gp0 gq0 VDDA VSS cictherm_fe_nor2
XSP0 np gp0 d0 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSQ0 nq gq0 d0 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XIG1 pg1 pgb1 VDDA VSS cictherm_fe_inv
XGP1 pg1 gq1 gp1 VDDA VSS cictherm_fe_nor2
XGQ1 pgb1 gp1 gq1 VDDA VSS cictherm_fe_nor2
XSP1 np gp1 d1 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSQ1 nq gq1 d1 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XIG2 pg2 pgb2 VDDA VSS cictherm_fe_inv
XGP2 pg2 gq2 gp2 VDDA VSS cictherm_fe_nor2
XGQ2 pgb2 gp2 gq2 VDDA VSS cictherm_fe_nor2
XSP2 np gp2 d2 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSQ2 nq gq2 d2 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XIG3 pg3 pgb3 VDDA VSS cictherm_fe_inv
XGP3 pg3 gq3 gp3 VDDA VSS cictherm_fe_nor2
XGQ3 pgb3 gp3 gq3 VDDA VSS cictherm_fe_nor2
XSP3 np gp3 d3 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSQ3 nq gq3 d3 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XIG4 pg4 pgb4 VDDA VSS cictherm_fe_inv
XGP4 pg4 gq4 gp4 VDDA VSS cictherm_fe_nor2
XGQ4 pgb4 gp4 gq4 VDDA VSS cictherm_fe_nor2
XSP4 np gp4 d4 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSQ4 nq gq4 d4 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XIG5 pg5 pgb5 VDDA VSS cictherm_fe_inv
XGP5 pg5 gq5 gp5 VDDA VSS cictherm_fe_nor2
XGQ5 pgb5 gp5 gq5 VDDA VSS cictherm_fe_nor2
XSP5 np gp5 d5 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSQ5 nq gq5 d5 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XIG6 pg6 pgb6 VDDA VSS cictherm_fe_inv
XGP6 pg6 gq6 gp6 VDDA VSS cictherm_fe_nor2
XGQ6 pgb6 gp6 gq6 VDDA VSS cictherm_fe_nor2
XSP6 np gp6 d6 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSQ6 nq gq6 d6 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XIG7 pg7 pgb7 VDDA VSS cictherm_fe_inv
XGP7 pg7 gq7 gp7 VDDA VSS cictherm_fe_nor2
XGQ7 pgb7 gp7 gq7 VDDA VSS cictherm_fe_nor2
XSP7 np gp7 d7 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSQ7 nq gq7 d7 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XIG8 pg8 pgb8 VDDA VSS cictherm_fe_inv
XGP8 pg8 gq8 gp8 VDDA VSS cictherm_fe_nor2
XGQ8 pgb8 gp8 gq8 VDDA VSS cictherm_fe_nor2
XSP8 np gp8 d8 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSQ8 nq gq8 d8 VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* ---- output switches: swp = 0 P on vbl, Q on vbh (set A); swp = 1 P on vbh, Q on vbl (set B)
* Break-before-make, so VBH's 30 pF never meets VBL: a set turns on (NMOS, then PMOS)
* only once the other's PMOS gate is high, its last edge (read through an inverter).
* Transmission gates: the PMOS conducts cold, the NMOS hot (R22). Set A stays closed in
* power-down: its NMOS gates at VDDA leak about 5 of the block's 9.7 nA (ff, 1.26 V, 85 C).
XIS swp swpb VDDA VSS cictherm_fe_inv
XGA swp tbo ta VDDA VSS cictherm_fe_nor2
XGB swpb tao tb VDDA VSS cictherm_fe_nor2
XIA ta tab VDDA VSS cictherm_fe_inv
XIB tb tbb VDDA VSS cictherm_fe_inv
XOA tab tao VDDA VSS cictherm_fe_inv
XOB tbb tbo VDDA VSS cictherm_fe_inv
* five-um fingers: the kit's PSP model of one finger over ~15 um is wrong (a 20 um finger
* simulates 3.7 kohm where two of 10 um give 1.3 kohm)
* at VBL levels: N 10u, P 20u, 1.18 kohm worst (ss, 1.14 V, 34 C) of the 1.3 kohm
XTPLN vbl ta np VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XTPLP vbl tab np VDDA sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XTQLN vbl tb nq VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XTQLP vbl tbb nq VDDA sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* at VBH levels: N 10u, P 25u, 0.71 kohm worst (ss, 1.14 V, 76 C) of the 0.8 kohm;
* the NMOS fades first there (Vgs = VDDA - VBH)
XTQHN vbh ta nq VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XTQHP vbh tab nq VDDA sg13_lv_pmos w=25u l=0.13u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u
XTPHN vbh tb np VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XTPHP vbh tbb np VDDA sg13_lv_pmos w=25u l=0.13u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u

* ---- npn groups: ten equal Nx = 1 instances each, interleaved in common centroid
* The kit draws each npn13G2's area once (10 % sigma, whatever Nx): ten a group take
* sigma(dVbe) at 27 C from 3.4 mV to 0.9 to 1.25 mV (30 samples, sources included; R9)
* and keep Nx = 10's emitter area and current density. P: the I side in single mode.
XQP0 np np VSS VSS npn13G2 Nx=1
XQP1 np np VSS VSS npn13G2 Nx=1
XQP2 np np VSS VSS npn13G2 Nx=1
XQP3 np np VSS VSS npn13G2 Nx=1
XQP4 np np VSS VSS npn13G2 Nx=1
XQP5 np np VSS VSS npn13G2 Nx=1
XQP6 np np VSS VSS npn13G2 Nx=1
XQP7 np np VSS VSS npn13G2 Nx=1
XQP8 np np VSS VSS npn13G2 Nx=1
XQP9 np np VSS VSS npn13G2 Nx=1
XQQ0 nq nq VSS VSS npn13G2 Nx=1
XQQ1 nq nq VSS VSS npn13G2 Nx=1
XQQ2 nq nq VSS VSS npn13G2 Nx=1
XQQ3 nq nq VSS VSS npn13G2 Nx=1
XQQ4 nq nq VSS VSS npn13G2 Nx=1
XQQ5 nq nq VSS VSS npn13G2 Nx=1
XQQ6 nq nq VSS VSS npn13G2 Nx=1
XQQ7 nq nq VSS VSS npn13G2 Nx=1
XQQ8 nq nq VSS VSS npn13G2 Nx=1
XQQ9 nq nq VSS VSS npn13G2 Nx=1

* ---- VBH decoupling: 15 x 2.0 pF cap_cmim (the comparator's hold unit), on the output
* 30 pF holds VBH while bits switch and band-limits its noise; what the B array freezes
* of it at the hold is still about 18 uV at the top plate at ff_hot (noise bench, R20),
* mostly the bias's noise on vbp through the eight sources. Charging it after en takes
* about 2 us at 8I cold. VBL has none: 20 pF there needed about 10 us at I cold
* (ss_cold -40 C conversion failed).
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

.ends cictherm_fe
