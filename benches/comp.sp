* cictherm comparator bench: gain, margins, offset, decisions, timing, currents, supply step
.include benches/comp_stand.inc
* rshunt 1 Tohm from every node: each operating point converges directly (without it, at
* tt, 1.14 V one search step fell back to a transient op, and at ss, bcs, -40 C, 1.26 V
* the DC sweep failed in the replica npn); 1 pA at most, 0.3 uV on the hold in 5 us.
* Not in the model's offset deck, whose mismatch samples 4 and 21 then lost their first
* operating point
.options rshunt=1e12

.control
set num_threads=1
save all
let nfail = 0
* ================= DC: gain, offset, margins (en = smpt = 1, vh = vcm) =================
op
let tkel = v(tk)
let ktq = 8.617333e-5*tkel
set ktq_s = "$&ktq"
let vcm_v = v(vcm)
let vhalf = v(VDDA)/2
set vhalf_s = "$&vhalf"
echo "vcm_v = $&vcm_v"
dc Vd -1m 1m 0.1m
let dd = v(xc.xr) - v(xc.xt)
let gp = -999
let gn = -999
let g0 = -999
meas dc gp find dd at=0.5m
meas dc gn find dd at=-0.5m
meas dc g0 find dd at=0
if (gp eq -999) or (gn eq -999) or (g0 eq -999)
  let nfail = nfail + 1
end
let gain = (gp - gn)/1m
* systematic input offset of the preamp (top - vh at which its outputs balance)
let os_pre_uv = -1e6*g0/gain
echo "gain = $&gain"
set gain_s = "$&gain"
set ospre_s = "$&os_pre_uv"
* tau from the differential -3 dB frequency
ac dec 50 10k 1g
let h = mag(v(xc.xr) - v(xc.xt))
let h0 = -999
let f3 = -999
meas ac h0 find h at=10k
let h3 = h0/sqrt(2)
meas ac f3 when h=h3
if (h0 eq -999) or (f3 eq -999)
  let nfail = nfail + 1
end
let tau_ns = 1e9/(2*3.14159265*f3)
echo "tau_ns = $&tau_ns"
let tau_s = tau_ns*1e-9
set tau_s = "$&tau_s"
* Vds margins at +25 and -25 mV: strict = (|Vds| - |Vdsat|)/(kT/q) (Vdsat from PSP), and
* plain |Vds|/(kT/q) (the weak-inversion saturation reading), smallest of all preamp devices
set ms_s = 1e3
set mp_s = 1e3
set mk_s = 1e3
foreach vv 25m -25m
  alter Vd dc = $vv
  op
  let ktq = $ktq_s
* tail: the ten units share their nodes
  let vds = abs(@n.xc.xpt0.nsg13_lv_pmos[vds])
  let vdss = abs(@n.xc.xpt0.nsg13_lv_pmos[vdss])
  let ms = (vds - vdss)/ktq
  let mstrict = $ms_s
  if ms lt mstrict
    set ms_s = "$&ms"
  end
  let mp = vds/ktq
  let mplain = $mp_s
  if mp lt mplain
    set mp_s = "$&mp"
  end
  let vds = abs(@n.xc.xp1.nsg13_lv_pmos[vds])
  let vdss = abs(@n.xc.xp1.nsg13_lv_pmos[vdss])
  let ms = (vds - vdss)/ktq
  let mstrict = $ms_s
  if ms lt mstrict
    set ms_s = "$&ms"
  end
  let mp = vds/ktq
  let mplain = $mp_s
  if mp lt mplain
    set mp_s = "$&mp"
  end
  let vds = abs(@n.xc.xp2.nsg13_lv_pmos[vds])
  let vdss = abs(@n.xc.xp2.nsg13_lv_pmos[vdss])
  let ms = (vds - vdss)/ktq
  let mstrict = $ms_s
  if ms lt mstrict
    set ms_s = "$&ms"
  end
  let mp = vds/ktq
  let mplain = $mp_s
  if mp lt mplain
    set mp_s = "$&mp"
  end
  let vds = abs(@n.xc.xn1.nsg13_lv_nmos[vds])
  let vdss = abs(@n.xc.xn1.nsg13_lv_nmos[vdss])
  let ms = (vds - vdss)/ktq
  let mstrict = $ms_s
  if ms lt mstrict
    set ms_s = "$&ms"
  end
  let msink = $mk_s
  if ms lt msink
    set mk_s = "$&ms"
  end
  let mp = vds/ktq
  let mplain = $mp_s
  if mp lt mplain
    set mp_s = "$&mp"
  end
  let vds = abs(@n.xc.xn2.nsg13_lv_nmos[vds])
  let vdss = abs(@n.xc.xn2.nsg13_lv_nmos[vdss])
  let ms = (vds - vdss)/ktq
  let mstrict = $ms_s
  if ms lt mstrict
    set ms_s = "$&ms"
  end
  let msink = $mk_s
  if ms lt msink
    set mk_s = "$&ms"
  end
  let mp = vds/ktq
  let mplain = $mp_s
  if mp lt mplain
    set mp_s = "$&mp"
  end
