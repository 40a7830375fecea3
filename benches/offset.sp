cictherm comparator offset: bisection on top - held vcm, for the model
.include benches/comp_stand.inc

.control
set num_threads=1
* en and smpt high (the stand-ins' DC parts), act low: vh follows vcm, as in the comp bench's search
* supply from Vdd's first PWL level, VDDA at the operating point (an op for it cost 1 s)
let vdd0 = @Vdd[pwl][1]
let vhalf = vdd0/2
set vhalf_s = "$&vhalf"
set vdd_s = "$&vdd0"
* one decision from the operating point, product bit timing: prst 10..260 ns, strb 750..1000 ns
* (decisions repeated in one transient read 130 uV lower at tt; the tt conversion's code
* agrees with the single decision)
alter @Vpr[pulse] = [ 0 $vdd_s 10n 0.2n 0.2n 0.25u 2u 1 ]
alter @Vst[pulse] = [ 0 $vdd_s 0.75u 0.2n 0.2n 0.25u 2u 1 ]
* eight halvings from 1.024 mV: within +-2.04 mV, to 8 uV
set x_s = 0
set dx_s = 1.024m
set nfail_s = 0
foreach k 1 2 3 4 5 6 7 8
  alter Vd dc = $x_s
  tran 20n 0.995u
  let dk = -999
  meas tran dk find v(cmp) at=0.99u
  if dk eq -999
    let nf = $nfail_s + 1
    set nfail_s = "$&nf"
  end
  let x = $x_s
  let dx = $dx_s
  if dk gt $vhalf_s
    let x = x - dx
  else
    let x = x + dx
  end
  set x_s = "$&x"
  let dx = dx/2
  set dx_s = "$&dx"
end
let offset_uv = 1e6*$x_s
let nfail = $nfail_s
if abs(offset_uv) gt 2030
  let nfail = nfail + 1
end
echo "offset_uv = $&offset_uv"
echo "offset_fail = $&nfail"
.endc
.end
