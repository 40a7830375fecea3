* cictherm repeatability estimate: comparator .noise plus kT/C, in degrees at the corner
* tracking: en = smpt = 1, prst = strb = 0 (the StrongARM's input pair loads the preamp)
.options sparse
* tighter abstol and chgtol: the second bias core's npn stopped the operating point of one
* mismatch sample (seed 1) after gmin and source stepping
.options abstol=1e-13 chgtol=1e-16
* rshunt 100 Gohm from every node: with the front end's switches every operating point
* at tt fell back to a transient one (Newton, gmin and source stepping failed); 10 pA at
* 1 V, noiseless, and the unit capacitors are read at 1 MHz
.options rshunt=1e11
Vdd VDDA 0 {vdd}
Btk tk 0 V='temper+273.15'
Ven en 0 {vdd}
Vsm smpt 0 {vdd}
Vpr prst 0 0
Vst strb 0 0
Xb VDDA 0 en vbp vbn bias_ok cictherm_bias
Xfe VDDA 0 vbp vbh vbl VDDA 0 0 0 0 0 0 0 0 0 cictherm_fe
Xv VDDA 0 en vbp vbn vcm cictherm_vcm
Xc VDDA 0 en vbp vbn smpt top vcm prst strb cmp cictherm_comp
* stand-in top plate: the top switch, C_A to VSS, C_B to VBH (tracking); Vd is the input of every .noise
XTs topi VDDA vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Vd top topi DC 0 AC 1
* the DAC's arrays while tracking: 1024 A units and the A dummy on VSS, 1024 B units and the
* B dummy on VBH, as kit cap_cmim (m = 1025; mm_ok = 0: stand-ins carry no mismatch)
XCta top 0 cap_cmim w=1.14u l=1.14u m=1025 mm_ok=0
XCtb top vbh cap_cmim w=3.275u l=3.28u m=1025 mm_ok=0
* single units for this run's Cu, alpha = C_B unit / Cu and the StrongARM's p-node MIM
Vcu cu 0 DC 0 AC 1
XCu cu 0 cap_cmim w=1.14u l=1.14u mm_ok=0
Vcb cb 0 DC 0 AC 1
XCb cb 0 cap_cmim w=3.275u l=3.28u mm_ok=0
Vcp cpn 0 DC 0 AC 1
XCpm cpn 0 cap_cmim w=18u l=18u mm_ok=0
* one of the ten hold-capacitor units of the comparator, for the hold's kT/C reference
Vch chu 0 DC 0 AC 1
XChu chu 0 cap_cmim w=36.5u l=36.5u mm_ok=0
* A second bias and front end for source 3, the nodes at the decision, alone with their
* loads there, as kit units at mu = 0.4 (code 410): VBH drives the set units of both
* arrays (410 A + 410 B, mu C_T, 8 pF at the typical cap corner), VBL the cleared B units
* (614 B, (1 - mu) C_B, 10.5 pF). What reaches the top plate is
* [410 Cu (1 + alpha) vbh + 614 Cu alpha vbl] / C_top; the two weights (0.38 and 0.51 at
* the typical cap corner) are set below from this run's Cu, alpha and C_top.
Xb2 VDDA 0 en vbp2 vbn2 ok2 cictherm_bias
Xfe2 VDDA 0 vbp2 vbh2 vbl2 VDDA 0 0 0 0 0 0 0 0 0 cictherm_fe
XCbh2a vbh2 0 cap_cmim w=1.14u l=1.14u m=410 mm_ok=0
XCbh2b vbh2 0 cap_cmim w=3.275u l=3.28u m=410 mm_ok=0
XCbl2 vbl2 0 cap_cmim w=3.275u l=3.28u m=614 mm_ok=0
* dec = wh v(vbh2) + wl v(vbl2); the gains are placeholders until the control sets them
Edh dec decm vbh2 0 0
Edl decm 0 vbl2 0 0
* what the hold freezes (R20): the top plate's charge, C_T top - C_B vbh, as a voltage,
* against the held vcm: hq = top - (C_B/C_T) vbh - vh; the weight is set below
Ehq hq hq1 top xc.vh 1
Ehb hq1 0 vbh 0 0
* source 3 through the preamp's pole (R20): noiseless, a VCCS into C with a VCCS load;
* C is set below to tau x 1 mS
Gfi 0 decf dec 0 1m
Gfl decf 0 decf 0 1m
Cfl decf 0 100p
* StrongARM input half, for its gm and current at the start of integration: the same tail and
* input devices (tail on), gates at the preamp's output common mode, drains at 0.2 V.
Exc xcm 0 xc.xt 0 1
XLTr lts 0 VDDA VDDA sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XL1r lp xcm lts VDDA sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL2r lp xcm lts VDDA sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Vlp lp 0 0.2

.control
set num_threads=1
* ---- one LSB and one degree at the top plate ----
* Cu and alpha = C_B unit / Cu from the single units (the generator's sides: A 1.14 um,
* B 3.275 x 3.28 um; 2.1318 fF and 7.8044 at the typical cap corner). A model run
* (model_only, set by benches/blocks.py) makes its one sweep for the pole here and reads
* them at its 1 MHz point, 100 points above 10 kHz: one operating point less
if $?model_only
ac dec 50 10k 1g
if abs(frequency[100]/1meg - 1) > 1e-9
  echo "noise: the sweep's point 100 is not at 1 MHz"
  quit 1
end
let icu = i(Vcu)[100]
let icb = i(Vcb)[100]
let icp = i(Vcp)[100]
let ich = i(Vch)[100]
else
ac lin 1 1meg 1meg
let icu = i(Vcu)
let icb = i(Vcb)
let icp = i(Vcp)
let ich = i(Vch)
end
let cu = mag(icu)/(2*pi*1meg)
let alpha = mag(icb)/mag(icu)
let cpm = mag(icp)/(2*pi*1meg)
let chu = mag(ich)/(2*pi*1meg)
let ch_pf = 10e12*chu
set chu_s = "$&chu"
echo "c_hold_pf = $&ch_pf"
let cu_ff = 1e15*cu
set cpm_s = "$&cpm"
echo "cu_ff = $&cu_ff"
echo "alpha = $&alpha"
set alpha_s = "$&alpha"
set cu_s = "$&cu"
let cb = mag(icb)/(2*pi*1meg)
set cb_s = "$&cb"
* each analysis makes a new plot: values carried across plots as strings. The model takes
* no figure in degrees or LSB: its runs skip this operating point and what reads it, and
* take the temperature from a unit's instance.
if not $?model_only
op
let tc0 = v(tk) - 273.15
let tc1 = tc0 + 1
let dvbe0 = v(vbh) - v(vbl)
let vbh0 = v(vbh)
let mu0 = $alpha_s*dvbe0/(vbh0 + $alpha_s*dvbe0)
set tc0_s = "$&tc0"
set tc1_s = "$&tc1"
set dvbe0_s = "$&dvbe0"
set vbh0_s = "$&vbh0"
set mu0_s = "$&mu0"
* one degree up as a DC sweep from the corner's temperature, so the second point starts
* from the first (a cold operating point at T + 1 failed at 85 C, tt and ff)
dc temp $tc0_s $tc1_s 1
let dvbe1 = v(vbh)[1] - v(vbl)[1]
let mu1 = $alpha_s*dvbe1/(v(vbh)[1] + $alpha_s*dvbe1)
set mu1_s = "$&mu1"
op
let tcheck = v(tk) - 273.15 - $tc0_s
echo "temp_restored_err = $&tcheck"
let codes_per_c = 1024*($mu1_s - $mu0_s)
let code_mu = 1024*$mu0_s
let dvbe_mv = 1e3*$dvbe0_s
set cpc_s = "$&codes_per_c"
echo "vbh_v = $vbh0_s"
echo "dvbe_mv = $&dvbe_mv"
echo "code_mu = $&code_mu"
echo "codes_per_c = $&codes_per_c"
let tkel = v(tk)
else
let tkel = @c.xcu.c1[temp] + 273.15
end
let kt = 1.380649e-23*tkel
set kt_s = "$&kt"
let gml = @n.xl1r.nsg13_lv_pmos[gm]
let il = abs(@n.xl1r.nsg13_lv_pmos[ids])
let vtn = @n.xc.xl5.nsg13_lv_nmos[vth]
set gml_s = "$&gml"
set il_s = "$&il"
set vtn_s = "$&vtn"
* a model run has swept for the pole above: it reads 10 kHz from the sweep's first point
if $?model_only
let gain = mag(v(xc.xr)[0] - v(xc.xt)[0])
let ctop = mag(i(Vd)[0])/(2*pi*10k)
else
ac lin 1 10k 10k
let gain = mag(v(xc.xr) - v(xc.xt))
let ctop = mag(i(Vd))/(2*pi*10k)
end
let ctop_pf = 1e12*ctop
set gain_s = "$&gain"
let ft_in = @n.xc.xp1.nsg13_lv_pmos[gm]/(2*pi*@n.xc.xp1.nsg13_lv_pmos[cgg])
let fmax = 3*ft_in
let ft_in_mhz = 1e-6*ft_in
echo "ft_in_mhz = $&ft_in_mhz"
set fmax_s = "$&fmax"
set ctop_s = "$&ctop"
echo "gain = $&gain"
echo "ctop_pf = $&ctop_pf"
if not $?model_only
let v_lsb_uv = 1e6*$cu_s*($vbh0_s + $alpha_s*$dvbe0_s)/ctop
set vlsb_s = "$&v_lsb_uv"
echo "v_lsb_uv = $&v_lsb_uv"
let v_degc_uv = v_lsb_uv*$cpc_s
set vdeg_s = "$&v_degc_uv"
echo "v_degc_uv = $&v_degc_uv"
end
* weights of VBH and VBL at the top plate for source 3, from this run's units and C_top
let w_vbh = 410*$cu_s*(1 + $alpha_s)/ctop
let w_vbl = 614*$cu_s*$alpha_s/ctop
set wh_s = "$&w_vbh"
set wl_s = "$&w_vbl"
echo "w_vbh = $&w_vbh"
echo "w_vbl = $&w_vbl"
alter Edh gain = $wh_s
alter Edl gain = $wl_s
* B array's share of the top plate: what the hold freezes of vbh
let w_hold = 1025*$cb_s/ctop
set whold_s = "$&w_hold"
echo "w_hold = $&w_hold"
let mw_hold = -w_hold
alter Ehb gain = $&mw_hold
* the preamp's pole, and its gain at the strobe: 500 ns after its reset (R20, R21); a model
* run has swept at the start
if not $?model_only
ac dec 50 10k 1g
end
let hp = mag(v(xc.xr) - v(xc.xt))
let hp0 = -999
let fp3 = -999
meas ac hp0 find hp at=10k
let hp3 = hp0/sqrt(2)
meas ac fp3 when hp=hp3
if (hp0 eq -999) or (fp3 eq -999)
  echo "noise: no preamp pole found"
  quit 1
end
let tau_pre = 1/(2*pi*fp3)
let tau_ns = 1e9*tau_pre
let gain_strobe = $gain_s*(1 - exp(-500n/tau_pre))
echo "tau_ns = $&tau_ns"
echo "gain_strobe = $&gain_strobe"
set gs_s = "$&gain_strobe"
let cfl = tau_pre*1m
alter Cfl = $&cfl

* ---- 1: preamp output noise, input-referred through the gain at the strobe ----
noise v(xc.xr,xc.xt) Vd dec 20 1k 1g 1
* the bench's own run keeps each term's integrated device noise for noise_post.py, which
* prints the largest devices; a model run skips it
if not $?model_only
set filetype=ascii
write noise_preamp.raw
end
* shares: pair (xp1, xp2), tail (xpt0..9), PTAT sinks (xn*), rppd loads (R8: they must make
* noise), reset switch (xsp). Per-device total vectors carry a trailing blank in their
* names, so the components are summed.
let pr2 = 0
foreach d xp1 xp2
  foreach s flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
    let pr2 = pr2 + onoise_total_n.xc.{$d}.nsg13_lv_pmos_{$s}^2
  end
end
let tl2 = 0
foreach d xpt0 xpt1 xpt2 xpt3 xpt4 xpt5 xpt6 xpt7 xpt8 xpt9
  foreach s flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
    let tl2 = tl2 + onoise_total_n.xc.{$d}.nsg13_lv_pmos_{$s}^2
  end
end
let sk2 = 0
foreach d xn1 xn1a xn1b xn2 xn2a xn2b xsp
  foreach s flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
    let sk2 = sk2 + onoise_total_n.xc.{$d}.nsg13_lv_nmos_{$s}^2
  end
end
let rl2 = 0
foreach d xrl1 xrl2
  let nzc = "onoise_total_n.xc.{$d}.nr1_body thermal noise"
  let rl2 = rl2 + nzc^2
  let nzc = "onoise_total_n.xc.{$d}.nr1_body 1/f noise"
  let rl2 = rl2 + nzc^2
  let nzc = "onoise_total_n.xc.{$d}.nr1_end 1 resistance thermal noise"
  let rl2 = rl2 + nzc^2
  let nzc = "onoise_total_n.xc.{$d}.nr1_end 2 resistance thermal noise"
  let rl2 = rl2 + nzc^2
  let nzc = "onoise_total_n.xc.{$d}.nr1_end 1 parasitic shot noise"
  let rl2 = rl2 + nzc^2
  let nzc = "onoise_total_n.xc.{$d}.nr1_end 2 parasitic shot noise"
  let rl2 = rl2 + nzc^2
end
let pre2 = pr2 + tl2 + sk2 + rl2
let pfl2 = onoise_total_n.xc.xp1.nsg13_lv_pmos_flicker^2 + onoise_total_n.xc.xp2.nsg13_lv_pmos_flicker^2
let pgg = onoise_total_n.xc.xp1.nsg13_lv_pmos_igig^2 + onoise_total_n.xc.xp2.nsg13_lv_pmos_igig^2
let preamp_uv = 1e6*sqrt(pre2)/$gs_s
let pair_uv = 1e6*sqrt(pr2)/$gs_s
let pair_flicker_uv = 1e6*sqrt(pfl2)/$gs_s
let pair_igig_uv = 1e6*sqrt(pgg)/$gs_s
let tail_uv = 1e6*sqrt(tl2)/$gs_s
let sink_uv = 1e6*sqrt(sk2)/$gs_s
let rl_uv = 1e6*sqrt(rl2)/$gs_s
let onz = onoise_total
let other_uv = 1e6*sqrt(onz^2 - pre2)/$gs_s
echo "preamp_uv = $&preamp_uv"
echo "pair_uv = $&pair_uv"
echo "pair_flicker_uv = $&pair_flicker_uv"
echo "pair_igig_uv = $&pair_igig_uv"
echo "tail_uv = $&tail_uv"
echo "sink_uv = $&sink_uv"
echo "rl_uv = $&rl_uv"
echo "inputs_through_preamp_uv = $&other_uv"
set preamp_s = "$&preamp_uv"

* ---- 2: what the hold freezes: the top plate's charge against the held vcm while
* tracking, top - (C_B/C_T) vbh - vh (R20), 1 Hz .. 3 ft of the input pair (above its ft
* the quasi-static model's induced gate noise of the pair, into the top plate and the
* hold capacitor, grows as f^2 without the channel following) ----
noise v(hq) Vd dec 20 1 $fmax_s 1
if not $?model_only
write noise_frozen.raw
end
let tot2 = onoise_total^2
let hold2 = 0
foreach d xsh xsd
  foreach s flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
    let hold2 = hold2 + onoise_total_n.xc.{$d}.nsg13_lv_nmos_{$s}^2
  end
end
let tops2 = 0
foreach s flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
  let tops2 = tops2 + onoise_total_n.xts.nsg13_lv_nmos_{$s}^2
end
let rest2 = tot2 - hold2 - tops2
let frozen_uv = 1e6*sqrt(tot2)
let hold_ktc_uv = 1e6*sqrt(hold2)
let hold_ktc_calc_uv = 1e6*sqrt($kt_s/(10*$chu_s))
let top_ktc_uv = 1e6*sqrt(tops2)
let top_ktc_calc_uv = 1e6*sqrt($kt_s/$ctop_s)
let vcm_bias_fe_uv = 1e6*sqrt(rest2)
echo "frozen_uv = $&frozen_uv"
echo "top_ktc_uv = $&top_ktc_uv"
echo "top_ktc_calc_uv = $&top_ktc_calc_uv"
echo "hold_ktc_uv = $&hold_ktc_uv"
echo "hold_ktc_calc_uv = $&hold_ktc_calc_uv"
echo "vcm_bias_fe_uv = $&vcm_bias_fe_uv"
set frozen_s = "$&frozen_uv"

* ---- 3: the front end at the decision through the preamp's pole, 10 kHz .. 10 GHz ----
noise v(decf) Vd dec 20 10k 10g 1
if not $?model_only
write noise_dec.raw
end
let fe_dec_uv = 1e6*onoise_total
echo "fe_dec_uv = $&fe_dec_uv"
set fe_s = "$&fe_dec_uv"

* ---- StrongARM estimate (not a .noise: it is a time-varying circuit). Each input device's
* white current noise 4kT*gamma*gm integrates on C_p for T_int = C_p*Vtn/I until the NMOS
* pair takes over: sigma^2 = 4kT*gamma/(gm*T_int) + 2kT*C_p/(gm*T_int)^2 (the second term:
* kT/C of the reset p nodes). gamma = 1, C_p = the 18 um square MIM from its unit in this
* run (489 fF at the typical cap corner) + 16 fF of devices (estimate).
let cp = $cpm_s + 16f
let cp_ff = 1e15*cp
echo "cp_ff = $&cp_ff"
let ktv = $kt_s
let tint = cp*$vtn_s/$il_s
let gmt = $gml_s*tint
let sl2 = 4*ktv/gmt + 2*ktv*cp/(gmt*gmt)
let latch_at_uv = 1e6*sqrt(sl2)
let latch_uv = latch_at_uv/$gs_s
let tint_ns = 1e9*tint
echo "tint_ns = $&tint_ns"
echo "latch_at_uv = $&latch_at_uv"
echo "latch_uv = $&latch_uv"

* ---- total, in LSB and in degrees at this corner ----
let total_uv = sqrt($preamp_s^2 + latch_uv^2 + $frozen_s^2 + $fe_s^2)
echo "total_uv = $&total_uv"
if not $?model_only
let total_lsb = total_uv/$vlsb_s
echo "total_lsb = $&total_lsb"
let repeat_c_rms = total_uv/$vdeg_s
echo "repeat_c_rms = $&repeat_c_rms"
end
.endc
.end
