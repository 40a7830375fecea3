cictherm fe_curv bench: VBH and VBL from -40 to 85 C, one sweep (mismatch samples, the model)
.include benches/fe_stand.inc

.control
set num_threads=1
save v(vbh) v(vbl)
set wr_singlescale
set wr_vecnames
option numdgt=12
* 1 C steps from hot to cold; benches/fe_post.py forms mu and the trimmed curvature
dc temp 85 -40 -1
wrdata fe_temp.txt v(vbh) v(vbl)
.endc
.end
