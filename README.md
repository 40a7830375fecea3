# cictherm

A duty-cycled BJT temperature sensor for a low-power radio SoC on IHP SG13G2. Enable
rises, and within 30 us (over -40 to 85 C and a 1.14 to 1.26 V supply) a 10-bit code and
a done flag come out. A charge-redistribution SAR ADC forms
mu = alpha*dVbe / (Vbe + alpha*dVbe) in its own capacitor DAC, so there is no bandgap and no
separate reference; a two-point trim (27 and 85 C, applied outside the IP) holds the
error within 2 C.

This is a first cut: every analog block is designed as transistors and the whole
circuit converts, with the logic running inside ngspice. The model, the stdcell flow,
the front-end layout, the trim logic and the datasheet are still to come; they are listed
in `signoff/pending`, which CI prints.

## Block diagram

```
 en ──────────────┬───────────────────────────────────────────────────────────┐
                  │                                             clk 2 MHz ──┐ │
 ┌────────────────▼─┐ vbp  ┌────────────────┐ vbh,vbl ┌──────────────────┐  │ │
 │ cictherm_bias    ├──┬──►│ cictherm_fe    ├────────►│ cictherm_cdac    │  │ │
 │ delta-Vgs PTAT   │  │   │ npn13G2 Nx=10  │   vcm   │ A + B arrays,    │  │ │
 │ core on rppd,    │  │   │ at I and 8I    │ ┌──────►│ switches, drivers│  │ │
 │ start-up, bias_ok│  │   └────────────────┘ │       └────────┬─────────┘  │ │
 └────────┬─────────┘  │ vbp,vbn ┌────────────┴──┐       top   ▼            │ │
   bias_ok│            ├────────►│ cictherm_vcm  ├──►┌──────────────────┐   │ │
          │            └────────────────────────────►│ cictherm_comp    │   │ │
          │                                           │ held vcm, preamp,│   │ │
          │     act smpt smp b[9:0] prst strb ▲       │ StrongARM, latch │   │ │
          │    ┌──────────────────────────────┴───┐   └────────┬─────────┘   │ │
          └───►│ cictherm_sar (SystemVerilog;      │◄──── cmp ──┘             │ │
               │ d_cosim + Verilator in ngspice)   │◄─────────────────────────┘ │
               └────────────────┬─────────────────┘◄──────────────────────────┘
                                ▼ code[9:0], done
```

| port | dir | what |
|---|---|---|
| VDDA, VSS | supply | 1.14 to 1.26 V, every analog block and the switch drivers |
| VDDD | supply | the logic |
| en | in | asynchronous: starts the bias directly and clears the logic |
| clk | in | 2 MHz |
| code[9:0], done | out | code = floor(1024 mu); done rises once per enable and holds, with the code, until en falls |

## Results

Figures from the CI run of commit 2c1c30c (`.ci/run` on a clean clone, 2026-12-25,
`signoff run signoff/cictherm.toml`, verdict SIGNOFF OPEN), on the schematic with the front
end's wire loads estimated. Corners: tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C), ff_hot
(1.26 V, 85 C); conversion rows also at -40, 27 and 85 C at each corner. The worst value
over the corners is shown.

| row (specification) | limit | figure | where it stands |
|---|---|---|---|
| t_valid, enable to valid code | at most 30 us | 19.25 us (ss_cold, 85 C) | met |
| no_early_sample, sampling after the front end is at 95 % | at least 0 us | 2.87 us (ff_hot, -40 C) | met |
| i_conv, analog current from en to done | at most 60 uA at tt, 27 C | 50.1 uA | met |
| i_pd, power-down current | at most 150 nA at ff_hot | 46.3 nA | met |
| repeatability (estimate from .noise and kT/C) | at most 0.25 C rms | 0.241 C rms (ff_hot) | met; an estimate, 4 % below the limit |
| startup, en to bias | at most 30 us | 1.36 us (ss_cold) | met |
| slope | at least 1.25 codes/C | 1.307 codes/C (ss_cold) | met |
| trim_error_transistor, after the 27/85 C trim on fractional codes | at most 2.0 C at tt | 0.38 C (at -40 C) | met |
| logic_bench | 0 failures | 0 of 220 cases | met |
| reset_test | 0 unknown outputs | 0 | met |
| monotonic, dnl, trim_error, model_match, model_match_temps | | | not built: the model (pending) |
| flow_routing, flow_setup, flow_hold | | | not built: the stdcell flow (pending) |

