* cictherm fe stand: bias and front end on supplies of their own, for fe.sp and fe_curv.sp
.param swp_on=0 i_t=0
* first-point guess: vbp one unit's Vsg under VDDA at 85 C (from all-zero the operating
* point failed in the bias core's replica npn in 1 of 30 mismatch samples)
.nodeset v(vbp)={vdd-0.57}
vbias vdd_b 0 {vdd}
vfe vdd_f 0 {vdd}
ven en 0 {vdd}
xbias vdd_b 0 en vbp vbn bias_ok cictherm_bias
* controls: single mode (unit 0 on P, P on vbl); swp_on = 1 is conversion 13 of the
* precision mode (unit 4 alone on Q, the other eight on P, Q on vbl)
vpg0 pg0 0 {vdd}
vpg1 pg1 0 {vdd*swp_on}
vpg2 pg2 0 {vdd*swp_on}
vpg3 pg3 0 {vdd*swp_on}
vpg4 pg4 0 0
vpg5 pg5 0 {vdd*swp_on}
vpg6 pg6 0 {vdd*swp_on}
vpg7 pg7 0 {vdd*swp_on}
vpg8 pg8 0 {vdd*swp_on}
vswp swp 0 {vdd*swp_on}
xfe vdd_f 0 vbp vbh vbl pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8 swp cictherm_fe
* test current into both outputs: 0, or +-0.5 uA for the closed output gates
itl 0 vbl {i_t}
ith 0 vbh {i_t}
