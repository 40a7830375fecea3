# cictherm

A duty-cycled BJT temperature sensor for a low-power radio SoC on IHP SG13G2. Enable
rises, and within 30 us (over -40 to 85 C and a 1.14 to 1.26 V supply) a 10-bit code and
a done flag come out. A charge-redistribution SAR ADC forms
mu = alpha*dVbe / (Vbe + alpha*dVbe) in its own capacitor DAC, so there is no bandgap and no
separate reference; a two-point trim (27 and 85 C, applied outside the IP) holds the
error within 2 C.

Every analog block is designed as transistors and the whole circuit converts at every
corner, with the logic running inside ngspice and the front end drawn, extracted and put
back into every whole-circuit run. A Python model (`model/`), whose parameters come from
block simulations at the same corner and mismatch sample, carries the rows that need many
conversions (DNL, the trimmed error over 30 mismatch samples) and matches the transistor
code. The logic, with the companion trim logic `cictherm_trim`, goes through the kit's
stock OpenROAD flow. The cictherm datasheet is in doc/.

## Block diagram

```
 en ──────┬───────────────────────────────────────────────────────────────┐
          ▼ aen = en and not off (VDDA gates): the en pin of bias, vcm,   │
 ┌──────────────────┐ comp    ┌────────────────┐ vbh,vbl ┌──────────────┐ │
 │ cictherm_bias    ├──┬─────►│ cictherm_fe    ├────────►│ cictherm_cdac│ │
 │ delta-Vgs PTAT   │  │ vbp  │ npn groups P, Q│   vcm   │ A + B arrays,│ │
 │ core on rppd,    │  │      │ 9 source units,│ ┌──────►│ drivers; chp │ │
 │ start-up, bias_ok│  │      │ their switches │ │       └──────┬───────┘ │
 └────────┬─────────┘  │      └───────▲────────┘ │          top ▼         │
   bias_ok│            │ vbp,vbn ┌────┴──────────┴┐   ┌──────────────────┐│
          │            ├────────►│ cictherm_vcm   ├──►│ cictherm_comp    ││
          │            └───────────────│────────────►│ held vcm, preamp,││
          │           pg[8:0], swp ────┘             │ StrongARM, latch ││
          │      act smpt smp b[9:0] chp prst strb   └────────┬─────────┘│
          │      off ▲                                        │ cmp      │
          │    ┌─────┴────────────────────────────┐           │          │
          └───►│ cictherm_sar (SystemVerilog;     │◄──────────┘          │
   prec ──────►│ d_cosim + Verilator in ngspice)  │◄──── clk 2 MHz       │
               └────────────────┬─────────────────┘◄─────────────────────┘
                                ▼ code[9:0], frac[3:0], done
```

| port | dir | what |
|---|---|---|
| VDDA, VSS | supply | 1.14 to 1.26 V, every analog block and the switch drivers |
| VDDD | supply | the logic |
| en | in | asynchronous: starts the bias directly (through aen) and clears the logic |
| clk | in | 2 MHz |
| prec | in | static, taken when en rises: 0 one conversion, 1 the precision mode (18 conversions with the npn groups swapped, the I-side unit rotated and the DAC complemented, their mean) |
| code[9:0], done | out | code = floor(1024 mu), or in the precision mode the integer part of the mean; done rises once per enable and holds, with code and frac, until en falls |
| frac[3:0] | out | the precision mode's sixteenths of the mean; 0 in single mode |
| aen (inside) | | the analog part's enable, en and not off, formed at VDDA; off is done delayed by two clocks, so the analog part is off 1 us after done |

en must rise only once VDDA is inside 1.14 to 1.26 V. With en tied high on a rising
supply, the one conversion of that enable runs as soon as the bias is up, near 0.94 V,
and done holds its code (a run on a 200 us ramp: the design notes, section en tied
high on a supply ramp).

## Results

Figures from the CI run of commit c28ff97 (`.ci/run` on a clean clone with an empty
HOME, 2026-12-26: rc 0, 22 min 3 s on 8 cores, 161.0 core-minutes of CPU), with
`signoff run signoff/cictherm.toml` ending SIGNOFF PASS and `signoff run
signoff/cictherm_fe.toml` ending SIGNOFF PASS. Whole-circuit rows simulate the extracted
front end (with the precision mode's switches) and the other blocks as schematics with
estimated wire loads (cictherm floor plan); model rows come from the Python model with
parameters from block simulations at the same corner and sample; flow rows from the logic
routed by the kit's stock OpenROAD flow. Corners: tt (1.2 V, 27 C), ss_cold (1.14 V,
-40 C), ff_hot (1.26 V, 85 C); every whole-circuit row reads the conv bench, which
converts at -40, 27 and 85 C at each corner (at tt also 0 and 55 C); DAC rows also at
-40, 27 and 85 C at each corner, comparator and start-up rows at 1.14 and 1.26 V at each
corner. The worst value is shown. The circuits did not change since the CI run of a900835;
the benches' time steps did (section CI's time), and each figure below was read against
this run's sign-off table. The run is within CI's budget of 30 minutes and 180
core-minutes.

