cictherm fe bench: bias + front end over temperature at the corner's process and supply (R1)
* Prints VBH, VBL and dVbe at -40, 0, 27, 55, 85 C; for alpha = 8.0 the ratio
* mu = alpha dVbe / (VBH + alpha dVbe), the slope codes_per_c = 1024 (mu(85) - mu(-40)) / 125
* and curv_c, the worst error in C of a straight line through the 27 and 85 C points;
* then alpha_best in 6..11 (step 0.1): least curv_c with codes_per_c >= 1.31 where any
* alpha reaches it (else least curv_c of all); and the bias and front-end currents at the
* corner's own temperature.

vbias vdd_b 0 {vdd}
vfe vdd_f 0 {vdd}
ven en 0 {vdd}
xbias vdd_b 0 en vbp vbn bias_ok cictherm_bias
xfe vdd_f 0 vbp vbh vbl cictherm_fe

.control
set num_threads=1
save v(vbh) v(vbl) v(vbp) v(vbn) v(bias_ok) i(vbias) i(vfe)

* ---- currents at the corner's temperature (.temp from sign-off)
op
let ib = -1e6*i(vbias)
let ifb = -1e6*i(vfe)
let okv = v(bias_ok)
echo "i_bias_ua = $&ib"
echo "i_fe_ua = $&ifb"
echo "bias_ok_v = $&okv"

* ---- sweep temperature
set tnames = ( m40 0 27 55 85 )
set tvals = ( -40 0 27 55 85 )
set k = 1
foreach t $tvals
  option temp=$t
  op
  let vh = v(vbh)
  let vl = v(vbl)
  let dv = vh - vl
  set tn = $tnames[$k]
  echo "vbh_$tn = $&vh"
  echo "vbl_$tn = $&vl"
  echo "dvbe_$tn = $&dv"
  set vh_$k = "$&vh"
  set dv_$k = "$&dv"
  let k1 = $k + 1
  set k = "$&k1"
end

* ---- ratio, slope and trimmed curvature in one plot
setplot new
compose tc values -40 0 27 55 85
compose vh values $vh_1 $vh_2 $vh_3 $vh_4 $vh_5
compose dv values $dv_1 $dv_2 $dv_3 $dv_4 $dv_5

let a = 8.0
let mu = a*dv/(vh + a*dv)
let cpc = 1024*(mu[4] - mu[0])/125
let test = 27 + (mu - mu[2])*(85 - 27)/(mu[4] - mu[2])
let curv = vecmax(abs(test - tc))
let mu0 = mu[0]
let mu4 = mu[4]
echo "mu_m40 = $&mu0"
echo "mu_85 = $&mu4"
echo "codes_per_c = $&cpc"
echo "curv_c = $&curv"

* ---- alpha search, 6.0 to 11.0 in steps of 0.1 (51 values, bounded by count)
let best_ok = 0
let best_a = 0
let best_c = 1e9
let best_s = 0
let any_a = 0
let any_c = 1e9
let any_s = 0
let n = 0
while n < 51
  let a = 6 + 0.1*n
  let mu = a*dv/(vh + a*dv)
  let s = 1024*(mu[4] - mu[0])/125
  let test = 27 + (mu - mu[2])*(85 - 27)/(mu[4] - mu[2])
  let c = vecmax(abs(test - tc))
  if c < any_c
    let any_c = c
    let any_a = a
    let any_s = s
  end
  if s >= 1.31
    if c < best_c
      let best_c = c
      let best_a = a
      let best_s = s
      let best_ok = 1
    end
  end
  let n = n + 1
end
if best_ok = 0
  let best_c = any_c
  let best_a = any_a
  let best_s = any_s
end
echo "alpha_best = $&best_a"
echo "codes_per_c_best = $&best_s"
echo "curv_c_best = $&best_c"
echo "alpha_best_meets_1p31 = $&best_ok"
.endc
.end