* series pair of half-unit sinks: as one device of twice the length
  let vds = abs(@n.xc.xn1a.nsg13_lv_nmos[vds]) + abs(@n.xc.xn1b.nsg13_lv_nmos[vds])
  let vdss = abs(@n.xc.xn1a.nsg13_lv_nmos[vdss])
  let ms = (vds - vdss)/ktq
  let mstrict = $ms_s
  if ms lt mstrict
    set ms_s = "$&ms"
  end
  let msink = $mk_s
  if ms lt msink
    set mk_s = "$&ms"
  end
  let vds = abs(@n.xc.xn2a.nsg13_lv_nmos[vds]) + abs(@n.xc.xn2b.nsg13_lv_nmos[vds])
  let vdss = abs(@n.xc.xn2a.nsg13_lv_nmos[vdss])
  let ms = (vds - vdss)/ktq
  let mstrict = $ms_s
  if ms lt mstrict
    set ms_s = "$&ms"
  end
  let msink = $mk_s
  if ms lt msink
    set mk_s = "$&ms"
  end
end
alter Vd dc = 0
let vds_margin_kt = $ms_s
let vds_min_kt = $mp_s
echo "vds_margin_kt = $&vds_margin_kt"
echo "vds_min_kt = $&vds_min_kt"
* the PTAT sinks alone, |Vds| - Vdsat (R11)
let sink_margin_kt = $mk_s
echo "sink_margin_kt = $&sink_margin_kt"

* every transient at steps of at most 5 ns (ngspice's default is the print step, 0.5 or
* 1 ns): at tt, both supply ends, a third of the CPU; vref_step within 0.003 uV, the
* inputs at the strobe within 0.02 uV, vcm's figures within 0.3 uV, t_cmp within 0.3 ns;
* the offset search's last 8 uV step turned (an offset within +-8 uV either way)
* ================= offset: bisection on top - vh, hold closed =================
* Decisions with the product's bit timing from t = 0 (prst 10..260 ns, strb 750..1000 ns),
* ten halvings from 4.096 mV: the input at which cmp flips, to 8 uV, within +-8.2 mV.
let vdd0 = v(VDDA)
set vdd_s = "$&vdd0"
alter @Vpr[pulse] = [ 0 $vdd_s 10n 0.2n 0.2n 0.25u 2u 1 ]
alter @Vst[pulse] = [ 0 $vdd_s 0.75u 0.2n 0.2n 0.25u 2u 1 ]
set x_s = 0
set dx_s = 4.096m
foreach k 1 2 3 4 5 6 7 8 9 10
  alter Vd dc = $x_s
  tran 1n 0.995u 0 5n
  let dk = -999
  meas tran dk find v(cmp) at=0.99u
  let nf = nfail
  if dk eq -999
    let nfail = nf + 1
  end
  let x = $x_s
  let dx = $dx_s
  if dk gt $vhalf_s
    let x = x - dx
  else
    let x = x + dx
  end
  let dx = dx/2
  set x_s = "$&x"
  set dx_s = "$&dx"
end
alter Vd dc = 0
alter @Vpr[pulse] = [ 0 $vdd_s 8.25u 0.2n 0.2n 0.25u 1u 6 ]
alter @Vst[pulse] = [ 0 $vdd_s 9.0u 0.2n 0.2n 0.25u 1u 6 ]
let os_search_uv = 1e6*$x_s
if abs(os_search_uv) gt 8000
  let nfail = nfail + 1
end
set ossr_s = "$&os_search_uv"
let os_latch_uv = os_search_uv - $ospre_s
echo "os_search_uv = $&os_search_uv"
echo "os_latch_uv = $&os_latch_uv"

* ================= transient, pass 1: hold pedestal, coupling ratio, vcm drift =================
* vcm_drift_uv: vcm's change over the last 0.5 us of TRACK (R2: settled when top and hold open)
alter Venx dc = 0
alter Vsmx dc = 0
alter Vactx dc = 0
alter @Vstp[pwl] = [ 0 0 8.1u 0 8.1002u 10m ]
tran 1n 8.2u 0 5n
let pd1 = -999
let pd2 = -999
let tp1 = -999
let tp2 = -999
let vtrk = -999
let vtrk5 = -999
meas tran pd1 find v(xc.vh) at=8.09u
meas tran tp1 find v(top) at=8.09u
meas tran tp2 find v(top) at=8.19u
meas tran ipdv avg i(Vdv) from=0.2u to=0.95u
meas tran ipdc avg i(Vdc) from=0.2u to=0.95u
meas tran vtrk find v(vcm) at=7.99u
meas tran vtrk5 find v(vcm) at=7.49u
let vcm_drift_uv = 1e6*(vtrk - vtrk5)
echo "vcm_drift_uv = $&vcm_drift_uv"
if (pd1 eq -999) or (tp1 eq -999) or (tp2 eq -999) or (vtrk eq -999) or (vtrk5 eq -999)
  let nfail = nfail + 1
