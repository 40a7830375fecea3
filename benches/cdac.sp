cictherm cdac: the DAC alone, between ideal stand-ins for the front end and vcm
.include benches/cdac_stand.inc

* controls, VDDA level, 200 ps edges
Vact act 0 PWL(0 0 0.5u 0 0.5002u {vdd} 8.5u {vdd} 8.5002u 0)
Vsmpt smpt 0 PWL(0 0 0.5u 0 0.5002u {vdd} 4.25u {vdd} 4.2502u 0)
Vsmp smp 0 PWL(0 0 0.5u 0 0.5002u {vdd} 4.5u {vdd} 4.5002u 0)
Vb9 b9 0 PWL(0 0 4.5u 0 4.5002u {vdd} 5.5u {vdd} 5.5002u 0 6.5u 0 6.5002u {vdd} 7.5u {vdd} 7.5002u 0)
Vb8 b8 0 PWL(0 0 5.5u 0 5.5002u {vdd} 6.5u {vdd} 6.5002u 0 7.5u 0 7.5002u {vdd} 8.5u {vdd} 8.5002u 0)
Vb7 b7 0 PWL(0 0 5.5u 0 5.5002u {vdd} 6.5u {vdd} 6.5002u 0 7.5u 0 7.5002u {vdd} 8.5u {vdd} 8.5002u 0)
Vb6 b6 0 PWL(0 0 7.5u 0 7.5002u {vdd} 8.5u {vdd} 8.5002u 0)
Vb5 b5 0 PWL(0 0 7.5u 0 7.5002u {vdd} 8.5u {vdd} 8.5002u 0)
Vb4 b4 0 PWL(0 0 7.5u 0 7.5002u {vdd} 8.5u {vdd} 8.5002u 0)
Vb3 b3 0 PWL(0 0 7.5u 0 7.5002u {vdd} 8.5u {vdd} 8.5002u 0)
Vb2 b2 0 PWL(0 0 5.5u 0 5.5002u {vdd} 6.5u {vdd} 6.5002u 0 7.5u 0 7.5002u {vdd} 8.5u {vdd} 8.5002u 0)
Vb1 b1 0 PWL(0 0 7.5u 0 7.5002u {vdd} 8.5u {vdd} 8.5002u 0)
Vb0 b0 0 PWL(0 0 5.5u 0 5.5002u {vdd} 8.5u {vdd} 8.5002u 0)

Xdut VDDA 0 smpt smp act b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vbh vbl vcm top cictherm_cdac

.control
set num_threads=1
let nfail = 0

* ---- power-down: act = 0, every control 0, front end and vcm off ----
alter Vfe dc=0
save i(Vdda)
tran 1n 0.45u
let i_pd = -1
meas tran i_pd AVG i(Vdda) from=0.2u to=0.45u
if i_pd = -1
  let nfail = nfail + 1
end
let i_pd_na = -i_pd*1e9
echo "i_pd_na = $&i_pd_na"
destroy all

* ---- active: track, hold, four codes, power-down entry ----
alter Vfe dc=1
save i(Vdda) top vbh vbhs vbls ncu ncb xdut.gap8 xdut.gan8 xdut.gan9 xdut.gap9 xdut.gbh8 xdut.gbl8 xdut.gan0 xdut.gap0 xdut.gbh0 xdut.gbl0 xdut.gs xdut.gt xdut.gbh9 xdut.gbl9 xdut.gbld xdut.gbhd
tran 0.5n 9u 0 5n

* VBH, VBL at the end of the run (sources); fe is on throughout
let vbh0 = -9
let vbl0 = -9
let cu = -9
let cb = -9
meas tran vbh0 FIND v(vbhs) AT=5u
meas tran vbl0 FIND v(vbls) AT=5u
meas tran cu FIND v(ncu) AT=5u
meas tran cb FIND v(ncb) AT=5u
if vbh0 = -9
  let nfail = nfail + 1
end
if vbl0 = -9
  let nfail = nfail + 1
end
if cu = -9
  let nfail = nfail + 1
end
if cb = -9
  let nfail = nfail + 1
end
* average VDDA current while active (drivers and logic only; arrays draw from vbh, vbl, vcm)
let i_act = 1
meas tran i_act AVG i(Vdda) from=0.5u to=8.5u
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

