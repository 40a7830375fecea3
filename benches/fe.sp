cictherm fe bench: bias and front end from -40 to 85 C at the corner's process and supply

vbias vdd_b 0 {vdd}
vfe vdd_f 0 {vdd}
ven en 0 {vdd}
xbias vdd_b 0 en vbp vbn bias_ok cictherm_bias
xfe vdd_f 0 vbp vbh vbl cictherm_fe

.control
set num_threads=1
save v(vbh) v(vbl) v(bias_ok) i(vbias) i(vfe)

* ---- 1 C steps from hot to cold (a cold start can stall in the kit's HBT self-heating);
* benches/fe_post.py forms mu with the array's alpha and takes the currents at the corner
dc temp 85 -40 -1
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata fe_temp.txt v(vbh) v(vbl) i(vbias) i(vfe) v(bias_ok)
.endc
.end
