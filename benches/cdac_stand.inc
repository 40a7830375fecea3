* cictherm DAC stand-ins: supply, front end with its output switches, and vcm

* front end's output switches (transmission gates): P and N widths at VBH and at VBL,
* as drawn in circuits/cictherm_fe.spice (P 25u, N 10u at VBH; P 20u, N 10u at VBL)
.param wsw_hp = 25u
.param wsw_hn = 10u
.param wsw_lp = 20u
.param wsw_ln = 10u

* units of circuits/cictherm_cdac.spice: B 3.275 x 3.28 um, Cu 1.14 um square
.param cu_f = {cap_carea*1.14*1.14 + 40e-18*4*1.14}
.param cb_f = {cap_carea*3.275*3.28 + 40e-18*2*(3.275+3.28)}

Vdda VDDA 0 {vdd}
* fe: 0 front end off, 1 on
Vfe fe 0 1
* VBH(T) through 1/gm of the 8I diode, VBL through 1/gm at I
Bvbh vbhs 0 V = v(fe)*(0.70 - 0.9e-3*(temper-27))
Bvbl vbls 0 V = v(fe)*(0.70 - 0.9e-3*(temper-27) - 8.617333e-5*(temper+273.15)*ln(8))
Rvbh vbhs vbhd 1.6k
Rvbl vbls vbld 13k
* output switches, gates tied on: PMOS conducts cold, NMOS hot (VBL down to 0.54 V);
* NMOS gates and PMOS wells on their own supply, out of the DAC's VDDA current
Vsw vsw 0 {vdd}
XSH vbhd vbh vsw cictherm_stand_tg wp={wsw_hp} wn={wsw_hn}
XSL vbld vbl vsw cictherm_stand_tg wp={wsw_lp} wn={wsw_ln}
* transmission gate, on; fingers of at most 4 um (the kit's model is wrong for one wide
* finger: a 32 um single-finger PMOS reads 20 times its resistance), even ng, kit geometry
.subckt cictherm_stand_tg a b von wp=16u wn=16u
.param ngp = {2*ceil(wp/8e-6 - 1e-6)}
.param ngn = {2*ceil(wn/8e-6 - 1e-6)}
.param fp = {wp/ngp}
.param fn = {wn/ngn}
XP a 0 b von sg13_lv_pmos w={wp} l=0.13u ng={ngp} ad={fp*0.19e-6*ngp} as={fp*(0.68e-6 + (ngp-2)*0.19e-6)}
+ pd={(fp + 0.38e-6)*ngp} ps={2*(fp*(1 + ngp/2) + 0.68e-6 + (ngp-2)*0.19e-6)}
XN a von b 0 sg13_lv_nmos w={wn} l=0.13u ng={ngn} ad={fn*0.19e-6*ngn} as={fn*(0.68e-6 + (ngn-2)*0.19e-6)}
+ pd={(fn + 0.38e-6)*ngn} ps={2*(fn*(1 + ngn/2) + 0.68e-6 + (ngn-2)*0.19e-6)}
.ends cictherm_stand_tg
* the front end's VBH decoupling, on vbh after its switch
Cvbh vbh 0 30p
Bvcm vcms 0 V = v(fe)*0.5
Rvcm vcms vcm 1k
* capacitor values at this corner, read back in .control
Vcu ncu 0 {cu_f}
Vcb ncb 0 {cb_f}