let vtr = -9
let vho = -9
meas tran vtr FIND v(top) AT=4.249u
meas tran vho FIND v(top) AT=4.498u
if vtr = -9
  let nfail = nfail + 1
end
if vho = -9
  let nfail = nfail + 1
end
let track_err_uv = (vtr - 0.5)*1e6
let inj_lsb = (vho - vtr)/vlsb
echo "track_err_uv = $&track_err_uv"
echo "inj_lsb = $&inj_lsb"

* ---- ratio: top-plate step from hold at the end of each code ----
let vf512 = -9
let vf389 = -9
let vf513 = -9
let vf511 = -9
meas tran vf512 FIND v(top) AT=5.498u
meas tran vf389 FIND v(top) AT=6.498u
meas tran vf513 FIND v(top) AT=7.498u
meas tran vf511 FIND v(top) AT=8.498u
let err_lsb_512 = ((vf512 - vho) - cu*(512*vbh0 - alpha*512*dvbe)/ct)/vlsb
let err_lsb_389 = ((vf389 - vho) - cu*(389*vbh0 - alpha*635*dvbe)/ct)/vlsb
let err_lsb_513 = ((vf513 - vho) - cu*(513*vbh0 - alpha*511*dvbe)/ct)/vlsb
let err_lsb_511 = ((vf511 - vho) - cu*(511*vbh0 - alpha*513*dvbe)/ct)/vlsb
echo "err_lsb_512 = $&err_lsb_512"
echo "err_lsb_389 = $&err_lsb_389"
echo "err_lsb_513 = $&err_lsb_513"
echo "err_lsb_511 = $&err_lsb_511"
let dq = (vf389 - vho)/vlsb
let mu_code = 389 - dq
echo "mu_code = $&mu_code"
let mu_formula = 1024*alpha*dvbe/(vbh0 + alpha*dvbe)
echo "mu_formula = $&mu_formula"

* ---- settling: last exit of a 1/4 LSB band around each code's final value ----
let band = 0.25*vlsb
let e1 = abs(v(top) - vf512)
let e2 = abs(v(top) - vf389)
let e3 = abs(v(top) - vf513)
let e4 = abs(v(top) - vf511)
let s1 = -9
let s2 = -9
let s3 = -9
let s4 = -9
meas tran s1 WHEN e1=band FALL=LAST from=4.5u to=5.49u
meas tran s2 WHEN e2=band FALL=LAST from=5.5u to=6.49u
meas tran s3 WHEN e3=band FALL=LAST from=6.5u to=7.49u
meas tran s4 WHEN e4=band FALL=LAST from=7.5u to=8.49u
let settle_512_ns = (s1 - 4.5u)*1e9
let settle_389_ns = (s2 - 5.5u)*1e9
let settle_513_ns = (s3 - 6.5u)*1e9
let settle_511_ns = (s4 - 7.5u)*1e9
echo "settle_512_ns = $&settle_512_ns"
echo "settle_389_ns = $&settle_389_ns"
echo "settle_513_ns = $&settle_513_ns"
echo "settle_511_ns = $&settle_511_ns"
let m1 = (settle_512_ns + settle_389_ns + abs(settle_512_ns - settle_389_ns))/2
let m2 = (settle_513_ns + settle_511_ns + abs(settle_513_ns - settle_511_ns))/2
let settle_ns = (m1 + m2 + abs(m1 - m2))/2
echo "settle_ns = $&settle_ns"
if vf512 = -9
  let nfail = nfail + 1
end
if vf389 = -9
  let nfail = nfail + 1
end
if vf513 = -9
  let nfail = nfail + 1
end
if vf511 = -9
  let nfail = nfail + 1
end
if s1 = -9
  let nfail = nfail + 1
end
if s2 = -9
  let nfail = nfail + 1
end
if s3 = -9
  let nfail = nfail + 1
end
if s4 = -9
  let nfail = nfail + 1
end