One conversion at tt, 27 C: code 403 for 1024 mu = 403.4 from the run's own VBH and VBL
(fractional code 0.16 LSB from it), t_valid 17.75 us, 50.1 uA. Codes at -40 / 27 / 85 C:
315 / 403 / 479 (tt), 315 / 402 / 478 (ss_cold), 314 / 403 / 479 (ff_hot).

The project's own rows, which carry the design review's tests, from the same run:

| row (project) | bound | figure | where it stands |
|---|---|---|---|
| conv_hold, top plate open before the bottom plates move | at least 200 ns | 250 ns | met |
| supply_step, -10 mV of VDDA during CONVERT | at most 1 LSB | 0.27 LSB (ff_hot) | met |
| supply_step_timing, the step fell inside CONVERT | 1 | 1 | met |
| comp_gain | 12 to 15 | 13.78 to 13.84 | met |
| comp_vds, smallest preamp Vds at +-25 mV | at least 4 kT/q | 5.23 kT/q (ff_hot) | met |
| comp_decision, +-60 uV after a large opposite overdrive | 1 | 1 | met |
| comp_ref_step, threshold shift for -10 mV of VDDA in the hold | within +-12 uV | -1.27 uV (tt) | met |
| cdac_settle | at most 700 ns | 585 ns (ss_cold) | met |
| cdac_break_before_make | at least 0 ns | 0.40 ns (ff_hot) | met |
| fe_slope, from VBH and VBL for the DAC's alpha | at least 1.25 codes/C | 1.304 codes/C (ss_cold) | met |
| fe_curvature, after a two-point trim | at most 0.5 C | 0.41 C (ss_cold) | met |
| startup_bias_ok_after_bias_a / _b | at least 0 us | 0.79 / 0.96 us (ff_hot) | met |

Planted faults: a power-down slip in the vcm buffer (caught by i_pd: 6244 nA) and tracking
that does not wait for bias_ok (caught by logic_bench: 216 failures). Everything not yet
met or built is in `signoff/pending`.

## The two commands

    make demo    # one whole-circuit conversion at typical: code, temperature estimate, t_valid, analog current
    make test    # what CI runs: builds everything, pytest, `signoff run` on every configuration, the pending list

Both install the Python packages that the project imports (`requirements.txt`) and build
what they need from source (the d_cosim library of the logic through ngspice's
`vlnggen`, the logic benches, a check of the generated DAC netlist).

## Tools the project needs

- `signoff`, the machine's sign-off command: it is the project's sign-off. Its last line
  is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
  that failed is on the pending list.
- ngspice 45 with XSPICE d_cosim and its `vlnggen` script, Verilator, Icarus Verilog,
  Python 3 with numpy, scipy and pytest, GNU make. `.ci/run` installs the Debian packages
  of those that are missing from PATH (Debian 13 has ngspice 44.2, Verilator 5.032 and
  Icarus 12; the figures above were made with ngspice 45, Verilator 5.046 and Icarus 13).
- The IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).

## Where things are

`circuits/` one block a SPICE file (the DAC is generated by `circuits/gen_cdac.py`) ·
`rtl/` the SAR logic and its d_cosim wrapper · `tb/` the logic bench and the reset test ·
`benches/` ngspice decks and command benches · `meas/` measurement code ·
`signoff/` the sign-off configuration, the locked limits' copy and `pending` ·
`tests/` pytest, `cases/` (inputs the project writes), `faults/` (planted bugs) ·
`docs/` review table, design notes · `doc/` the design review of the second review's
cases.
