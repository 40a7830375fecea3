# cictherm benches

Each bench is a plain ngspice deck or a command in `benches/`, run by the sign-off
(`signoff/cictherm.toml`, and `signoff/cictherm_fe.toml` for the drawn front end) at the
corners of the locked limits. This page says what each one does and prints; the rows
that judge the figures are in the configurations.

## Whole circuit

| bench | what it runs | main figures |
|---|---|---|
| conv | one conversion: the supply at its value from t = 0, the circuit from the all-zero state (uic), en at 1 us, 2 MHz clock; stops 0.5 us after done. `benches/conv_post.py` reads the waveforms with `meas/conv.py` | t_valid_us and i_avg_ua (only for a valid code, within 1 LSB of floor(1024 mu), R17), bias_lead_us, hold_ns, vcm_err_uv, code, mu_1024, frac_code |
| slope | conversions at -40 and 85 C at the corner's process and supply (`benches/convrun.py slope`) | codes_per_c from fractional codes, int_codes_per_c |
| trim | conversions at -40, 0, 27, 55, 85 C, trimmed at 27 and 85 C on fractional codes | error_c, the worst of err_*_c |
| step | one conversion with VDDA stepped by -10 mV 10 us after en, during CONVERT | step_err_lsb, step_in_convert |
| idle | en held low, the clock running, from the all-zero state; current averaged over the last 10 us of 20 us | i_pd_na, and the largest top, vcm and bias_ok levels |
| ramp (outside CI, `make ramp`) | en tied high while VDDA ramps from 0 in 200 us (R18) | VDDA at bias_ok, at tracking and at done; the conversion's figures |

In mu = alpha dVbe / (VBH + alpha dVbe), VBH and VBL are this run's at the hold and
alpha is C_B/C_A of the DAC netlist at the run's capacitor corner. The fractional code
is the code plus the final residue over V_LSB, V_LSB fitted from the top plate at the
ten trials; its correction is limited to [0, 1) LSB (R7, second review case 2).

## Blocks

| bench | what it runs | main figures |
|---|---|---|
| cdac | the DAC between ideal stand-ins (VBH(T) through 1.6 kohm, VBL through 13 kohm, vcm 0.5 V through 1 kohm): TRACK from 0.5 us, hold at 4.25 us, codes 512, 389, 513, 511 a microsecond each, then power-down | settle_ns (worst exit of a 1/4 LSB band), bbm_min_ns (smallest break-before-make gap), err_lsb_D, inj_lsb, i_pd_na, meas_fail |
| fe | bias and front end, one DC sweep from 85 to -40 C; `benches/fe_post.py` takes alpha from the DAC netlist at the corner (R16) | codes_per_c, curv_c (after a 27/85 C trim), alpha_best, currents |
| fe_block | the front end alone on an ideal PTAT PMOS unit (analog configuration, extracted) | codes_per_c |
| startup, comp, vcmstab, noise | see their sections below | |

| bench | what it runs | main figures |
|---|---|---|
| startup | the five analog blocks as cictherm_ana joins them, with their wire loads, the logic's inputs low and the front end on a supply of its own; case A: VDDA ramps with en tied to it; case B: en rises on a settled supply; both transients in one run, so on one mismatch sample | t_bias_us (the worse case's time to the front end's current inside +-5 % of its final value), bias_lead_a_us, bias_lead_b_us, bias_lead_us (bias_ok rising minus that time), i_bias_ua, i_bias_pd_na |
| comp | the real bias, vcm buffer and comparator: DC gain and margins with the top plate at +-25 mV, a 10-step offset search with the product's bit timing, the hold pedestal, decisions of +-60 uV after a large opposite overdrive, and a -10 mV VDDA step in the hold | gain, vds_min_kt, sink_margin_kt, dec_ok, vref_step_uv, offset_uv, t_cmp_ns, currents |
| vcmstab | the vcm loop broken at its feedback gate (Tian double injection at the 0 V probe Vfb), AC 1 kHz to 1 GHz, with the real bias and comparator; loads: tracking (stand-in top plate of kit units behind the top switch, and the hold capacitor) and idle (its own capacitor) | phase_margin_deg (the worse load), pm and ugf of each load |
| noise | .noise of the preamp with the top switch and arrays as kit units, kT/C of the top plate and the hold, the front end's noise at the decision from a second bias and front end with those loads, and the StrongARM's estimate; LSB, degree, Cu and alpha from the run | repeat_c_rms (an estimate), each source in uV |

The comp bench's circuit (supply, controls, bias, vcm buffer, comparator and the stand-in
top plate) is `benches/comp_stand.inc`, and the cdac bench's stand-ins are
`benches/cdac_stand.inc`; the model's decks include the same files.

## Model

| bench | what it runs | main figures |
|---|---|---|
| model | the model's block simulations at the run's corner and sample (`benches/blocks.py`): the fe deck (VBH and VBL from -40 to 85 C), `benches/offset.sp` (eight single decisions from the operating point, bisecting top minus held vcm to 8 uV), the noise deck (the comparator's noise per decision, what the hold freezes, C_hold, the top plate's parasitic) and `benches/settle.sp` (cap_cmim's area and edge capacitance from two mismatch-free units, the settling time constant of the MSB step); then `model/` on the DAC netlist's units, with the kit's cap_cmim mismatch drawn from the sample's seed in sample runs | min_step_codes, dnl_lsb, trim_error_c (mean of 16 conversions a point, trimmed at 27 and 85 C), raw_error_c (against the nominal transfer), offset_uv, vn_uv, tau_ns, alpha; `model_err.csv` in its run folder |
| match | one whole conversion (as the conv bench) and the same block simulations at the row's temperature, then the model's noiseless code for that corner and temperature | code_diff, model_code, transistor_code |

The model's parameters, each with its unit and source block, are listed by
`model.Params.table()`.

Each block bench runs at every corner of its rows; rows with `at = {vdd = [1.14, 1.26]}` run
at both supply ends, rows with `samples` run the kit's mismatch on fixed seeds.
