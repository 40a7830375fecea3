* cictherm vcm buffer loop gain, broken at its feedback gate (Tian)

Vdd VDDA 0 {vdd}
Ven en 0 {vdd}
* smpt and the top switch's gate: vdd tracking, 0 idle
Vsm smpt 0 {vdd}
Vgt gt 0 {vdd}
Vpr prst 0 0
Vst strb 0 0

* the real bias
Xb VDDA 0 en vbp vbn bias_ok cictherm_bias
Xv VDDA 0 en vbp vbn vcm cictherm_vcm
Xc VDDA 0 en vbp vbn smpt top vcm prst strb cmp cictherm_comp

* top plate stand-in: the DAC's top switch and its A and B arrays (1024 units and the
* dummy each) as kit units (m: one draw for the whole array). The B bottoms sit on VBH in
* TRACK, an AC ground (30 pF in the front end): here on VSS, as the front end's HBTs left
* an operating point at -40 C unsolved in 1 of 30 samples.
XTs top gt vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCta top 0 cap_cmim w=1.14u l=1.14u m=1025
XCtb top 0 cap_cmim w=3.275u l=3.28u m=1025

* the floor plan's wire estimates between blocks (circuits/cictherm_ana.spice)
Cwvcm vcm 0 25f
Cwtop top 0 23f

* DC paths for the held nodes in idle: 10 Mohm, a pole at 0.8 kHz with their 20 pF, far
* below the crossover (1 Gohm left an idle operating point unsolved in 1 of 90 samples)
Rht top vcm 10Meg
Rhv xc.vh vcm 10Meg

* current injection into vcm, the driving side of the probe xv.vfb (fb - vcm)
Iinj 0 vcm DC 0 AC 0

* SR latch keeper: qb to VDDA through 1 kohm at time 0 only, for the operating point
* (a nodeset is lost in gmin stepping, and the metastable latch failed 1 op in 19 samples)
Gkq VDDA xc.qb cur='1e-3*v(VDDA,xc.qb)/(1+exp((time-5n)/0.5n))'

.control
set num_threads=1
set nf_s = 0
set pmw_s = 1e3
set k_s = 0
foreach ld track idle
  let k = $k_s + 1
  set k_s = "$&k"
  if k eq 2
    reset
    alter Vsm dc = 0
    alter Vgt dc = 0
  end
  op
  let vcm_v = v(vcm)
  echo "vcm_{$ld}_v = $&vcm_v"
* voltage injection: Tv = -v(vcm)/v(fb)
  alter @v.xv.vfb[acmag] = 1
  alter @Iinj[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(vcm)/v(xv.fb)
  set pv = $curplot
* current injection: Ti = I(driver)/I(gate), I(gate) = -i(probe)
  alter @v.xv.vfb[acmag] = 0
  alter @Iinj[acmag] = 1
  ac dec 40 1k 1g
  let ig = -i(v.xv.vfb)
  let ti = (1 - ig)/ig
  let tv = {$pv}.tv
  let tl = (tv*ti - 1)/(2 + tv + ti)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let t0 = -999
  let fu = -999
  let phu = -999
  meas ac t0 find tmag at=1k
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph at=fu
  let nf = $nf_s
  if (t0 eq -999) or (fu eq -999) or (phu eq -999)
    let nf = nf + 1
  end
  set nf_s = "$&nf"
  let pm = 180 + phu
  let ugf_khz = 1e-3*fu
  let dc_gain_db = 20*log10(t0)
  echo "pm_{$ld}_deg = $&pm"
  echo "ugf_{$ld}_khz = $&ugf_khz"
  echo "gain_{$ld}_db = $&dc_gain_db"
  let pmw = $pmw_s
  if pm lt pmw
    let pmw = pm
  end
  set pmw_s = "$&pmw"
end
let phase_margin_deg = $pmw_s
let meas_fail = $nf_s
echo "phase_margin_deg = $&phase_margin_deg"
echo "meas_fail = $&meas_fail"
.endc
.end
