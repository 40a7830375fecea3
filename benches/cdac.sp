cictherm cdac: the DAC alone, between stand-ins for the front end and vcm
.include benches/cdac_stand.inc

* controls at the VDDA level, 200 ps edges
* chp: 1 in power-down (0.6 to 1 us), then from the second TRACK on, power-down included
Vchp chp 0 PWL(0 0 0.6u 0 0.6002u {vdd} 1u {vdd} 1.0002u 0 9.5u 0 9.5002u {vdd})
* active 1.5 to 17.5 us; TRACK at 1.5 and 9.5 us, top plate open 250 ns before the bits
Vact act 0 PWL(0 0 1.5u 0 1.5002u {vdd} 17.5u {vdd} 17.5002u 0)
Vsmpt smpt 0 PWL(0 0 1.5u 0 1.5002u {vdd} 5.25u {vdd} 5.2502u 0 9.5u 0 9.5002u {vdd} 13.25u {vdd} 13.2502u 0)
Vsmp smp 0 PWL(0 0 1.5u 0 1.5002u {vdd} 5.5u {vdd} 5.5002u 0 9.5u 0 9.5002u {vdd} 13.5u {vdd} 13.5002u 0)
* codes 512, 389, 513, 511, a microsecond each, from 5.5 us (chp 0) and 13.5 us (chp 1)
Vb9 b9 0 PWL(0 0 5.5u 0 5.5002u {vdd} 6.5u {vdd} 6.5002u 0 7.5u 0 7.5002u {vdd} 8.5u {vdd} 8.5002u 0
+ 13.5u 0 13.5002u {vdd} 14.5u {vdd} 14.5002u 0 15.5u 0 15.5002u {vdd} 16.5u {vdd} 16.5002u 0)
Vb8 b8 0 PWL(0 0 6.5u 0 6.5002u {vdd} 7.5u {vdd} 7.5002u 0 8.5u 0 8.5002u {vdd} 9.5u {vdd} 9.5002u 0
+ 14.5u 0 14.5002u {vdd} 15.5u {vdd} 15.5002u 0 16.5u 0 16.5002u {vdd})
Vb7 b7 0 PWL(0 0 6.5u 0 6.5002u {vdd} 7.5u {vdd} 7.5002u 0 8.5u 0 8.5002u {vdd} 9.5u {vdd} 9.5002u 0
+ 14.5u 0 14.5002u {vdd} 15.5u {vdd} 15.5002u 0 16.5u 0 16.5002u {vdd})
Vb6 b6 0 PWL(0 0 8.5u 0 8.5002u {vdd} 9.5u {vdd} 9.5002u 0 16.5u 0 16.5002u {vdd})
Vb5 b5 0 PWL(0 0 8.5u 0 8.5002u {vdd} 9.5u {vdd} 9.5002u 0 16.5u 0 16.5002u {vdd})
Vb4 b4 0 PWL(0 0 8.5u 0 8.5002u {vdd} 9.5u {vdd} 9.5002u 0 16.5u 0 16.5002u {vdd})
Vb3 b3 0 PWL(0 0 8.5u 0 8.5002u {vdd} 9.5u {vdd} 9.5002u 0 16.5u 0 16.5002u {vdd})
Vb2 b2 0 PWL(0 0 6.5u 0 6.5002u {vdd} 7.5u {vdd} 7.5002u 0 8.5u 0 8.5002u {vdd} 9.5u {vdd} 9.5002u 0
+ 14.5u 0 14.5002u {vdd} 15.5u {vdd} 15.5002u 0 16.5u 0 16.5002u {vdd})
Vb1 b1 0 PWL(0 0 8.5u 0 8.5002u {vdd} 9.5u {vdd} 9.5002u 0 16.5u 0 16.5002u {vdd})
Vb0 b0 0 PWL(0 0 6.5u 0 6.5002u {vdd} 9.5u {vdd} 9.5002u 0 14.5u 0 14.5002u {vdd})

Xdut VDDA 0 smpt smp act chp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vbh vbl vcm top cictherm_cdac

