* cictherm_bias: delta-Vgs PTAT beta-multiplier on rppd, with start-up and bias_ok
.subckt cictherm_bias VDDA VSS en vbp vbn bias_ok

* ---- enable inverter
* logic devices: a short NMOS and a 0.5u PMOS leak least at ff, 85 C
XENP enb en VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XENN enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- core PMOS mirror, 2:1
* P1 is the PMOS unit itself at 2 uA: its gm is vbp's only conductance. With the whole
* analog part on vbp the core closed in on its current with ~0.6 us at ff_hot while P1
* carried 1 uA (bias_ok's lead then spread with sigma 0.32 us over mismatch); at 2 uA
* vbp's pole is 1.8x faster.
XP1 vbp vbp VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* P2: the unit's width at twice its length, 1 uA (W = 1u or 2u devices carry 4 to 17 %
* more per um, varying with corner)
XP2 gc vbp VDDA VDDA sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- core NMOS pair, density 8:1, I2 = dVgs / RC
* one device each of the whole width (4 and 64 fingers of 2u/4u: one mismatch draw for
* the whole width). M1 at 1 uA is at an eighth of the NMOS unit's density, near weak
* inversion: dVgs ~ n (kT/q) ln 8, PTAT within 1.1 % from -40 to 85 C (at the unit's own
* density the current ran as T^1.3). M2 carries 2 uA at an eighth of M1's density.
XM1 ng ng VSS VSS sg13_lv_nmos w=8u l=4u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XM2 m2d ng ns VSS sg13_lv_nmos w=128u l=4u ng=64 ad=24.32p as=24.92p pd=152.32u ps=156.92u
* 2 uA at tt, 27 C (front end 17.97 uA, 9 units)
XRC ns VSS VSS rppd w=0.5u l=68u b=0
* cascode of M2: MC1 (two units, diode) lifts gc one Vgs above ng and MC drops it again,
* so M2's drain follows ng, not VDDA (uncascoded, the current moved 30 %/V; now 0.7 %
* from 1.14 to 1.26 V)
XMC1A gc gc mc1 VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMC1B mc1 gc ng VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* MC two units wide: it carries M2's 2 uA at MC1's density
XMC mcd gc m2d VSS sg13_lv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* M2's drain switch: a short off NMOS cuts the wide long M2's leakage in power-down
* (tens of nA at ff, 85 C); on, it drops a few mV
XSWM2 vbp en mcd VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- vbn leg
* PN: the core's PMOS, 8.2u long: its Vsd exceeds P1's by 0.28 V, worth 2 %
XPN vbn vbp VDDA VDDA sg13_lv_pmos w=4u l=8.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* two NMOS units in series (half the unit's W/L at half its current): vbn is the
* unit's gate voltage for 2 uA
XNN1 vbn vbn nn1 VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNN2 nn1 vbn VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- power-down clamps: vbp to VDDA, ng and vbn to VSS
XPDP vbp en VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPDG ng enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPDN vbn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- start-up (the zero state has vbp = VDDA, ng = vbn = VSS)
* weak pull-up of su, 63 to 91 nA over corners and supplies, on while en is high
XSU1 su1 enb VDDA VDDA sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSU2 su2 enb su1 VDDA sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSU3 su3 enb su2 VDDA sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSU4 su enb su3 VDDA sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* kill: an NMOS unit on vbn pulls su to ~3 mV once the vbn leg is up
XSUN su vbn VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSUC su enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* clamp: su at two Vgs, not VDDA, so the injector fades as ng nears its level and no
* longer grows with VDDA (unclamped, en rising at 1.26 V, -40 C ran the front end to
* 1.34 x at fs and 1.7 x at ss)
XSUD1 su su sud VSS sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSUD2 sud sud VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* injector, vbp into ng: both mirrors start at once, from below. M1 sinks what it
* injects, so this current sets how far ng runs ahead of the heavily loaded vbp: with
* the clamp, 4u wide reached 1.10 x at ss_cold, 1.26 V; 2u stays within 0.4 %.
XINJ inj su ng VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* the injector's drain switch: alone, the 0.5u injector leaked 25 nA at ff, 85 C
XSWI vbp en inj VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- bias_ok: replica of the front end's 8I branch at a quarter unit (0.5 uA)
* PR: the unit's inversion level (same W, 4x L), so the same Vsd at saturation; 64 um^2
XPR qb vbp VDDA VDDA sg13_lv_pmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* npn diode over RE1: qb = VBH + 75 to 120 mV, so at low VDDA the replica loses its
* current before the 8I branch does
XQR qb qb qe1 VSS npn13G2 Nx=1
XRE1 qe1 VSS VSS rppd w=0.5u l=560u b=0
* QS copies it into PD (vq). RE1/RE2 drop 110 to 185 mV: the kit gives each npn 10 %
* of Is mismatch, 14 % on a bare QR/QS mirror (bias_ok stuck low in 4 of 16 samples),
* ~2 % with them
XQS vq qb qe2 VSS npn13G2 Nx=1
XRE2 qe2 VSS VSS rppd w=0.5u l=560u b=0
* PD/PM 32 um^2 each: 64 um^2 put 1.6 pF on vq and cost 0.6 us at ss_cold
XPD vq vq VDDA VDDA sg13_lv_pmos w=2u l=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPM okp vq VDDA VDDA sg13_lv_pmos w=2u l=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* threshold sink NT: a quarter of M2 (16 fingers, one device) with its own cascode,
* RT = 4.56 RC. Settled, the replica exceeds NT by 8.2 to 8.7 % over corners
* (mismatch sigma 2.0 %, 20 samples at tt); NT equals it with the core at about 90 %.
* Same devices and resistor as the core: the threshold tracks process and temperature.
XNTC1 okp gc ntc VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNTC2 ntc gc ntd VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNT ntd ng nts VSS sg13_lv_nmos w=32u l=4u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
XRT nts VSS VSS rppd w=0.5u l=310u b=0
* power-down: vq to VDDA, okp to VSS
XVQP vq en VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XOKC okp enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* clamp (a copy of NT's cascode): while NT wins it holds okp near the cascode level, so
* NT stays saturated and okp rises within ~0.1 us once the replica wins (in triode
* NT's 16 gates had to recharge: 2 us late); off at the decision level
XCLS clm enb VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCL1 clm gc cl1 VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCL2 cl1 gc okp VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* hysteresis: ~15 % more replica once ok; bias_ok falls under ~70 % or with en
XHY1 hy okb VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHY2 okp vq hy VDDA sg13_lv_pmos w=0.5u l=32u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- okp -> rising-edge delay -> bias_ok = en AND ok
XI1P okb okp VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI1N okb okp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* delay: a quarter unit (0.5 uA at tt) charges CD, which discharges at once
XDP1 dpm vbp VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDP2 dly okb dpm VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XDN dly okb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 0.6 pF, ~0.6 us at tt: the replica trips near 90 % and the 8I branch must pass 95 %
* first; 0.3 pF gave 0.17 us less lead (0.81 us at ff_hot, 1.14 V), before mismatch
XCD dly VSS cap_cmim w=20u l=20u
XI2P dlyb dly VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI2N dlyb dly VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* NOR(dlyb, enb)
XNRP1 nrm enb VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNRP2 bias_ok dlyb nrm VDDA sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNRN1 bias_ok enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNRN2 bias_ok dlyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- wire loads inside the block: ESTIMATES (80 x 60 um, the floor plan in doc/),
* 0.1 fF/um of Metal2 or Metal3 to VSS, until the block is drawn; the runs between
* blocks are in cictherm_ana
* ng: M1, M2 and NT interleaved in one array, 200 um
CWNG ng VSS 20f
* vbp: P1, P2, PN, PR, DP1, 120 um, and 60 um to the block's edge
CWBP vbp VSS 18f
* gc: MC1, MC, the NT and clamp cascodes, 80 um
CWGC gc VSS 8f
* qb, vq, okp: replica, mirror and comparison, 60, 40 and 60 um
CWQB qb VSS 6f
CWVQ vq VSS 4f
CWOK okp VSS 6f
* vbn: PN leg and XSUN, 40 um, and 40 um to the block's edge
CWBN vbn VSS 8f
* bias_ok: NOR to the block's edge, 40 um
CWBO bias_ok VSS 4f

.ends cictherm_bias
