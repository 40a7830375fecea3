# cictherm benches

Each bench is a plain ngspice deck or a command in `benches/`, run by the sign-off
(`signoff/cictherm.toml`, and `signoff/cictherm_fe.toml` for the drawn front end) at the
corners of the locked limits. This page says what each one does and prints; the rows
that judge the figures are in the configurations.

## Whole circuit

| bench | what it runs | main figures |
|---|---|---|
| conv | every single-mode conversion of the corner (prec low): -40, 27 and 85 C, at tt also 0 and 55 C, each in its own folder and ngspice run, three at once (`benches/convrun.py conv`). Each: the supply at its value from t = 0, the circuit from the all-zero state (uic), en at 1 us, 2 MHz clock, steps of at most 20 ns, stopped 3 us after done, read with `meas/conv.py`. The same command runs the model's block decks at 27 C (tt: also -40 and 85 C) for the model's code | for each conversion under the same names: t_valid_us (only for a valid code, within 1 LSB of floor(1024 mu), R17), bias_lead_us, hold_ns, vcm_err_uv, code, mu_1024, frac_code, frac_raw_err_lsb (the residue's code, unclamped, against 1024 mu, R23), t_off_us (off after done), i_off_na (VDDA current from done + 2 to 3 us); then temps_converted, i_avg_ua (27 C alone), codes_per_c (fractional codes at -40 and 85 C), trim_error_c (tt, the five points trimmed at 27 and 85 C), code_diff_27 and code_diff_ends (tt, the worse of -40 and 85 C) against the model's noiseless code. It exits non-zero unless every conversion completes with a valid code, after printing every conversion's figures (R29) |
| pair | the first two conversions of a precision enable (prec high): unit 0 with the groups as in single mode, then unit 1 with the groups swapped and the DAC complemented; stops as the third TRACK starts. `benches/prec_post.py 2` reads each code from its ten decisions (cmp before each registering edge, inverted under chp), checks it against the trial bus, and takes mu from that conversion's own VBH and VBL at its hold (`meas/prec.py`) | pair_err_lsb (the worse of code minus floor(1024 mu)), code_j, mu_1024_j, unit_j, swp_j, chp_j, seq_ok |
| step | one conversion with VDDA stepped by -10 mV 10 us after en, during CONVERT | step_err_lsb, step_in_convert |
| idle | en held low, the clock running, from the all-zero state; current averaged over the last 10 us of 20 us | i_pd_na, and the largest top, vcm and bias_ok levels |
| ramp (outside CI, `make ramp`) | en tied high while VDDA ramps from 0 in 200 us (R18) | VDDA at bias_ok, at tracking and at done; the conversion's figures |
| precision (outside CI, `make precision`) | one whole precision enable at tt: 18 conversions, the mean, 4 us past done | the 18 codes with their mu, code and frac at done, logic_mean_ok (the reported mean against the 18 codes), t_done_us, i_avg_ua, energy_nj |

In mu = alpha dVbe / (VBH + alpha dVbe), VBH and VBL are this run's at the hold and
alpha is C_B/C_A of the DAC netlist at the run's capacitor corner. The fractional code
is the code plus the final residue over V_LSB, V_LSB fitted from the top plate at the
ten trials; its correction is limited to [0, 1) LSB (R7, second review case 2). Every
whole-circuit deck sets ngspice's `xtrtol` to 7: with XSPICE devices present ngspice
otherwise lowers trtol to 1 for the whole circuit.

## Blocks

| bench | what it runs | main figures |
|---|---|---|
| cdac | the DAC between stand-ins (VBH(T) through 1.6 kohm, VBL through 13 kohm, each through the front end's output transmission gate at its drawn size, the 30 pF on vbh; vcm 0.5 V through 1 kohm), from the all-zero state: power-down with chp low and high, then a conversion with chp low and one with chp high (TRACK, hold, codes 512, 389, 513, 511 a microsecond each), then power-down with chp high | settle_ns (worst exit of a 1/4 LSB band, both chp values), bbm_min_ns (smallest break-before-make gap of 22 transitions), mirror_max_lsb (chp high against low), pd_gates_ok, err_lsb_D, inj_lsb, i_pd_na, meas_fail |
| fe | bias and front end, six DC sweeps from 85 to -40 C: single mode and swapped (unit 4 alone on Q), each with 0 and +-0.5 uA into both outputs; `benches/fe_post.py` takes alpha from the DAC netlist at the corner (R16) | codes_per_c, curv_c (after a 27/85 C trim), alpha_best, r_tg_vbl_ohm and r_tg_vbh_ohm (output gates, worst over temperature), drain-switch drops, dvbe_swp_* |
| fe_curv | the fe bench's circuit (`benches/fe_stand.inc`) with its first sweep alone, 85 to -40 C in single mode; `benches/fe_post.py`. It carries the mismatch samples' curvature, and the model's block runs take VBH and VBL from it | codes_per_c, curv_c, vbh_* and dvbe_* |
| fe_block | the front end alone on an ideal PTAT PMOS unit (analog configuration, extracted) | codes_per_c |
| startup, comp, vcmstab, noise | see their sections below | |

| bench | what it runs | main figures |
|---|---|---|
| startup | the five analog blocks as cictherm_ana joins them, with their wire loads, the logic's inputs low and the front end on a supply of its own; case A: VDDA ramps with en tied to it; case B: en rises on a settled supply; both transients in one run, so on one mismatch sample | t_bias_us (the worse case's time to the front end's current inside +-5 % of its final value), bias_lead_a_us, bias_lead_b_us, bias_lead_us (bias_ok rising minus that time), i_bias_ua, i_bias_pd_na |
| comp | the real bias, vcm buffer and comparator: DC gain and margins with the top plate at +-25 mV, a 10-step offset search with the product's bit timing, the hold pedestal, decisions of +-60 uV after a large opposite overdrive, and a -10 mV VDDA step in the hold; rshunt of 1 Tohm makes every operating point converge directly | gain, gain_strobe (from the +-60 uV decisions, 490 ns after the reset, R21) and gain_strobe_pole, vds_min_kt, sink_margin_kt, dec_ok, vref_step_uv, offset_uv, t_cmp_ns, currents |
| vcmstab | the vcm loop broken at its feedback gate (Tian double injection at the 0 V probe Vfb), AC 1 kHz to 1 GHz, with the real bias and comparator; loads: tracking (stand-in top plate of kit units behind the top switch, and the hold capacitor) and idle (its own capacitor) | phase_margin_deg (the worse load), pm and ugf of each load |
| noise | .noise of the preamp with the top switch and arrays as kit units, referred by its gain at the strobe (R20); what the hold freezes: top minus (C_B/C_T) vbh against the held vcm, so VBH's noise on the B array counts (R20); the front end's noise at the decision from a second bias and front end with those loads, through the preamp's pole (R20); the StrongARM's estimate referred by the gain at the strobe; both front ends with their switches in the single-mode state; LSB, degree, Cu and alpha from the run. In the bench's own run (not the model's) the deck writes each term's integrated device noise, and `benches/noise_post.py` prints the five largest devices of the preamp, frozen and decision terms, with their 1/f parts, as text lines; it fails unless the devices sum to the term's total within 0.1 % | repeat_c_rms (an estimate), each source in uV, tau_ns, gain_strobe, w_hold |

The comp bench's circuit (supply, controls, bias, vcm buffer, comparator and the stand-in
top plate) is `benches/comp_stand.inc`, and the cdac bench's stand-ins are
`benches/cdac_stand.inc`; the model's decks include the same files.

## Model

| bench | what it runs | main figures |
|---|---|---|
| model | the model's block simulations at the run's corner and sample (`benches/blocks.py`): the fe_curv deck (VBH and VBL from -40 to 85 C), `benches/offset.sp` (eight single decisions from the operating point, bisecting top minus held vcm to 8 uV), the noise deck (the comparator's noise per decision, what the hold freezes, C_hold, the top plate's parasitic) and `benches/settle.sp` (cap_cmim's area and edge capacitance from two mismatch-free units, the settling time constant of the MSB step, from an operating point that tracks); then `model/` on the DAC netlist's units, with the kit's cap_cmim mismatch drawn from the sample's seed in sample runs | min_step_codes, dnl_lsb, trim_error_c (mean of 16 conversions a point, trimmed at 27 and 85 C), raw_error_c (against the nominal transfer), offset_uv, vn_uv, tau_ns, alpha; `model_err.csv` in its run folder |

The model's parameters, each with its unit and source block, are listed by
`model.Params.table()`.

Each block bench runs at every corner of its rows; rows with `at = {vdd = [1.14, 1.26]}` run
at both supply ends, rows with `samples` run the kit's mismatch on fixed seeds.