end
let i_pd_vcm_na = 1e9*ipdv
let i_pd_comp_na = 1e9*ipdc
echo "i_pd_vcm_na = $&i_pd_vcm_na"
echo "i_pd_comp_na = $&i_pd_comp_na"
let ped = tp1 - pd1
let hold_ped_uv = -1e6*ped
let ratio = (tp2 - tp1)/10m
echo "hold_ped_uv = $&hold_ped_uv"
* input offset: preamp and latch (search) plus the hold pedestal
let offset_uv = $ossr_s + hold_ped_uv
echo "offset_uv = $&offset_uv"

* ================= transient, pass 2: bits =================
* wanted top - vh: bit1 -50 mV, bit2 +60 uV, bit3 +50 mV, bit4 -60 uV, bit5 0, bit6 0
let s1 = (-50m - ped)/ratio
let s2 = (60u - ped)/ratio
let s3 = (50m - ped)/ratio
let s4 = (-60u - ped)/ratio
let s5 = (0 - ped)/ratio
alter @Vstp[pwl] = [ 0 0 8.25u 0 8.2502u $&s1 9.25u $&s1 9.2502u $&s2 10.25u $&s2 10.2502u $&s3 11.25u $&s3 11.2502u $&s4 12.25u $&s4 12.2502u $&s5 ]
tran 0.5n 14.5u 0 5n
let vin = v(top) - v(xc.vh)
let dout = v(xc.xr) - v(xc.xt)
* inputs just before each strobe
foreach k 1 2 3 4 5 6
  let tb = 8.25u + ($k - 1)*1u
  let tin = tb + 0.74u
  let tend = tb + 0.999u
  let thold = tb + 1.2u
  let in$k = -999
  let dec$k = -999
  let hld$k = -999
  let do$k = -999
  meas tran in$k find vin at=$&tin
  meas tran do$k find dout at=$&tin
  meas tran dec$k find v(cmp) at=$&tend
  meas tran hld$k find v(cmp) at=$&thold
end
meas tran vcm5 find v(vcm) at=13.2u
meas tran vcm6 find v(vcm) at=13.95u
let vhalf = $vhalf_s
let vin_pos_uv = 1e6*in2
let vin_neg_uv = 1e6*in4
let dec_pos = dec2 gt vhalf
let dec_neg = dec4 gt vhalf
let dpok = dec_pos eq (in2 gt 0)
let dnok = dec_neg eq (in4 gt 0)
let hok = ((hld2 gt vhalf) eq dec_pos) and ((hld4 gt vhalf) eq dec_neg)
let big_ok = (dec1 lt vhalf) and (dec3 gt vhalf)
let dec_ok = dpok and dnok and hok and big_ok
echo "vin_pos_uv = $&vin_pos_uv"
echo "vin_neg_uv = $&vin_neg_uv"
echo "dec_pos = $&dec_pos"
echo "dec_neg = $&dec_neg"
echo "dec_ok = $&dec_ok"
* R21: the preamp's gain at the strobe instant (bits 2 and 4, +-60 uV after a reset that
* ends 490 ns before the strobe), beside gm R; and the same from its pole
let gain_strobe = (do2 - do4)/(in2 - in4)
let gain_strobe_pole = $gain_s*(1 - exp(-490n/$tau_s))
echo "gain_strobe = $&gain_strobe"
echo "gain_strobe_pole = $&gain_strobe_pole"
* cmp delay after strb rises: bit 2 (cmp 0 -> 1) and bit 4 (1 -> 0)
let tr2 = -999
let tf4 = -999
meas tran tr2 trig v(strb) val=$vhalf_s rise=2 targ v(cmp) val=$vhalf_s rise=1
meas tran tf4 trig v(strb) val=$vhalf_s rise=4 targ v(cmp) val=$vhalf_s fall=1
if (tr2 eq -999) or (tf4 eq -999)
  let nfail = nfail + 1
end
let t_cmp_ns = 1e9*tr2
if tf4 gt tr2
  let t_cmp_ns = 1e9*tf4
end
echo "t_cmp_ns = $&t_cmp_ns"
* supply current over one whole bit (prst, settle, strobe; not tracking)
meas tran iv avg i(Vdv) from=9.25u to=10.25u
meas tran ic avg i(Vdc) from=9.25u to=10.25u
let i_vcm_ua = 1e6*iv
let i_comp_ua = 1e6*ic
echo "i_vcm_ua = $&i_vcm_ua"
echo "i_comp_ua = $&i_comp_ua"
* threshold shift for the -10 mV VDDA step (bit 6 vs bit 5, same input): the preamp output
* referred to its input; a live vcm reference would have moved by vcm_step_uv instead
let vref_step_uv = -1e6*(do6 - do5)/$gain_s
let vcm_step_uv = 1e6*(vcm6 - vcm5)
echo "vref_step_uv = $&vref_step_uv"
echo "vcm_step_uv = $&vcm_step_uv"
foreach k 1 2 3 4 5 6
  if (in$k eq -999) or (dec$k eq -999) or (hld$k eq -999) or (do$k eq -999)
    let nfail = nfail + 1
  end
end
echo "meas_fail = $&nfail"
.endc
.end
