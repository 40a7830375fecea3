cictherm DAC settling and cap_cmim constants, for the model
.include benches/cdac_stand.inc

* two mismatch-free units of equal area and unequal perimeter: area and edge capacitance
Vt1 nt1 0 DC 0 AC 1
XCt1 nt1 0 cap_cmim w=10u l=10u mm_ok=0
Vt2 nt2 0 DC 0 AC 1
XCt2 nt2 0 cap_cmim w=2u l=50u mm_ok=0

* tracking from the operating point, hold at 50 ns, MSB set at 0.35 us (the largest step):
* half the transient of a 1 us track from power-down, tau within 0.03 % of it (tt,
* ss_cold, ff_hot)
Vact act 0 {vdd}
Vsmpt smpt 0 PWL(0 {vdd} 50n {vdd} 50.2n 0)
Vsmp smp 0 PWL(0 {vdd} 0.3u {vdd} 0.3002u 0)
Vb9 b9 0 PWL(0 0 0.35u 0 0.3502u {vdd})
Vlo blo 0 0

Xdut VDDA 0 smpt smp act 0 b9 blo blo blo blo blo blo blo blo blo vbh vbl vcm top cictherm_cdac

.control
set num_threads=1
let nfail = 0
save v(top)
tran 0.5n 1.15u 0 5n
* the test units as the kit's model sets them at this corner and temperature, read from
* the transient's instances (an ac analysis read the same to the last digit, at the cost
* of a second operating point: 4 to 5 s)
let c1 = @c.xct1.c1[capacitance]
let c2 = @c.xct2.c1[capacitance]
let cjsw = (c2 - c1)/(104e-6 - 40e-6)
let cj = (c1 - cjsw*40e-6)/100e-12
* per um and per um^2
let cj_f_um2 = cj*1e-12
let cjsw_f_um = cjsw*1e-6
echo "cj_f_um2 = $&cj_f_um2"
echo "cjsw_f_um = $&cjsw_f_um"

let vho = -9
let vf = -9
let va = -9
let vb = -9
meas tran vho find v(top) at=0.34u
meas tran vf find v(top) at=1.14u
meas tran va find v(top) at=0.55u
meas tran vb find v(top) at=0.75u
if (vho eq -9) or (vf eq -9) or (va eq -9) or (vb eq -9)
  let nfail = nfail + 1
end
* one time constant from the error 200 and 400 ns after the step
let ea = va - vf
let eb = vb - vf
let step_mv = 1e3*(vf - vho)
let tau_ns = 200/ln(abs(ea/eb))
if (ea*eb le 0) or (abs(eb) ge abs(ea))
  let nfail = nfail + 1
end
echo "step_mv = $&step_mv"
echo "tau_ns = $&tau_ns"
echo "settle_fail = $&nfail"
.endc
.end
