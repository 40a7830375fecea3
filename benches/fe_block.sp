cictherm fe_block bench: the front end alone, fed from a PTAT reference, -40 to 85 C

* reference: one source unit as a diode at 2 uA x T/300.15 K (the bias core's PTAT current)
vfe vdd_f 0 {vdd}
vref vdd_r 0 {vdd}
xref vbp vbp vdd_r vdd_r sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
bref vbp 0 i = 2u*(temper + 273.15)/300.15
* single mode: unit 0 on P, P on vbl (pg0 at the supply, the rest and swp at 0)
xfe vdd_f 0 vbp vbh vbl vdd_f 0 0 0 0 0 0 0 0 0 cictherm_fe

.control
set num_threads=1
save v(vbh) v(vbl) i(vfe)

* ---- 1 C steps from hot to cold, as benches/fe.sp
dc temp 85 -40 -1
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata fe_temp.txt v(vbh) v(vbl) i(vfe)
.endc
.end