* ---- break-before-make: a switch counts as on once |Vgs| > 0.2 V (NMOS gate above 0.2 V,
* PMOS gate below its source minus 0.2 V, top NMOS gate above vcm + 0.2 V); gap = time the
* on switch reaches that minus the time its partner left it (must be > 0) ----
let thh = vbh0 - 0.2
let thl = vbl0 - 0.2
let thc = 0.5 + 0.2
let bbm_min_ns = 1e9
let toff = -9
let ton = -9
meas tran toff WHEN v(xdut.gs)=0.2 FALL=1 from=0.5u
meas tran ton WHEN v(xdut.gbh9)=$&thh FALL=1 from=0.5u
if toff = -9
  let nfail = nfail + 1
end
if ton = -9
  let nfail = nfail + 1
end
let bbm_act_on_b9_ns = (ton - toff)*1e9
echo "bbm_act_on_b9_ns = $&bbm_act_on_b9_ns"
if bbm_act_on_b9_ns < bbm_min_ns
  let bbm_min_ns = bbm_act_on_b9_ns
end
let toff = -9
let ton = -9
meas tran toff WHEN v(xdut.gs)=0.2 FALL=1 from=0.5u
meas tran ton WHEN v(xdut.gt)=$&thc RISE=1 from=0.5u
if toff = -9
  let nfail = nfail + 1
end
if ton = -9
  let nfail = nfail + 1
end
let bbm_act_on_top_ns = (ton - toff)*1e9
echo "bbm_act_on_top_ns = $&bbm_act_on_top_ns"
if bbm_act_on_top_ns < bbm_min_ns
  let bbm_min_ns = bbm_act_on_top_ns
end
let toff = -9
let ton = -9
meas tran toff WHEN v(xdut.gan9)=0.2 FALL=1 from=4.5u
meas tran ton WHEN v(xdut.gap9)=$&thh FALL=1 from=4.5u
if toff = -9
  let nfail = nfail + 1
end
if ton = -9
  let nfail = nfail + 1
end
let bbm_a9_set_ns = (ton - toff)*1e9
echo "bbm_a9_set_ns = $&bbm_a9_set_ns"
if bbm_a9_set_ns < bbm_min_ns
  let bbm_min_ns = bbm_a9_set_ns
end
let toff = -9
let ton = -9
meas tran toff WHEN v(xdut.gbh8)=$&thh RISE=1 from=4.5u
meas tran ton WHEN v(xdut.gbl8)=$&thl FALL=1 from=4.5u
if toff = -9
  let nfail = nfail + 1
end
if ton = -9
  let nfail = nfail + 1
end
let bbm_b8_hl_ns = (ton - toff)*1e9
echo "bbm_b8_hl_ns = $&bbm_b8_hl_ns"
if bbm_b8_hl_ns < bbm_min_ns
  let bbm_min_ns = bbm_b8_hl_ns
end
let toff = -9
let ton = -9
meas tran toff WHEN v(xdut.gap9)=$&thh RISE=1 from=5.5u
meas tran ton WHEN v(xdut.gan9)=0.2 RISE=1 from=5.5u
if toff = -9
  let nfail = nfail + 1
end
if ton = -9
  let nfail = nfail + 1
end
let bbm_a9_clr_ns = (ton - toff)*1e9
echo "bbm_a9_clr_ns = $&bbm_a9_clr_ns"
if bbm_a9_clr_ns < bbm_min_ns
  let bbm_min_ns = bbm_a9_clr_ns
end
let toff = -9
let ton = -9
meas tran toff WHEN v(xdut.gbl8)=$&thl RISE=1 from=5.5u
meas tran ton WHEN v(xdut.gbh8)=$&thh FALL=1 from=5.5u
if toff = -9
  let nfail = nfail + 1
end
if ton = -9
  let nfail = nfail + 1
end
let bbm_b8_lh_ns = (ton - toff)*1e9
echo "bbm_b8_lh_ns = $&bbm_b8_lh_ns"
if bbm_b8_lh_ns < bbm_min_ns
  let bbm_min_ns = bbm_b8_lh_ns
end
let toff = -9
let ton = -9
meas tran toff WHEN v(xdut.gan0)=0.2 FALL=1 from=5.5u
meas tran ton WHEN v(xdut.gap0)=$&thh FALL=1 from=5.5u
if toff = -9
  let nfail = nfail + 1
end
if ton = -9
  let nfail = nfail + 1
