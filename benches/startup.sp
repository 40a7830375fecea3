cictherm startup bench: bias + front end from both start states
* Case A: VDDA ramps 0 -> {vdd} in 10 us with en tied to VDDA.
* Case B: VDDA settled, en rises at 2 us (200 ps edge).
* Each case has its own bias and front end, and separate supplies for the bias and the
* front end. The front end's supply current is I + 8I, both copies of vbp, so it reaches
* 95 % of its final value when the 8I branch does: it stands for the 8I current.
* Start of a case: the ramp passing 0.95 {vdd} (A), en crossing {vdd}/2 (B).
* t_bias_us: the worse case's time from its start to the 8I current at 95 % of its final
* value (the last entry into the +-5 % band, so an overshoot counts); t_bias_ok_us likewise for bias_ok's first rise through {vdd}/2;
* bias_lead_*_us = t(bias_ok rises) - t(8I at 95 %): positive, no sample before the bias.

* supply value for the control section ({vdd} is a netlist parameter)
vref vdd_ref 0 {vdd}

* ---- case A: supply ramp, en = VDDA
vba vdda_a 0 pwl(0 0 10u {vdd})
vfa vddf_a 0 pwl(0 0 10u {vdd})
xba vdda_a 0 vdda_a vbp_a vbn_a ok_a cictherm_bias
xfa vddf_a 0 vbp_a vbh_a vbl_a cictherm_fe

* ---- case B: settled supply, en rises at 2 us
vbb vdda_b 0 {vdd}
vfb vddf_b 0 {vdd}
venb en_b 0 pwl(0 0 2u 0 2.0002u {vdd})
xbb vdda_b 0 en_b vbp_b vbn_b ok_b cictherm_bias
xfb vddf_b 0 vbp_b vbh_b vbl_b cictherm_fe

.control
set num_threads=1
save v(vdd_ref) v(vdda_a) v(ok_a) v(en_b) v(ok_b) v(vbp_a) v(vbp_b) v(vbh_a) v(vbh_b) i(vfa) i(vfb) i(vba) i(vbb)
* uic: start from the all-zero state (a defined start state: case A's supply is 0 V,
* case B settles into power-down before en rises at 2 us). An operating point at
* VDDA = 0 V can stall in the kit's HBT self-heating network (sign-off and simulator notes, section ngspice): it did
* for 1 of 10 mismatch samples at ff_hot.
tran 5n 40u 0 20n uic

let ifa = -i(vfa)
let ifb = -i(vfb)
let vdd = v(vdd_ref)[0]
let vh = 0.5*vdd
let v95 = 0.95*vdd

* start of each case
meas tran ta0 when v(vdda_a)=v95 rise=1
meas tran tb0 when v(en_b)=vh rise=1
* final front-end currents (mean of the last 5 us)
meas tran ifa_fin avg ifa from=35u to=40u
meas tran ifb_fin avg ifb from=35u to=40u
* settled: the last time the current enters the +-5 % band around its final value
* (covers "reaches 95 %" from below, and an overshoot from above)
let deva = abs(ifa/ifa_fin - 1)
let devb = abs(ifb/ifb_fin - 1)
meas tran ta95 when deva=0.05 fall=last
meas tran tb95 when devb=0.05 fall=last
* bias_ok: first rise (conservative for the lead) and its level at the end
meas tran taok when v(ok_a)=vh rise=1
meas tran tbok when v(ok_b)=vh rise=1
meas tran oka_end find v(ok_a) at=40u
meas tran okb_end find v(ok_b) at=40u
* bias_ok must stay low in case B before en rises (after the uic start, 0.5 us)
meas tran okb_pre max v(ok_b) from=0.5u to=2u

let t_bias_a = (ta95 - ta0)*1e6
let t_bias_b = (tb95 - tb0)*1e6
let t_ok_a = (taok - ta0)*1e6
let t_ok_b = (tbok - tb0)*1e6
let lead_a = (taok - ta95)*1e6
let lead_b = (tbok - tb95)*1e6
let t_bias = t_bias_a
if t_bias_b > t_bias_a
  let t_bias = t_bias_b
end
let t_ok = t_ok_a
if t_ok_b > t_ok_a
  let t_ok = t_ok_b
end
let ifa_ua = 1e6*ifa_fin
let ifb_ua = 1e6*ifb_fin
echo "t_bias_us = $&t_bias"
echo "t_bias_ok_us = $&t_ok"
echo "bias_lead_a_us = $&lead_a"
echo "bias_lead_b_us = $&lead_b"
echo "t_bias_a_us = $&t_bias_a"
echo "t_bias_b_us = $&t_bias_b"
echo "t_bias_ok_a_us = $&t_ok_a"
echo "t_bias_ok_b_us = $&t_ok_b"
echo "i_fe_final_a_ua = $&ifa_ua"
echo "i_fe_final_b_ua = $&ifb_ua"
echo "bias_ok_end_a_v = $&oka_end"
echo "bias_ok_end_b_v = $&okb_end"
echo "bias_ok_before_en_v = $&okb_pre"
.endc
.end