.control
set num_threads=1
let nfail = 0
let mirmax = 0
* the stand-in front end (Vfe, 0 off, 1 on) turns on at 1 us
alter @vfe[pwl] = [ 0 0 1u 0 1.002u 1 ]
save i(Vdda) VDDA top vbh vbl vbhs vbls ncu ncb xdut.a9 xdut.bb9 xdut.bb0 xdut.bbd xdut.gs xdut.gt xdut.gap9 xdut.gan9 xdut.gbh9 xdut.gbl9 xdut.gap8 xdut.gan8 xdut.gbh8 xdut.gbl8 xdut.gap0 xdut.gan0 xdut.gbh0 xdut.gbl0 xdut.gbhd xdut.gbld
* from the all-zero state (uic), not an operating point
tran 0.5n 19u 0 5n uic

* ---- power-down: act = 0 with chp = 0, then with chp = 1 ----
let i0 = 1
let i1 = 1
meas tran i0 AVG i(Vdda) from=0.3u to=0.6u
meas tran i1 AVG i(Vdda) from=0.8u to=1u
if (i0 = 1) or (i1 = 1)
  let nfail = nfail + 1
end
let i_pd_na_chp0 = -i0*1e9
let i_pd_na_chp1 = -i1*1e9
let i_pd_na = max(i_pd_na_chp0, i_pd_na_chp1)
echo "i_pd_na_chp0 = $&i_pd_na_chp0"
echo "i_pd_na_chp1 = $&i_pd_na_chp1"

* ---- VBH, VBL (sources), unit capacitors, LSB ----
let vbh0 = -9
let vbl0 = -9
let cu = -9
let cb = -9
meas tran vbh0 FIND v(vbhs) AT=5u
meas tran vbl0 FIND v(vbls) AT=5u
meas tran cu FIND v(ncu) AT=5u
meas tran cb FIND v(ncb) AT=5u
if (vbh0 = -9) or (vbl0 = -9) or (cu = -9) or (cb = -9)
  let nfail = nfail + 1
end
* VDDA current while active: drivers and logic (the arrays draw from vbh, vbl, vcm)
let i_act = 1
meas tran i_act AVG i(Vdda) from=1.5u to=17.5u
if i_act = 1
  let nfail = nfail + 1
end
let i_act_na = -i_act*1e9
echo "i_act_na = $&i_act_na"
let alpha = cb/cu
let ct = 1024*(cu+cb)
let dvbe = vbh0 - vbl0
let vlsb = cu*(vbh0 + alpha*dvbe)/ct
let lsb_uv = vlsb*1e6
echo "alpha_arr = $&alpha"
echo "lsb_uv = $&lsb_uv"

* ---- each conversion: tracking error, pedestal, steps from the held level ----
* chp = 0 adds Q(D) = Cu (D VBH - (N - D) alpha dVbe) to the top plate, chp = 1 -Q(D)
set codes = ( 512 389 513 511 )
let settle_ns_chp0 = 0
let settle_ns_chp1 = 0
let step0 = vector(4)
let c = 0
while c < 2
  set cc = "$&c"
  set sx = chp1_
  if c = 0
    set sx = chp0_
  end
  let t0 = 1.5u + 8u*c
  let ttr = t0 + 3.749u
  let tho = t0 + 3.998u
  let vtr = -9
  let vho = -9
  meas tran vtr FIND v(top) AT=$&ttr
  meas tran vho FIND v(top) AT=$&tho
  if (vtr = -9) or (vho = -9)
    let nfail = nfail + 1
  end
  let track_err_uv = (vtr - 0.5)*1e6
  let inj_lsb = (vho - vtr)/vlsb
  echo "track_err_uv_chp$cc = $&track_err_uv"
  echo "inj_lsb_chp$cc = $&inj_lsb"
  let sgn = 1 - 2*c
  let settle = 0
  let k = 0
  while k < 4
    let kk = k + 1
    set code = $codes[$&kk]
    let d = $code
    let ts = t0 + 4u + 1u*k
    let tf = ts + 0.998u
    let te = ts + 0.99u
    let vf = -9
    meas tran vf FIND v(top) AT=$&tf
    if vf = -9
      let nfail = nfail + 1
    end
    let step = vf - vho
    let err_lsb = (step - sgn*cu*(d*vbh0 - alpha*(1024 - d)*dvbe)/ct)/vlsb
    let step_mv = step*1e3
    echo "step_mv_$sx$code = $&step_mv"
    echo "err_lsb_$sx$code = $&err_lsb"
    if c = 0
      let step0[k] = step
    else
      let mirror_lsb = (step + step0[k])/vlsb
      echo "mirror_lsb_$code = $&mirror_lsb"
      if abs(mirror_lsb) > mirmax
        let mirmax = abs(mirror_lsb)
      end
    end
    if d = 389
      let mu_code = d - sgn*step/vlsb
      echo "mu_code_chp$cc = $&mu_code"
    end
