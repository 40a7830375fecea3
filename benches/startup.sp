cictherm startup: the analog part from both start states, front end on its own supply
* case A (ka = 1): VDDA ramps 0 -> {vdd} in 10 us, en tied to VDDA
* case B (kb = 1): VDDA settled, en rises at 2 us
.param ka=1 kb=0
vref vdd_ref 0 {vdd}
vdda VDDA 0 pwl(0 {kb*vdd} 10u {vdd})
* the bias and the front end on supplies of their own, for their currents
vbias VDDB 0 pwl(0 {kb*vdd} 10u {vdd})
vfe VDDF 0 pwl(0 {kb*vdd} 10u {vdd})
een en enx VDDA 0 {ka}
venx enx 0 pwl(0 0 2u 0 2.0002u {kb*vdd})

* the five blocks as cictherm_ana joins them; the logic's inputs held low
Xbias VDDB 0 en vbp vbn bias_ok cictherm_bias
Xfe VDDF 0 vbp vbh vbl VDDF 0 0 0 0 0 0 0 0 0 cictherm_fe
Xvcm VDDA 0 en vbp vbn vcm cictherm_vcm
Xdac VDDA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbh vbl vcm top cictherm_cdac
Xcmp VDDA 0 en vbp vbn 0 top vcm 0 0 cmp cictherm_comp
* cictherm_ana's wire loads between blocks (estimates, the floor plan in doc/)
Cwvbp vbp 0 50f
Cwvbn vbn 0 40f
Cwvbh vbh 0 35f
Cwvbl vbl 0 30f
Cwvcm vcm 0 25f
Cwtop top 0 23f
Cwok bias_ok 0 20f
Cwcmp cmp 0 20f

.control
set num_threads=1
save v(vdd_ref) v(VDDA) v(en) v(bias_ok) i(vfe) i(vbias)
* uic: the all-zero start state (an operating point at 0 V can stall in the kit's HBT
* self-heating network). tmax 20 ns: leads within 1 ns of a 10 ns run; at 50 ns an npn of
* the drawn front end stopped with 'timestep too small' (ss_cold, 1.26 V, case B)
tran 5n 30u 0 20n uic
let ife = -i(vfe)
let vdd = v(vdd_ref)[0]
let vh = 0.5*vdd
let v95 = 0.95*vdd
* start: the ramp through 0.95 vdd
meas tran t0_a when v(VDDA)=v95 rise=1
meas tran ife_fin_a avg ife from=25u to=30u
* settled: the last entry into +-5 % of the final current (an overshoot counts)
let dev = abs(ife/ife_fin_a - 1)
meas tran t95_a when dev=0.05 fall=last
meas tran tok_a when v(bias_ok)=vh rise=1
meas tran ok_end_a find v(bias_ok) at=30u
let t_bias_a = (t95_a - t0_a)*1e6
let t_ok_a = (tok_a - t0_a)*1e6
let lead_a = (tok_a - t95_a)*1e6
let ife_a = 1e6*ife_fin_a
echo "bias_lead_a_us = $&lead_a"
echo "t_bias_a_us = $&t_bias_a"
echo "t_bias_ok_a_us = $&t_ok_a"
echo "i_fe_final_a_ua = $&ife_a"
echo "bias_ok_end_a_v = $&ok_end_a"
set tba = "$&t_bias_a"
set toa = "$&t_ok_a"
set leada = "$&lead_a"

* case B, same circuit and sample
alterparam ka=0
alterparam kb=1
reset
tran 5n 20u 0 20n uic
let ife = -i(vfe)
let ibias = -i(vbias)
let vdd = v(vdd_ref)[0]
let vh = 0.5*vdd
* start: en through vdd/2
meas tran t0_b when v(en)=vh rise=1
meas tran ife_fin_b avg ife from=15u to=20u
meas tran ib_fin_b avg ibias from=15u to=20u
meas tran ib_pd_b avg ibias from=1u to=2u
let dev = abs(ife/ife_fin_b - 1)
meas tran t95_b when dev=0.05 fall=last
meas tran tok_b when v(bias_ok)=vh rise=1
meas tran ok_end_b find v(bias_ok) at=20u
* bias_ok low in power-down (after the zero start)
meas tran ok_pre_b max v(bias_ok) from=0.5u to=2u
let t_bias_b = (t95_b - t0_b)*1e6
let t_ok_b = (tok_b - t0_b)*1e6
let lead_b = (tok_b - t95_b)*1e6
let ife_b = 1e6*ife_fin_b
let ib_ua = 1e6*ib_fin_b
let ib_pd_na = 1e9*ib_pd_b
echo "bias_lead_b_us = $&lead_b"
echo "t_bias_b_us = $&t_bias_b"
echo "t_bias_ok_b_us = $&t_ok_b"
echo "i_fe_final_b_ua = $&ife_b"
echo "bias_ok_end_b_v = $&ok_end_b"
echo "bias_ok_before_en_v = $&ok_pre_b"
echo "i_bias_ua = $&ib_ua"
echo "i_bias_pd_na = $&ib_pd_na"

* the worse case of the two
let t_bias = $tba
if t_bias_b > t_bias
  let t_bias = t_bias_b
end
let t_ok = $toa
if t_ok_b > t_ok
  let t_ok = t_ok_b
end
let lead = $leada
if lead_b < lead
  let lead = lead_b
end
echo "t_bias_us = $&t_bias"
echo "t_bias_ok_us = $&t_ok"
echo "bias_lead_us = $&lead"
.endc
.end
