* cictherm_vcm: common-mode reference buffer for the DAC top plate and the comparator's hold.
* vcm = VDDA - I_u*R1 - Vsg(replica of the comparator's input device at its current density).
* The comparator's input pair then has its common source at VDDA - I_u*R1, so I_u*R1 is the
* Vsd of its 20 uA tail. I_u*R1 = 0.34 V at tt (PTAT, a resistor ratio against the bias core):
* the tail unit's Vdsat (0.21 V tt, 0.16 V ss_cold, 0.25 V ff_hot, also ~PTAT) + 4 kT/q + room
* for a 25 mV input. (The plan's 0.15 V leaves that tail in triode.) vcm = 0.46 V ss_cold,
* 0.51 V tt, 0.59 V ff_hot.
* Structure: replica -> PMOS-pair error amplifier (1 unit tail) -> class-AB output stage.
* Loads: diode + series rppd (translinear) with a 3/4 cross-coupled NMOS pair: the output
* devices see I*R (a fixed number of n*kT/q) over a diode, so their current rises
* exponentially with the branch current: ~1.2 uA each at rest, tens of uA on demand
* (top plate + hold ~20 pC sourced at TRACK start, B array's 13 pC sunk over ~1 us).
* The loaded vcm node is the dominant pole (~42 pF tracking, its own 2 pF otherwise); the
* internal nodes are diode/resistor nodes at ~100 kohm and tens of fF.
* Quiescent 6.5 uA at tt (4.4 ss_cold, 8.9 ff_hot): replica 1 unit, tail 1 unit, mirror and
* output ~1.2 uA each. Settles to 2..7 uV of final 4 us into TRACK (scratch bench, TRACK
* 9 us after en), and is stable unloaded (~20 % overshoot on its own 2 pF).
* en low: all sources off (vbp = VDDA, vbn = VSS), every gate at its off rail, vcm at VSS.
.subckt cictherm_vcm VDDA VSS en vbp vbn vcm

* ---- en inverter. Minimum L: in this kit a 0.5u NMOS leaks ~9x more than a 0.13u one
* (halo), and leakage at ff_hot is what sets the sizes of every switch and gate here. ----
XIp enb en VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIn enb en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- replica: vref = VDDA - I_u*R1 - Vsg(input device) ----
* R1 = 170 kohm (0.5u x 333u rppd): 0.34 V at 2 uA, tt.
* header: opens the replica in power-down (no path from VDDA through R1 and the sink)
XSE r1t enb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR1 r1t s VSS rppd w=0.5u l=333u b=0
* 7 of the comparator input device's 34 fingers (6u/1u) at 2 uA: its current density, bulk
* on source like it.
XMR vref vref s s sg13_lv_pmos w=42u l=1u ng=7 ad=7.14p as=9.18p pd=44.4u ps=57.1u
* NMOS unit sink, 1 I_u.
XNR vref vbn VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2 pF on vref: the replica's noise (R1 alone is 53 nV/rtHz) is filtered to ~0.4 MHz, inside
* both sampling paths (the DAC's top switch and the hold switch), so the part of vcm's noise
* that they do not share stays small. Larger is quieter but slower: vref starts from VSS and
* settles with ~(R1 + 1/gm)*C = 0.4 us; 5 pF (1 us) still drifted at the end of TRACK.
XCR vref VSS cap_cmim w=36.5u l=36.5u

* ---- error amplifier: PMOS pair at 1 uA a side, tail 1 PMOS unit ----
XPT t vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* W/L = 20: weak inversion at 1 uA (gm ~ 27 uS); its tail keeps > 0.3 V above vref.
XPA a vref t VDDA sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XPB b vcm t VDDA sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u

* Loads, both sides alike: rppd in series with an NMOS diode, and a cross-coupled NMOS
* (3/4 of the diode) from the other side. The crossed pair cancels 3/4 of the diodes'
* differential conductance (gain x7, no extra current; it cannot latch, 3/4 < 1 for every
* corner because both are the same finger). Ra*I = ~75 mV on top of the diode sets the
* output devices' boost: their current grows exponentially with the branch current.
* side a rises when vcm rises: drives the NMOS pull-down.
XRA a ad VSS rppd w=0.5u l=147u b=0
XNA ad ad VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4
XXA ad bd VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=3
* pull-down: one finger of the diode's four plus the boost: ~1 uA at rest, >15 uA with the
* whole tail on side a (sinks the B array's 13 pC during TRACK).
XNO vcm a VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* side b falls when vcm rises: drives the PMOS pull-up through an NMOS/PMOS mirror.
XRB b bd VSS rppd w=0.5u l=147u b=0
XNB bd bd VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4
XXB bd ad VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=3
XNM c b cm VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* foot: opens the mirror branch in power-down (else c at VDDA leaks through XNM)
XSM cm en VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC c c VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* pull-up: 1:1 copy of the mirror branch (~1 uA at rest); sources the top plate's and the
* hold capacitor's ~20 pC at TRACK start at tens of uA.
XPO vcm c VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* own 2 pF on vcm keeps the output the dominant pole when the arrays are switched off
XCV1 vcm VSS cap_cmim w=26u l=26u
XCV2 vcm VSS cap_cmim w=26u l=26u

* ---- power-down: every source gate at its off rail, vref/t/ad/bd/vcm at VSS, c at VDDA ----
XSV vcm enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XST t enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSA ad enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSB bd enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSR vref enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSC c en VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends cictherm_vcm