| row (specification) | limit | figure | source | where it stands |
|---|---|---|---|---|
| t_valid, enable to valid code | at most 30 us | 20.75 us (ss_cold, 85 C) | extracted | met |
| no_early_sample, sampling after the front end is at 95 % | at least 0 us | 3.14 us (ff_hot, 85 C) | extracted | met |
| i_conv, analog current from en to done | at most 60 uA at tt, 27 C | 49.9 uA | extracted | met |
| i_pd, power-down current | at most 150 nA at ff_hot | 54.1 nA | extracted | met |
| repeatability (estimate from .noise and kT/C) | at most 0.25 C rms | 0.2494 C rms (ff_hot) | schematic, extracted front end | met; an estimate, 0.3 % below the limit; the design review's goal of 0.225 C is not met (pending, review:R27) |
| startup, en to bias (whole analog part) | at most 30 us | 2.63 us (ff_hot) | schematic, extracted front end | met |
| vcm_stability, vcm loop's phase margin | at least 45 deg | 68.0 deg (ff_hot, idle load) | schematic | met |
| slope | at least 1.25 codes/C | 1.298 codes/C (ss_cold) | extracted | met |
| monotonic, smallest code step over 1 C steps | at least 0 | 1 code (every corner) | model | met |
| dnl, worst of 30 mismatch samples | at most 0.5 LSB | 0.398 LSB | model | met |
| trim_error, after the 27/85 C trim, 3 sigma of 30 samples | at most 2.0 C | 0.87 C | model | met |
| trim_error_transistor, on fractional codes | at most 2.0 C at tt | 0.071 C | extracted | met |
| model_match, at 27 C at every corner | at most 2 codes | 0 | model and extracted | met |
| model_match_temps, at -40 and 85 C, tt | at most 2 codes | 0 | model and extracted | met |
| logic_bench | 0 failures | 0 (306 SAR and 7495 trim cases) | RTL | met |
| reset_test | 0 unknown outputs | 0 (17 checks) | RTL (Icarus) | met |
| flow_routing | 0 violations | 0 | flow | met |
| flow_setup, slow and fast, 5 % derate | at least 0 ns | 22.23 ns | flow | met |
| flow_hold, slow and fast, 5 % derate | at least 0 ns | 0.106 ns | flow | met |
| trim_error_1c (stretch) | at most 1.0 C | 0.868 C | model | met (stretch), single mode; 1.001 C in the CI run of 983f3ad: the front end's new devices changed every mismatch draw, and a 3 sigma of 30 samples carries about 13 % of standard error, so the margin is within that error |
| raw_error (stretch), before trim, 3 sigma | at most 5 C | 13.6 C | model | missed, printed; gates nothing; in single mode |
| logic power and leakage (reported) | none | 37.7 uW, 368 nW (typical Liberty, 2 MHz) | flow | reported as goals |

The stretch rows judge the single mode. The error after trim now meets its stretch limit
in single mode too (0.868 C, within the 13 % standard error of a 3 sigma of 30 samples of the limit). The error before trim stays missed: it is the npn groups' mismatch and the
comparator's offset, which the precision mode is built to cancel; the model does not yet
convert in that mode, so no figure of this project shows its error before trim yet.

