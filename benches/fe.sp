cictherm fe bench: bias and front end from -40 to 85 C at the corner's process and supply
.include benches/fe_stand.inc

.control
set num_threads=1
save v(vbh) v(vbl) v(bias_ok) i(vbias) i(vfe) v(vdd_f) v(xfe.np) v(xfe.nq) v(xfe.d0) v(xfe.d1)
set wr_singlescale
set wr_vecnames
option numdgt=12

* ---- 1 C steps from hot to cold (a cold start can stall in the kit's HBT self-heating);
* benches/fe_post.py forms mu with the array's alpha, the switches' figures and the
* currents at the corner. One instance in every state: a mismatch run keeps its draw.
dc temp 85 -40 -1
wrdata fe_temp.txt v(vbh) v(vbl) i(vbias) i(vfe) v(bias_ok) v(vdd_f) v(xfe.np) v(xfe.nq) v(xfe.d0) v(xfe.d1)
alterparam i_t=0.5u
reset
dc temp 85 -40 -1
wrdata fe_rp.txt v(vbh) v(vbl) v(xfe.np) v(xfe.nq)
alterparam i_t=-0.5u
reset
dc temp 85 -40 -1
wrdata fe_rn.txt v(vbh) v(vbl) v(xfe.np) v(xfe.nq)

* ---- swapped
alterparam swp_on=1
alterparam i_t=0
reset
dc temp 85 -40 -1
wrdata fe_swp.txt v(vbh) v(vbl) v(xfe.np) v(xfe.nq)
alterparam i_t=0.5u
reset
dc temp 85 -40 -1
wrdata fe_sp.txt v(vbh) v(vbl) v(xfe.np) v(xfe.nq)
alterparam i_t=-0.5u
reset
dc temp 85 -40 -1
wrdata fe_sn.txt v(vbh) v(vbl) v(xfe.np) v(xfe.nq)
.endc
.end
