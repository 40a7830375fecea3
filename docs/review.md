# Review findings and the tests that carry them

The design review of the plan found R1 to R8 (design review of the architecture plan);
a second review by reading found three more cases (issue "Cases from a second review of
the plan"). Each has a test or a run here. "Where it stands" names the run that showed
it; runs named `signoff sim ... --corner C` use the sign-off command's simulator and are
not a sign-off. Figures are from the runs of this first cut (session of 2026-12-24).

| finding | test or run | where it stands |
|---|---|---|
| R1 alpha 9.5 with a one-emitter npn fails slope and trim | `fe` bench: VBH, VBL over -40..85 C, the slope they imply for alpha 8.0, the trimmed curvature and the best alpha (rows fe_slope, fe_curvature); `slope` bench (row slope); the model's alpha is not built yet | FE_STATUS |
| R2 the arrays' charge goes through vcm | `conv` bench prints vcm_err_uv (vcm at hold against vcm at done) at every corner; TRACK of 8 cycles in the logic; row t_valid | printed; with the held reference of case 1 the vcm error at hold is common to the top plate and the reference. First cut at tt: 62 uV against the plan's 20 uV (conv at tt); kept as a figure, not yet a row |
| R3 one edge opened the top plate and moved the bottom plates | `conv` bench prints hold_ns (row conv_hold, at least 200 ns); the logic bench checks that smpt falls at least 200 ns before smp; `cdac` bench checks break-before-make of every switch pair (row cdac_break_before_make) | met at tt: hold_ns = 250 (conv at tt); logic bench 0 failures |
| R4 the preamp's loads leave its input pair in triode when hot | `comp` bench: gain (row comp_gain, 12 to 15) and the smallest preamp |Vds| at +-25 mV in kT/q (row comp_vds, at least 4 kT/q); it also prints the stricter |Vds| - Vdsat (vds_margin_kt) | COMP_STATUS |
| R5 en was the only reset; bias_ok was looked at once | logic bench: short en pulse, bias_ok drop mid-conversion, restart, stopped clock, smp never before synchronised bias_ok; Icarus reset test; `startup` bench: supply ramp with en high and en on a settled supply, bias_ok after the front-end current | logic bench 0 failures of 220 cases; reset test 0 unknown outputs; STARTUP_STATUS |
| R6 the comparator had no bias port | vbp and vbn are ports of cictherm_comp; `comp` bench prints the gain at every corner (row comp_gain) | see R4 |
| R7 noiseless trim points are quantised | `trim` and `slope` benches use the fractional code from the final residue, V_LSB fitted from the same run's ten trials; pytest checks the formula on a synthetic residue | pytest passes; TRIM_STATUS |
| R8 the noise budget holds at every corner | `noise` bench lists each source at every corner (row repeatability) | NOISE_STATUS |
| case 1: a 1 mV supply change moves the result by about 6 C | the comparator's reference is vcm sampled on a 20 pF VSS-referenced capacitor, opened by smpt with the top plate; `comp` bench: threshold shift for a -10 mV VDDA step in the hold (row comp_ref_step); `step` bench: whole conversion with VDDA stepped by -10 mV during CONVERT (rows supply_step, supply_step_timing) | STEP_STATUS |
| case 2: the fractional code cancels decision errors | the correction from the residue is limited to [0, 1) LSB (meas/codes.py); pytest case with a code 2 LSB off | fixed; pytest passes |
| case 3: a bias_ok drop after done erased the code | the logic clears code and done on en alone; before done a bias_ok drop still returns to IDLE; logic bench cases for both | fixed; logic bench 0 failures |
