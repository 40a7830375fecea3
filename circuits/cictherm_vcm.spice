* cictherm_vcm: common-mode buffer for the DAC top plate and the comparator's hold.
.subckt cictherm_vcm VDDA VSS en vbp vbn vcm

* ---- en inverter. Minimum L: in this kit a 0.5u NMOS leaks ~9x more than a 0.13u one
* (halo), and leakage at ff_hot sets the sizes of every switch and gate here. ----
XIp enb en VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIn enb en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- replica: vref = VDDA - I_u*R1 - Vsg(comparator input device) ----
* header: opens the replica in power-down
XSE r1t enb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* R1 = 133 kohm: I_u*R1 (0.27 V at tt, PTAT, a ratio against the core's rppd) sets the
* comparator tail's Vsd, its Vdsat (0.16..0.26 V) plus ~2.4 kT/q. 0.34 V left the preamp
* pair 2.7 kT/q of Vds at ff, 85 C, 1.14 V (R11), 0.29 V still 3.9; this gives 4.7.
XR1 r1t s VSS rppd w=0.5u l=260u b=0
* 7 of the comparator input device's 34 fingers (6u/1u) at 2 uA: its current density, bulk
* on source like it (a 30 um finger has 0.1 V more Vsg than five 6 um ones)
XMR vref vref s s sg13_lv_pmos w=42u l=1u ng=7 ad=7.14p as=9.18p pd=44.4u ps=57.1u
XNR vref vbn VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2 pF: filters the replica's noise (R1 alone ~50 nV/rtHz) to ~0.4 MHz, inside both
* sampling paths; 5 pF settled too slowly from VSS for TRACK
XCR vref VSS cap_cmim w=36.5u l=36.5u

* ---- error amplifier: PMOS pair at 1 uA a side, tail 1 unit ----
XPT t vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* W/L = 20: weak inversion at 1 uA, gm ~27 uS
XPA a vref t VDDA sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XPB b fb t VDDA sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* loop probe, 0 V: benches/vcmstab.sp breaks the loop here
Vfb fb vcm DC 0

* Loads, both sides alike: rppd in series with an NMOS diode (5 fingers), and a crossed
* NMOS of 2 fingers from the other side. Crossed/diode = 2/5 adds 2/3 to the gain at no
* current and keeps the a/b poles high: at 3/4 a 3-sigma Vt offset of the crossed gates
* left 11 degrees (R10), and at 1/2 one sample of 30 kept 46. Ra*I over the diode boosts
* the output devices, whose current grows exponentially with the branch current: 200u
* (147u at 3/4) keeps the track loop's unity gain at 450..690 kHz, and vcm within 0.1 mV
* of final 3 us into TRACK at ss, -40 C, 1.26 V (147u: 2.7 mV still moving at its end).
* side a rises when vcm rises: drives the NMOS pull-down
XRA a ad VSS rppd w=0.5u l=200u b=0
XNA ad ad VSS VSS sg13_lv_nmos w=5u l=0.5u ng=5 ad=1.02p as=1.02p pd=8.04u ps=8.04u
XXA ad bd VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
* pull-down: one diode finger plus the boost, ~1.6 uA at rest, >15 uA with the whole tail on
* side a (the B array's 13 pC in TRACK)
XNO vcm a VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* side b falls when vcm rises: drives the PMOS pull-up through a mirror
XRB b bd VSS rppd w=0.5u l=200u b=0
XNB bd bd VSS VSS sg13_lv_nmos w=5u l=0.5u ng=5 ad=1.02p as=1.02p pd=8.04u ps=8.04u
XXB bd ad VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
XNM c b cm VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* foot: opens the mirror branch in power-down
XSM cm en VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC c c VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* pull-up: 1:1 copy of the mirror (~1.6 uA at rest); sources the top plate's and the hold's
* ~20 pC at TRACK start at tens of uA
XPO vcm c VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* own 3 pF: the output stays the dominant pole with the arrays switched off (2 pF with the
* 200u boost: 4 degrees less idle margin)
XCV1 vcm VSS cap_cmim w=26u l=26u
XCV2 vcm VSS cap_cmim w=26u l=26u
XCV3 vcm VSS cap_cmim w=26u l=26u

* ---- wire loads, estimates (0.1 fF/um of Metal2 plus 0.5 fF of vias a net) ----
Cw_vcm vcm VSS 9f   $ estimate: 80 um, output devices to the caps and the probe
Cw_vref vref VSS 7f $ estimate: 60 um, replica to its cap and XPA
Cw_t t VSS 2f       $ estimate: 15 um
Cw_a a VSS 5f       $ estimate: 40 um, pair drain, Ra, XNO gate
Cw_b b VSS 5f       $ estimate: 40 um, pair drain, Rb, XNM gate
Cw_ad ad VSS 4f     $ estimate: 30 um, diode and crossed gate
Cw_bd bd VSS 4f     $ estimate: 30 um, diode and crossed gate
Cw_c c VSS 3f       $ estimate: 20 um, mirror gates

* ---- power-down: every source gate at its off rail, vref/t/ad/bd/vcm at VSS, c at VDDA ----
XSV vcm enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XST t enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSA ad enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSB bd enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSR vref enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSC c en VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends cictherm_vcm
