# Review findings and the tests that carry them

The design review of the plan found R1 to R8 (design review of the architecture plan);
a second review by reading found three more cases (issue "Cases from a second review of
the plan"), described in the project's design review (Design review: cases from the
second review of the plan). Each has a test or a run here. "Where it stands" names the run that showed
it; runs named `signoff sim ... --corner C` use the sign-off command's simulator and are
not a sign-off. Figures are from the CI run of commit 2c1c30c (`.ci/run` on a clean clone, 2026-12-25) unless the row names another run.

| finding | test or run | where it stands |
|---|---|---|
| R1 alpha 9.5 with a one-emitter npn fails slope and trim | `fe` bench: VBH, VBL over -40..85 C, the slope they imply for alpha 8.0, the trimmed curvature and the best alpha (rows fe_slope, fe_curvature); `slope` bench (row slope); the model's alpha is not built yet | met at every corner (CI run of commit 2c1c30c, 2026-12-25): fe_slope 1.315 / 1.304 / 1.322 codes/C and fe_curvature 0.30 / 0.41 / 0.24 C at tt / ss_cold / ff_hot; best alpha 7.9 / 8.2 / 7.8 against the DAC's 8.0; slope from whole conversions 1.317 / 1.307 / 1.321 codes/C |
| R2 the arrays' charge goes through vcm | `conv` bench prints vcm_err_uv (vcm at hold against vcm at done) at every corner; TRACK of 8 cycles in the logic; row t_valid | printed; with the held reference of case 1 the vcm error at hold is common to the top plate and the reference. In the CI run of commit 2c1c30c: 255 to 378 uV over corners and temperatures, against the plan's 20 uV; kept as a figure, not yet a row |
| R3 one edge opened the top plate and moved the bottom plates | `conv` bench prints hold_ns (row conv_hold, at least 200 ns); the logic bench checks that smpt falls at least 200 ns before smp; `cdac` bench checks break-before-make of every switch pair (row cdac_break_before_make) | met at every corner: hold_ns = 250, break-before-make at least 0.40 ns (CI run of commit 2c1c30c); logic bench 0 failures |
| R4 the preamp's loads leave its input pair in triode when hot | `comp` bench: gain (row comp_gain, 12 to 15) and the smallest preamp |Vds| at +-25 mV in kT/q (row comp_vds, at least 4 kT/q); it also prints the stricter |Vds| - Vdsat (vds_margin_kt) | met at every corner (CI run of commit 2c1c30c, 2026-12-25): gain 13.78 / 13.84 / 13.78, smallest |Vds| 8.4 / 6.3 / 5.2 kT/q at tt / ss_cold / ff_hot. The stricter |Vds| - Vdsat is -0.02 kT/q at ss_cold (printed, not a row) |
| R5 en was the only reset; bias_ok was looked at once | logic bench: short en pulse, bias_ok drop mid-conversion, restart, stopped clock, smp never before synchronised bias_ok; Icarus reset test; `startup` bench: supply ramp with en high and en on a settled supply, bias_ok after the front-end current | logic bench 0 failures of 220 cases; reset test 0 unknown outputs; met at every corner (CI run of commit 2c1c30c, 2026-12-25): en to bias 0.58 / 1.36 / 1.23 us; bias_ok after the front end reached 95 %: 0.99 / 1.47 / 0.79 us (supply ramp) and 1.55 / 1.13 / 0.96 us (en on a settled supply) at tt / ss_cold / ff_hot |
| R6 the comparator had no bias port | vbp and vbn are ports of cictherm_comp; `comp` bench prints the gain at every corner (row comp_gain) | see R4 |
| R7 noiseless trim points are quantised | `trim` and `slope` benches use the fractional code from the final residue, V_LSB fitted from the same run's ten trials; pytest checks the formula on a synthetic residue | pytest passes; met (CI run of commit 2c1c30c, 2026-12-25): trimmed at 27 and 85 C on fractional codes, worst error 0.38 C (at -40 C, tt) |
| R8 the noise budget holds at every corner | `noise` bench lists each source at every corner (row repeatability) | met at every corner (CI run of commit 2c1c30c, 2026-12-25), as an estimate: 0.215 / 0.186 / 0.241 C rms at tt / ss_cold / ff_hot, with every capacitance of the estimate (the unit, alpha, the top plate, the front end's decision loads and their weights) taken from the kit's capacitor at each corner (the run of commit 0cb6dc5 used typical values at every corner and gave 0.215 / 0.190 / 0.237). The first reading with the real blocks was 0.31 to 0.35 C; the fix (hold switch matched to the top switch's R*C, 30 pF on VBH, slower preamp, larger latch nodes) is in the design notes, section Repeatability |
| case 1: a 1 mV supply change moves the result by about 6 C | the comparator's reference is vcm sampled on a 20 pF VSS-referenced capacitor, opened by smpt with the top plate; `comp` bench: threshold shift for a -10 mV VDDA step in the hold (row comp_ref_step); `step` bench: whole conversion with VDDA stepped by -10 mV during CONVERT (rows supply_step, supply_step_timing) | fixed; met at every corner (CI run of commit 2c1c30c, 2026-12-25): supply_step 0.26 / 0.23 / 0.27 LSB at tt / ss_cold / ff_hot with the step inside CONVERT; comp_ref_step -1.27 / -0.86 / -1.07 uV |
| case 2: the fractional code cancels decision errors | the correction from the residue is limited to [0, 1) LSB (meas/codes.py); pytest case with a code 2 LSB off | fixed; pytest passes |
| case 3: a bias_ok drop after done erased the code | the logic clears code and done on en alone; before done a bias_ok drop still returns to IDLE; logic bench cases for both | fixed; logic bench 0 failures |
