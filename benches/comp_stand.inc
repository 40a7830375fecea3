* cictherm comparator stand-ins: supply, controls, bias, vcm, comparator and the top plate
* ---- supply (steps -10 mV at 13.30 us, during the hold, before bit 6) ----
Vdd VDDA 0 PWL(0 {vdd} 13.3u {vdd} 13.3002u {vdd-0.01})
* tighter abstol and chgtol: the bias's replica npn stopped the transient when cold
.options abstol=1e-13 chgtol=1e-16

* corner temperature as a node, for kT/q
Btk tk 0 V='temper+273.15'

* ---- controls: PWL for the transient plus a DC offset that holds en = smpt = 1 for the
* DC/AC analyses (set to 0 before the transient). 200 ps edges. ----
* en rises at 1 us; TRACK (smpt = 1) 4..8 us; bit k starts at 8.25 + (k-1) us:
* prst for its first 250 ns, strb in its last 250 ns.
Vent ent 0 PWL(0 0 1u 0 1.0002u {vdd})
Venx en ent DC {vdd}
Vsmt smptt 0 PWL(0 0 4u 0 4.0002u {vdd} 8u {vdd} 8.0002u 0)
Vsmx smpt smptt DC {vdd}
Vpr prst 0 PULSE(0 {vdd} 8.25u 0.2n 0.2n 0.25u 1u 6)
Vst strb 0 PULSE(0 {vdd} 9.0u 0.2n 0.2n 0.25u 1u 6)

* ---- blocks; 0 V sources measure each block's supply current ----
* the real bias (en rises at 1 us; bias_ok is high well before TRACK at 4 us)
Xb VDDA 0 en vbp vbn bias_ok cictherm_bias
Vdv VDDA vddv 0
Xv vddv 0 en vbp vbn vcm cictherm_vcm
Vdc VDDA vddc 0
Xc vddc 0 en vbp vbn smpt top vcm prst strb cmp cictherm_comp

* ---- stand-in top plate: C_A = 2.2 pF to VSS, C_B = 17.4 pF to the B bottoms, which rise
* from VSS to VBH = 0.76 V in 1 us from TRACK start (front end's 8I). Top switch: ideal
* 2 kohm (the cdac's own switch is not in this bench). Top at VSS before TRACK.
* Vd (0 in the transient) sets top - vcm in the DC/AC analyses.
Gtop vcm topi cur='v(vcm,topi)*(v(smpt) > 0.6 ? 5e-4 : 1e-13)'
Vd top topi DC 0 AC 1
Gtpd top 0 cur='v(top)*(v(actn) > 0.6 ? 5e-4 : 1e-13)'
Vactt actt 0 PWL(0 {vdd} 4u {vdd} 4.0002u 0)
Vactx actn actt DC {-vdd}
Cta top 0 2.2p
Ctb top bb 17.4p
Vbb bb 0 PWL(0 0 4u 0 5u 0.76)
* bit trials: a 1 pF coupling cap moves the floating top plate by the wanted input
Ck top stp 1p
Vstp stp 0 PWL(0 0)

* SR latch keeper: qb to VDDA through 1 kohm at time 0 only (operating points, search)
* (a nodeset is lost in gmin stepping, and the metastable latch failed 1 op in 19 samples)
Gkq VDDA xc.qb cur='1e-3*v(VDDA,xc.qb)/(1+exp((time-5n)/0.5n))'