*   settling: last exit of a 1/4 LSB band around the bit's final value
    let band = 0.25*vlsb
    let e = abs(v(top) - vf)
    let s = -9
    meas tran s WHEN e=band FALL=LAST from=$&ts to=$&te
    if s = -9
      let nfail = nfail + 1
    end
    let settle_k = (s - ts)*1e9
    echo "settle_ns_$sx$code = $&settle_k"
    if settle_k > settle
      let settle = settle_k
    end
    let k = k + 1
  end
  if c = 0
    let settle_ns_chp0 = settle
  else
    let settle_ns_chp1 = settle
  end
  let c = c + 1
end
let mu_formula = 1024*alpha*dvbe/(vbh0 + alpha*dvbe)
echo "mu_formula = $&mu_formula"
let settle_ns = max(settle_ns_chp0, settle_ns_chp1)
echo "settle_ns_chp0 = $&settle_ns_chp0"
echo "settle_ns_chp1 = $&settle_ns_chp1"

* ---- break-before-make: a switch counts as on once |Vgs| > 0.2 V (NMOS gate above 0.2 V,
* PMOS gate below its source minus 0.2 V, top NMOS gate above vcm + 0.2 V); gap = time the
* switch reaches that minus the time its partner left it (must be > 0) ----
let nl = 0.2
let thh = vbh0 - 0.2
let thl = vbl0 - 0.2
let thc = 0.5 + 0.2
* name, partner leaving (gate, level, edge), switch arriving (gate, level, edge), after
set ev = ( )
set ev = ( $ev act_on_b9    gs nl FALL      gbh9 thh FALL   1.5u )
set ev = ( $ev act_on_top   gs nl FALL      gt thc RISE     1.5u )
set ev = ( $ev a9_set       gan9 nl FALL    gap9 thh FALL   5.5u )
set ev = ( $ev b8_hl        gbh8 thh RISE   gbl8 thl FALL   5.5u )
set ev = ( $ev a9_clr       gap9 thh RISE   gan9 nl RISE    6.5u )
set ev = ( $ev b8_lh        gbl8 thl RISE   gbh8 thh FALL   6.5u )
set ev = ( $ev a0_set       gan0 nl FALL    gap0 thh FALL   6.5u )
set ev = ( $ev b0_lh        gbl0 thl RISE   gbh0 thh FALL   6.5u )
set ev = ( $ev chp_trk_a9   gan9 nl FALL    gap9 thh FALL   9.5u )
set ev = ( $ev chp_trk_b8   gbh8 thh RISE   gbl8 thl FALL   9.5u )
set ev = ( $ev chp_trk_b0   gbh0 thh RISE   gbl0 thl FALL   9.5u )
set ev = ( $ev chp_a9_clr   gap9 thh RISE   gan9 nl RISE    13.5u )
set ev = ( $ev chp_b8_lh    gbl8 thl RISE   gbh8 thh FALL   13.5u )
set ev = ( $ev chp_bd_lh    gbld thl RISE   gbhd thh FALL   13.5u )
set ev = ( $ev chp_a9_set   gan9 nl FALL    gap9 thh FALL   14.5u )
set ev = ( $ev chp_b9_lh    gbl9 thl RISE   gbh9 thh FALL   14.5u )
set ev = ( $ev chp_b8_hl    gbh8 thh RISE   gbl8 thl FALL   14.5u )
set ev = ( $ev chp_a8_clr   gap8 thh RISE   gan8 nl RISE    14.5u )
set ev = ( $ev act_off_b9   gbh9 thh RISE   gs nl RISE      17.5u )
set ev = ( $ev act_off_b0   gbl0 thl RISE   gs nl RISE      17.5u )
set ev = ( $ev act_off_bd   gbhd thh RISE   gs nl RISE      17.5u )
set ev = ( $ev act_off_a9   gap9 thh RISE   gan9 nl RISE    17.5u )
let bbm_min_ns = 1e9
let nev = $#ev/8
let j = 0
while j < nev
  let j1 = 8*j + 1
  let j2 = j1 + 1
  let j3 = j1 + 2
  let j4 = j1 + 3
  let j5 = j1 + 4
  let j6 = j1 + 5
  let j7 = j1 + 6
  let j8 = j1 + 7
  set nm = $ev[$&j1]
  set goff = $ev[$&j2]
  set loff = $ev[$&j3]
  set doff = $ev[$&j4]
  set gon = $ev[$&j5]
  set lon = $ev[$&j6]
  set don = $ev[$&j7]
  set tev = $ev[$&j8]
  let lvoff = $loff
  let lvon = $lon
  let toff = -9
  let ton = -9
  meas tran toff WHEN v(xdut.$goff)=$&lvoff $doff=1 from=$tev
  meas tran ton WHEN v(xdut.$gon)=$&lvon $don=1 from=$tev
  if (toff = -9) or (ton = -9)
    let nfail = nfail + 1
  end
  let gap = (ton - toff)*1e9
  echo "bbm_ns_$nm = $&gap"
  if gap < bbm_min_ns
    let bbm_min_ns = gap
  end
  let j = j + 1
