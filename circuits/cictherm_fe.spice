* cictherm_fe: npn13G2 front end, VBL = Vbe at I, VBH = Vbe at 8I

.subckt cictherm_fe VDDA VSS vbp vbh vbl

* ---- sources: nine equal PMOS units from vbp (I = 2 uA each at tt, 27 C), 1 + 8
* L = 4u for low DIBL and mismatch, moderate inversion; no cascode fits the 0.37 V of
* Vsd left at ss, -40 C, 1.14 V (about three times Vdsat). Separate units, one per
* place of the 3x3 common centroid.
* 1x, the centre; its 55 mV more Vsd adds 0.3 % of I (0.1 mV of dVbe)
XP0 vbl vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 8x, the eight around it
XP1 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP2 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP3 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP4 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP5 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP6 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP7 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XP8 vbh vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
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

* ---- npn sides: ten equal Nx = 1 instances each, interleaved in common centroid
* The kit draws each npn13G2's area once (10 % sigma, whatever Nx): ten a side take
* sigma(dVbe) at 27 C from 3.4 mV to 0.9 to 1.25 mV (30 samples, sources included; R9)
* and keep Nx = 10's emitter area and current density.
XQL0 vbl vbl VSS VSS npn13G2 Nx=1
XQL1 vbl vbl VSS VSS npn13G2 Nx=1
XQL2 vbl vbl VSS VSS npn13G2 Nx=1
XQL3 vbl vbl VSS VSS npn13G2 Nx=1
XQL4 vbl vbl VSS VSS npn13G2 Nx=1
XQL5 vbl vbl VSS VSS npn13G2 Nx=1
XQL6 vbl vbl VSS VSS npn13G2 Nx=1
XQL7 vbl vbl VSS VSS npn13G2 Nx=1
XQL8 vbl vbl VSS VSS npn13G2 Nx=1
XQL9 vbl vbl VSS VSS npn13G2 Nx=1
XQH0 vbh vbh VSS VSS npn13G2 Nx=1
XQH1 vbh vbh VSS VSS npn13G2 Nx=1
XQH2 vbh vbh VSS VSS npn13G2 Nx=1
XQH3 vbh vbh VSS VSS npn13G2 Nx=1
XQH4 vbh vbh VSS VSS npn13G2 Nx=1
XQH5 vbh vbh VSS VSS npn13G2 Nx=1
XQH6 vbh vbh VSS VSS npn13G2 Nx=1
XQH7 vbh vbh VSS VSS npn13G2 Nx=1
XQH8 vbh vbh VSS VSS npn13G2 Nx=1
XQH9 vbh vbh VSS VSS npn13G2 Nx=1

* ---- VBH decoupling: 15 x 2.0 pF cap_cmim (the comparator's hold unit)
* 30 pF took VBH's own noise at the top plate from 23 to about 5 uV (ff_hot) and holds
* VBH while bits switch; charging it after en takes about 2 us at 8I cold. VBL has
* none: 20 pF there needed about 10 us at I cold (ss_cold -40 C conversion failed).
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
