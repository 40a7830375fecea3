cictherm DAC settling and cap_cmim constants, for the model
.include benches/cdac_stand.inc

* two mismatch-free units of equal area and unequal perimeter: area and edge capacitance
Vt1 nt1 0 DC 0 AC 1
XCt1 nt1 0 cap_cmim w=10u l=10u mm_ok=0
Vt2 nt2 0 DC 0 AC 1
XCt2 nt2 0 cap_cmim w=2u l=50u mm_ok=0

* track 0.2..1.2 us, hold, MSB set at 1.5 us (the largest step)
Vact act 0 PWL(0 0 0.2u 0 0.2002u {vdd})
Vsmpt smpt 0 PWL(0 0 0.2u 0 0.2002u {vdd} 1.2u {vdd} 1.2002u 0)
Vsmp smp 0 PWL(0 0 0.2u 0 0.2002u {vdd} 1.45u {vdd} 1.4502u 0)
Vb9 b9 0 PWL(0 0 1.5u 0 1.5002u {vdd})
Vlo blo 0 0

Xdut VDDA 0 smpt smp act 0 b9 blo blo blo blo blo blo blo blo blo vbh vbl vcm top cictherm_cdac

.control
set num_threads=1
let nfail = 0
save v(top)
tran 0.5n 2.3u 0 5n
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
meas tran vho find v(top) at=1.49u
meas tran vf find v(top) at=2.29u
meas tran va find v(top) at=1.7u
meas tran vb find v(top) at=1.9u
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