end
let bbm_a0_set_ns = (ton - toff)*1e9
echo "bbm_a0_set_ns = $&bbm_a0_set_ns"
if bbm_a0_set_ns < bbm_min_ns
  let bbm_min_ns = bbm_a0_set_ns
end
let toff = -9
let ton = -9
meas tran toff WHEN v(xdut.gbl0)=$&thl RISE=1 from=5.5u
meas tran ton WHEN v(xdut.gbh0)=$&thh FALL=1 from=5.5u
if toff = -9
  let nfail = nfail + 1
end
if ton = -9
  let nfail = nfail + 1
end
let bbm_b0_lh_ns = (ton - toff)*1e9
echo "bbm_b0_lh_ns = $&bbm_b0_lh_ns"
if bbm_b0_lh_ns < bbm_min_ns
  let bbm_min_ns = bbm_b0_lh_ns
end
let toff = -9
let ton = -9
meas tran toff WHEN v(xdut.gbl9)=$&thl RISE=1 from=8.5u
meas tran ton WHEN v(xdut.gs)=0.2 RISE=1 from=8.5u
if toff = -9
  let nfail = nfail + 1
end
if ton = -9
  let nfail = nfail + 1
end
let bbm_act_off_b9_ns = (ton - toff)*1e9
echo "bbm_act_off_b9_ns = $&bbm_act_off_b9_ns"
if bbm_act_off_b9_ns < bbm_min_ns
  let bbm_min_ns = bbm_act_off_b9_ns
end
let toff = -9
let ton = -9
meas tran toff WHEN v(xdut.gbh0)=$&thh RISE=1 from=8.5u
meas tran ton WHEN v(xdut.gs)=0.2 RISE=1 from=8.5u
if toff = -9
  let nfail = nfail + 1
end
if ton = -9
  let nfail = nfail + 1
end
let bbm_act_off_b0_ns = (ton - toff)*1e9
echo "bbm_act_off_b0_ns = $&bbm_act_off_b0_ns"
if bbm_act_off_b0_ns < bbm_min_ns
  let bbm_min_ns = bbm_act_off_b0_ns
end
let toff = -9
let ton = -9
meas tran toff WHEN v(xdut.gbld)=$&thl RISE=1 from=8.5u
meas tran ton WHEN v(xdut.gs)=0.2 RISE=1 from=8.5u
if toff = -9
  let nfail = nfail + 1
end
if ton = -9
  let nfail = nfail + 1
end
let bbm_act_off_bd_ns = (ton - toff)*1e9
echo "bbm_act_off_bd_ns = $&bbm_act_off_bd_ns"
if bbm_act_off_bd_ns < bbm_min_ns
  let bbm_min_ns = bbm_act_off_bd_ns
end
let toff = -9
let ton = -9
meas tran toff WHEN v(xdut.gap8)=$&thh RISE=1 from=8.5u
meas tran ton WHEN v(xdut.gan8)=0.2 RISE=1 from=8.5u
if toff = -9
  let nfail = nfail + 1
end
if ton = -9
  let nfail = nfail + 1
end
let bbm_act_off_a8_ns = (ton - toff)*1e9
echo "bbm_act_off_a8_ns = $&bbm_act_off_a8_ns"
if bbm_act_off_a8_ns < bbm_min_ns
  let bbm_min_ns = bbm_act_off_a8_ns
end
echo "bbm_min_ns = $&bbm_min_ns"

* ---- top-plate excursions at act rising (TRACK start) and act falling ----
let top_max = -9
let top_min = -9
meas tran top_max MAX v(top) from=0.5u to=1.5u
meas tran top_min MIN v(top) from=8.5u to=9u
if top_max = -9
  let nfail = nfail + 1
end
if top_min = -9
  let nfail = nfail + 1
end
let top_max_mv = top_max*1e3
let top_min_mv = top_min*1e3
echo "top_max_mv = $&top_max_mv"
echo "top_min_mv = $&top_min_mv"
let vbh_min = -9
meas tran vbh_min MIN v(vbh) from=0.5u to=1.5u
if vbh_min = -9
  let nfail = nfail + 1
end
let vbh_dip_mv = (vbh0 - vbh_min)*1e3
echo "vbh_dip_mv = $&vbh_dip_mv"
echo "meas_fail = $&nfail"
.endc
.end