Codes at -40 / 27 / 85 C (1024 mu from the run's own VBH and VBL at the hold): 309 / 397 / 473 at tt (309.6 / 397.2 / 473.0), 309 / 396 / 471 at ss_cold (309.6 / 396.7 / 471.8), 308 / 396 / 473 at ff_hot (308.9 / 396.7 / 472.9).

The project's own rows, which carry the design review's tests (Design review of cictherm),
from the same run:

| row (project) | bound | figure | where it stands |
|---|---|---|---|
| conv_temps, conv_temps_tt, conversions with a valid code a corner (R28, R29) | at least 3, at tt 5 | 3, at tt 5 | met |
| conv_hold, top plate open before the bottom plates move | at least 200 ns | 250 ns | met |
| supply_step, -10 mV of VDDA during CONVERT | at most 1 LSB | 0.23 LSB | met |
| supply_step_timing, the step fell inside CONVERT | 1 | 1 | met |
| comp_gain, both supply ends | 12 to 15 | 13.65 to 14.01 (gain at the strobe 9.69 to 11.57, printed) | met |
| comp_vds, smallest preamp \|Vds\| at +-25 mV, both supply ends | at least 4 kT/q | 4.67 kT/q (ff_hot, 1.14 V) | met |
| comp_decision, +-60 uV after a large opposite overdrive | 1 | 1 | met |
| comp_ref_step, threshold shift for -10 mV of VDDA in the hold | within +-12 uV | at most 1.91 uV in size | met |
| comp_offset (stretch), sigma of the model bench's 30 samples at tt | at most 157 uV (1 C) | 396 uV | missed, printed; a constant that the trim's offset and the precision mode's chop remove |
| vcm_stability_mismatch, 30 samples at ss_cold | at least 45 deg | 60.6 deg | met |
| pd_leakage, power-down current at tt and ss_cold, -40 and 85 C; pd_leakage_ff_cold at ff_hot, -40 C (ff_hot, 85 C is i_pd's run) | at most 150 nA | 16.0 nA (tt, 85 C); 5.9 nA | met |
| cdac_settle, plain and complemented, through the front end's output gates, -40, 27 and 85 C | at most 700 ns | 691 ns (ss_cold, 85 C) | met |
| cdac_break_before_make, plain and complemented | at least 0 ns | 0.24 ns (ff_hot, -40 C) | met |
| cdac_chop_mirror, complemented steps against plain ones | at most 0.25 LSB | 0.121 LSB | met |
| cdac_chop_power_down, every switch open and plate on VSS with chp high | 1 | 1 | met |
| dnl_corners, the DAC netlist's DNL at every corner, nominal units | at most 0.5 LSB | 0.070 LSB | met |
| fe_slope, from VBH and VBL for the array's alpha | at least 1.25 codes/C | 1.298 codes/C (ss_cold) | met |
| fe_curvature, after a two-point trim | at most 0.5 C | 0.19 C (ss_cold) | met |
| fe_curvature_mismatch, 30 samples at tt, 3 sigma | at most 1.2 C | 0.60 C | met |
| startup_bias_ok_after_bias_a / _b at each corner's own supply, _lo at 1.14 V (tt, ff_hot), _hi at 1.26 V (tt, ss_cold) | at least 0 us | 0.98 / 0.98 us (_lo, ff_hot) | met |
| startup_bias_lead_mismatch, 10 samples at ff_hot, 1.14 V | at least 0 us | 0.66 us | met |
| frac_code_err, the residue's code (unclamped) against 1024 mu, every corner and temperature (R23) | at most 0.5 LSB | 0.135 LSB | met: the residue is read while the analog is on |
| off_after_done, the analog off after done (R23) | 0.9 to 1.1 us | 1.000 to 1.0019 us | met |
| i_after_done, analog current from done + 2 us on, en high, ff_hot, -40, 27 and 85 C | at most 150 nA | 57.4 nA (85 C) | met |
| prec_pair, the first two conversions of a precision enable, each against floor(1024 mu) | at most 1 LSB | 1 LSB (ff_hot: code 473, 1024 mu 472.90; 0 at tt and ss_cold) | met |
| prec_pair_sequence, unit, swp and chp of those conversions | 1 | 1 | met |
| logic_power, logic_leakage, measured | at least 0 | 37.7 uW, 368 nW | met |
| fe_block_slope (cictherm_fe.toml), the extracted front end alone | at least 1.25 codes/C | 1.292 codes/C (ss_cold) | met; DRC clean, LVS match, 31816 um^2 |

The precision pair on transistors (row prec_pair, same run): codes 397 and 397 at tt (1024 mu
397.20 and 397.27); 309 and 309 at ss_cold (1024 mu 309.57 and 309.77); 473 and 472 at
ff_hot (1024 mu 472.90 and 472.85), the second of each pair with the npn groups swapped,
unit 1 on the I side and the DAC complemented.

One whole precision enable at tt (`make precision`, outside CI, on the circuits of commit
28dc8f4, 2026-12-25): all 18 codes 397 (1024 mu from each conversion's VBH and VBL at
its hold: 397.21 with the groups as in single mode, 397.27 with them swapped; the run
has no mismatch and no noise, so every conversion lands on the same code), sum 7146,
reported code 397 and frac 0 (logic_mean_ok 1: the mean that the logic reports is the
mean of the 18 codes, rounded half up to a sixteenth), en to done 261.75 us, analog
current 52.1 uA from en to done, 16.4 nJ from VDDA.

Planted faults, each caught in that run: a power-down slip in the vcm buffer (row i_pd:
7846 nA), tracking that does not wait for bias_ok (row logic_bench: 528
failures), the decision left uninverted under chp (row logic_bench: 698 failures),
one unit of the DAC's bit 8 wired to bit 7 (row dnl_corners: 1 LSB, a missing
code, at every corner), and the vbh label placed on vbl in the layout script (LVS of
cictherm_fe: vbh and vbl shorted). The crossings outside CI are in the document cictherm
crossings.

### CI's time

CI took 22 min 3 s on 8 cores and 161.0 core-minutes, within its budget of 30 minutes and
180 (design review, R28); on a two-core machine its 161 CPU minutes take at least 81
minutes, within that machine's 120. The same CI on a clean clone of 21bae70, the commit
before this change, took 32 min 29 s and 199.5 core-minutes. What changed (design notes,
CI's time and the conversion bench): the whole-circuit runs (conv, step, pair, idle) step
at most 20 ns, the comp bench 5 ns where ngspice's default was 0.5 to 1 ns, the model's
settling deck starts from a tracking operating point with half the transient, no bench
runs a condition twice (the start-up and power-down rows split by supply and temperature),
and the short rows of 30 runs come last. A conversion's CPU time grows with the machine's
load: 3.8 CPU minutes alone at tt, 27 C, and 3.4 to 5.1 in this run.

CPU minutes of each bench's ngspice runs in that CI run, logged by a wrapper around
ngspice that was put on PATH outside the project, with VLNGGEN set to ngspice's own
vlnggen script, which the Makefile otherwise finds beside ngspice (the CI's own total,
161.0, also holds the flow, about 6.6, the builds, the tests, DRC, LVS and extraction):

| bench | ngspice runs | CPU minutes |
|---|---|---|
| conv (11 conversions and the model's block decks) | 39 | 53.9 |
| model (3 corners and 30 samples, 6 decks each) | 198 | 23.1 |
| pair | 3 | 20.3 |
| startup | 17 | 15.3 |
| step | 3 | 11.8 |
| cdac | 9 | 8.0 |
| idle | 6 | 4.0 |
| noise | 3 | 3.3 |
| comp | 6 | 2.9 |
| the planted faults' reruns | 19 | 2.5 |
| fe_curv | 30 | 1.6 |
| vcmstab | 33 | 1.5 |
| fe | 3 | 1.0 |
| fe_block (cictherm_fe.toml) | 3 | 0.2 |

About 20 whole conversions' worth of transient remain (conv 11, the pair 3 runs of two,
the step 3), 83 of the 150 ngspice minutes.

## The two commands

    make demo    # one whole-circuit conversion at typical: code, temperature estimate, t_valid, analog current
    make test    # what CI runs: builds everything, pytest, `signoff run` on every configuration, the pending list

Both install the Python packages that the project imports (`requirements.txt`) and build
what they need from source (the d_cosim library of the logic through ngspice's
`vlnggen`, the logic benches, a check of the generated DAC netlist, the front end's GDS
from its layout script). Outside CI, `make crossings` runs each block's shortest bench at
the crossings (document: cictherm crossings), `make ramp` the supply-ramp run, and `make
precision` one whole precision enable at tt (about 80 CPU-minutes).

## Tools the project needs

- `signoff`, the machine's sign-off command: it is the project's sign-off. Its last line
  is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
  that failed is on the pending list.
- ngspice 45 with XSPICE d_cosim and its `vlnggen` script, Verilator, Icarus Verilog,
  Python 3 with numpy, scipy, matplotlib and pytest, GNU make.
- The kit's stock OpenROAD flow: OpenROAD-flow-scripts under `$FLOW_HOME` (platform
  ihp-sg13g2), OpenROAD, OpenSTA and Yosys with its built-in slang frontend. `.ci/run` installs the Debian packages
  of those that are missing from PATH (Debian 13 has ngspice 44.2, Verilator 5.032 and
  Icarus 12; the figures above were made with ngspice 45, Verilator 5.046 and Icarus 13).
- KLayout's Python module (`klayout`, from PyPI, or `$PYTHON_EXE`) for the layout script.
- The IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).

## Where things are

`circuits/` one block a SPICE file (the DAC is generated by `circuits/gen_cdac.py`) ·
`rtl/` the SAR logic, its d_cosim wrapper, the trim logic and the flow's top · `tb/` the
logic benches and the reset test · `benches/` ngspice decks and command benches ·
`meas/` measurement code and the datasheet's plots · `model/` the Python model ·
`flow/` the stdcell flow's settings and scripts ·
`signoff/` the sign-off configurations (`cictherm.toml`, kind models; `cictherm_fe.toml`,
kind analog, the drawn front end), the locked limits' copy and `pending` ·
`layout/` the front end's klayout.db script · `signoff/crossings/` the runs outside CI ·
`tests/` pytest, `cases/` (inputs the project writes), `faults/` (planted bugs) ·
`doc/` the datasheet, the design review table, design notes, benches, crossings, floor
plan, logic, flow, layout, and the PNG curves.
