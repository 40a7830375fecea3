* cictherm DAC stand-ins: supply, front end and vcm through their source impedances
* stand-ins: VBH(T) through 1/gm of the 8I diode, VBL through 1/gm at I, vcm 0.5 V

* units of circuits/cictherm_cdac.spice: B 3.275 x 3.28 um, Cu 1.14 um square
.param cu_f = {cap_carea*1.14*1.14 + 40e-18*4*1.14}
.param cb_f = {cap_carea*3.275*3.28 + 40e-18*2*(3.275+3.28)}

Vdda VDDA 0 {vdd}
Vfe fe 0 1
Bvbh vbhs 0 V = v(fe)*(0.70 - 0.9e-3*(temper-27))
Bvbl vbls 0 V = v(fe)*(0.70 - 0.9e-3*(temper-27) - 8.617333e-5*(temper+273.15)*ln(8))
Rvbh vbhs vbh 1.6k
Rvbl vbls vbl 13k
Bvcm vcms 0 V = v(fe)*0.5
Rvcm vcms vcm 1k
* capacitor values at this corner, read back in .control
Vcu ncu 0 {cu_f}
Vcb ncb 0 {cb_f}