end

* ---- power-down whatever chp: with chp = 1, from 0.6 to 1 us, every VBH, VBL and top
* switch off, A on VSS and gS on; plates at VSS 1.5 us after act falls ----
let vdda0 = -9
meas tran vdda0 FIND v(VDDA) AT=0.8u
let pd_gates_ok = 1
foreach g gs gan9 gan0 gbh9 gbl9 gap9 gbh0 gbl0 gap0 gbhd gbld
  let gmin = -9
  meas tran gmin MIN v(xdut.$g) from=0.6u to=1u
  if (gmin = -9) or (vdda0 = -9)
    let nfail = nfail + 1
  end
  if gmin < vdda0 - 0.2
    let pd_gates_ok = 0
  end
end
let gmax = -9
meas tran gmax MAX v(xdut.gt) from=0.6u to=1u
if gmax = -9
  let nfail = nfail + 1
end
if gmax > 0.2
  let pd_gates_ok = 0
end
echo "pd_gates_ok = $&pd_gates_ok"
let pd_plates_mv = 0
foreach n top xdut.a9 xdut.bb9 xdut.bb0 xdut.bbd
  let vp = -9
  meas tran vp FIND v($n) AT=19u
  if vp = -9
    let nfail = nfail + 1
  end
  if abs(vp)*1e3 > pd_plates_mv
    let pd_plates_mv = abs(vp)*1e3
  end
end
echo "pd_plates_mv = $&pd_plates_mv"

* ---- excursions: top plate at TRACK start and power-down entry, VBH at TRACK start ----
let top_max = -9
let top_min = -9
let vbh_min = -9
meas tran top_max MAX v(top) from=1.5u to=2.5u
meas tran top_min MIN v(top) from=17.5u to=19u
meas tran vbh_min MIN v(vbh) from=1.5u to=2.5u
if (top_max = -9) or (top_min = -9) or (vbh_min = -9)
  let nfail = nfail + 1
end
let top_max_mv = top_max*1e3
let top_min_mv = top_min*1e3
let vbh_dip_mv = (vbh0 - vbh_min)*1e3
echo "top_max_mv = $&top_max_mv"
echo "top_min_mv = $&top_min_mv"
echo "vbh_dip_mv = $&vbh_dip_mv"

* ---- judged figures; a failed measure fails them ----
echo "meas_fail = $&nfail"
if nfail > 0
  let settle_ns = 1e6
  let bbm_min_ns = -1e6
  let i_pd_na = 1e6
end
echo "settle_ns = $&settle_ns"
* chp mirrors every step about the held level (worst of the four codes)
let mirror_max_lsb = mirmax
if nfail > 0
  let mirror_max_lsb = 99
end
echo "mirror_max_lsb = $&mirror_max_lsb"
echo "bbm_min_ns = $&bbm_min_ns"
echo "i_pd_na = $&i_pd_na"
.endc
.end
