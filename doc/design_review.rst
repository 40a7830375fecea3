Design review of cictherm
=========================

Every finding of the reviews of the plan (R1 to R8, design review of the architecture
plan), of the first cut (R9 to R19), the second review's three cases and the review of
the built design and of the precision-mode plan (R20 to R26) and the review of the precision
mode as built and of the plan for CI's cost, the noise margin and the drawn DAC and
comparator (R27 to R31), each with its
failing case, severity, fix, the test or run that covers it and where it stands. Where
it stands is the CI run of commit c28ff97 (`.ci/run` on a clean clone, 2026-12-26; the circuits as in the CI run of a900835) unless the row names another run; its figures
are in the README. The second review's cases are described below the table.

.. list-table::
   :header-rows: 1
   :widths: 6 16 6 18 18 18 18

   * - finding
     - what
     - severity
     - failing case
     - fix
     - test or run
     - where it stands
   * - R1
     - Alpha 9.5 with a one-emitter npn fails slope and trim
     - high
     - kit npn13G2 at Nx = 1, PTAT bias: 1.234 codes/C at alpha 9.5, 3.4 C of trimmed curvature
     - 10 emitter units a side and alpha near 8, set from the measured front end (now 7.8, R9)
     - fe bench: rows fe_slope, fe_curvature; spec row slope
     - met at every corner
   * - R2
     - The arrays' charge goes through vcm
     - high
     - 7 to 18 pC into a quiet vcm when sampling starts: code 0
     - TRACK of 8 cycles; vcm a follower that sinks on demand
     - conv prints vcm_err_uv; rows t_valid, vcm_stability
     - met; vcm's move between hold and done is common to the top plate and the held reference (second review, case 1), printed, not a row
   * - R3
     - One clock edge opened the top plate and moved the bottom plates
     - high
     - a 0.5 ns overlap loses 2 to 4 LSB that change with corner
     - smpt falls half a cycle before smp and the MSB
     - rows conv_hold and cdac_break_before_make; logic bench monitor
     - met at every corner
   * - R4
     - The preamp's loads leave its pair in triode when hot
     - high
     - gain*n*kT/q across rppd loads: the pair's Vsd 0 to 0.05 V at ff_hot
     - PTAT sinks carry part of each branch; vcm from a replica; PMOS-input StrongARM
     - rows comp_gain, comp_vds
     - met at every corner and both supply ends (R11)
   * - R5
     - en was the only reset; bias_ok was looked at once
     - high
     - supply ramp with en high, a short en pulse, bias_ok on a slow ramp
     - asynchronous clear on en and bias_ok, released through a synchroniser; bias_ok from a replica of the 8I branch
     - logic bench cases, Icarus reset test, startup rows
     - met
   * - R6
     - The comparator had no bias port
     - medium
     - a preamp tail from elsewhere lets gm R drift
     - vbp and vbn are ports of cictherm_comp
     - row comp_gain at every corner
     - met
   * - R7
     - Noiseless trim points are quantised and the trim magnifies it
     - high
     - up to 2.16 LSB = 1.6 C from integer codes
     - fractional code from the final residue; V_LSB from the same run; the model fits the mean of 16 conversions a point; trim words fitted to mean integer codes
     - conv bench (rows trim_error_transistor and slope); pytest of the formula; model bench (trim_error_c on means of 16)
     - met; rows trim_error_transistor and trim_error
   * - R8
     - The noise budget holds at every corner
     - high
     - 38 uV at 85 C, 0.27 C
     - preamp band limit, hold switch matched to the top switch, 30 pF on VBH, larger latch nodes
     - row repeatability at every corner
     - met, as an estimate
   * - R9
     - One npn instance a side nearly spends the trim budget
     - high
     - the kit draws npn area once per instance: trimmed curvature mean + 3 sigma 1.86 C at tt (30 seeds)
     - 10 x Nx = 1 a side, interleaved in common centroid in the drawn front end; alpha re-taken (7.8)
     - row fe_curvature_mismatch (30 samples, 3 sigma, at most 1.2 C); fe_slope, slope; the model's trim_error takes each sample's VBH and VBL
     - met
   * - R10
     - The vcm buffer's stability was not shown; mismatch breaks it
     - high
     - 3-sigma offset of the crossed loads leaves 11 degrees at ss, -40 C, 1.14 V
     - crossed ratio 1/2, separate instances
     - vcmstab bench: locked row vcm_stability; row vcm_stability_mismatch with samples
     - met at every corner (idle load the worse, about 68 degrees at ff_hot) and in every sample at ss_cold (worst about 61 degrees)
   * - R11
     - The preamp pair leaves saturation at ff, 85 C, 1.14 V
     - medium
     - smallest \|Vds\| 2.70 kT/q against 4
     - I_u R1 of the vcm replica 22 % shorter (R1 260 um)
     - comp rows with at = {vdd = [1.14, 1.26]} at every corner
     - met at every corner and both supply ends: smallest \|Vds\| about 4.7 kT/q at ff, 1.14 V; the PTAT sinks' \|Vds\| - Vdsat is printed (about -0.1 kT/q when cold)
   * - R12
     - bias_ok's lead shrinks with a high supply when slow and cold
     - medium
     - 46 ns at ss, 1.26 V, -40 C
     - clamped start-up injector, a faster core (P1 at 2 uA), 0.6 pF delay
     - rows startup_bias_ok_after_bias_a and _b at each corner's own supply, with _lo (1.14 V) and _hi (1.26 V) at the other ends; row startup_bias_lead_mismatch (10 samples at ff_hot, 1.14 V, the worst place now)
     - met: the lead at ss, 1.26 V, -40 C is now about 2 us
   * - R13
     - m copies in matched places misstate the mismatch runs
     - medium
     - XM2 (m = 32), XNT (m = 16), the vcm loads and the comparator tail vary as one small device
     - one device of the whole width (ng) or separate instances; none left
     - read in every netlist; the mismatch rows of R9, R10, R12
     - fixed
   * - R14
     - Only the front end and the DAC carried wire loads
     - medium
     - the specification simulates schematics with estimated wire loads
     - estimates inside bias, vcm and comp, and on every net between blocks from the floor plan (cictherm floor plan); none on the drawn front end, which is extracted
     - every whole-circuit bench
     - fixed, as estimates
   * - R15
     - The start-up bench omitted most of the bias's load
     - low
     - vbp lacked the comparator tail and the vcm buffer
     - the startup bench holds the whole analog part
     - startup rows
     - met
   * - R16
     - The front-end rows used alpha 8.0, not the array's
     - low
     - 7.957 at bcs, 8.045 at wcs
     - the fe bench reads alpha from the DAC netlist at its corner; the model builds its arrays unit by unit from the run's DAC netlist
     - rows fe_slope, fe_curvature, fe_curvature_mismatch; model rows dnl_corners and model_match; fault cdac_unit_on_wrong_bit
     - fixed
   * - R17
     - A conversion counted as valid within 4 LSB of mu
     - medium
     - 4 LSB is about 3 C, looser than the sensor's 2 C
     - valid within 1 LSB of floor(1024 mu)
     - rows t_valid, i_conv (figures only for a valid code)
     - met
   * - R18
     - With en high on a supply ramp the conversion runs below 1.14 V
     - medium
     - bias_ok rises near 0.9 V on a 200 us ramp
     - none in the circuit: the README and datasheet state that en rises with VDDA inside its range
     - one whole-circuit run on a 200 us ramp (make ramp), recorded in the design notes
     - run once at tt: done at 1.04 V, code one LSB under floor(1024 mu)
   * - R19
     - The power-down bench could not simulate cold
     - medium
     - idle at tt, 0 C: 'timestep too small', no figure
     - the idle bench starts from the all-zero state
     - rows pd_leakage (tt and ss_cold, -40 and 85 C) and pd_leakage_ff_cold (ff_hot, -40 C); locked i_pd at ff_hot, 85 C
     - met
   * - case 1
     - A 1 mV supply change moved the result by about 6 C
     - high
     - vcm follows VDDA, the held top plate does not
     - the comparator's reference is vcm held on 20 pF, opened with the top plate
     - rows comp_ref_step, supply_step, supply_step_timing
     - met
   * - case 2
     - The fractional code hid decision errors
     - high
     - D - residue/V_LSB returns 1024 mu for any D
     - the correction is limited to [0, 1) LSB
     - pytest case with a code 2 LSB off
     - fixed
   * - case 3
     - A bias_ok drop after done erased the code
     - medium
     - a short drop cleared code and done under the same enable
     - after done only en clears; before done a drop returns to IDLE
     - logic bench cases
     - fixed
   * - R20
     - The repeatability bench did not measure what the comparator sees
     - high
     - ff_hot: VBH's noise frozen on the B array at the hold was not counted, the preamp and latch were referred by the DC gain, the front end's decision-time noise was not band-limited; two errors of about 20 % cancelled
     - the noise bench probes top minus (C_B/C_T) vbh against the held vcm, refers the preamp and latch by the gain at the strobe, 1 - exp(-500 ns/tau), and passes source 3 through the preamp's pole; the model's vn_hold takes the held term from it; the front end's comment on the 30 pF corrected
     - row repeatability at every corner, with the front end's switches in place
     - met: 0.2494 C rms at ff_hot (0.2260 at tt, 0.1971 at ss_cold), 0.3 % under the limit; the goal of 10 % margin is not met: VBH's frozen term is about 18 uV at the top plate, mostly the bias's noise on vbp through the eight sources (design notes)
   * - R21
     - The comparator's gain row read a gain that the decision never gets
     - medium
     - ss, 1.14 V, 85 C: gm R 13.6 but 9.4 at the strobe
     - the comp bench prints the gain at the strobe (from its +-60 uV decisions) beside gm R; the noise bench refers the latch by it
     - comp bench figures gain_strobe, gain_strobe_pole; row comp_gain keeps judging gm R
     - printed: gain at the strobe 9.69 to 11.57 (ss_cold to ff_hot) against gm R 13.65 to 14.01
   * - R22
     - The precision mode's output switches sized cold; a PMOS at VBL is worst hot
     - high
     - ss, 1.14 V, 85 C: a 10 um PMOS at VBL 6.4 kohm, settling 864 ns against 700
     - transmission gates (P 20u and N 10u at VBL, P 25u and N 10u at VBH, 5 um fingers); the cdac bench's stand-ins carry them and the 30 pF; the DAC's VBL switches doubled
     - row cdac_settle (plain and complemented) at -40, 27 and 85 C at every corner; the fe bench prints the gates' resistance over temperature
     - met: 691.5 ns at ss_cold, 85 C (the worst of 9 runs a polarity); the output gates' worst resistance 1176 ohm at VBL and 714 ohm at VBH (ss, 1.14 V)
   * - R23
     - Turning the analog off at done destroyed the residue of the fractional code
     - high
     - every conversion: with aen falling at done, vh falls and the residue clamps silently
     - off is done delayed by two clocks in the logic; aen = en and not off at VDDA
     - rows frac_code_err (the residue's code, unclamped, within 0.5 LSB of 1024 mu), off_after_done and i_after_done at every corner; logic bench
     - met: frac_code_err 0.135 LSB at most; off 1.000 to 1.002 us after done at every corner and temperature; 57.4 nA from done + 2 us at ff_hot
   * - R24
     - A capacitance-only extraction of the DAC brings back the top plate's charge loss
     - high
     - one top node for 2048 units: -1.6 LSB 4 us after the hold
     - extract the drawn DAC's top net with its resistance, or keep the row resistors; a row on the top plate's drift
     - belongs to the drawn DAC, later work; the schematic DAC keeps its row resistors
     - open: later work
   * - R25
     - One pair of trim words cannot serve both modes
     - high
     - words fitted in one mode leave the other with its error before trim
     - cictherm_trim holds one pair of words per mode, selected by the mode the sensor took for the enable
     - trim logic bench (both pairs, fractional codes, against a real-valued reference); meas/trim.py tests
     - met: 7495 trim cases, 0 failures; 53 pytest cases of meas/trim.py
   * - R26
     - The precision budget's process-spread line was taken at 27 C only
     - low
     - the corner codes spread by 1.2 codes at 85 C against 0.6 at 27 C
     - the budget line takes the worst temperature
     - belongs to the precision mode's model rows, later work
     - open: later work
   * - R27
     - The repeatability estimate had 0.3 % of margin, and the drawn DAC will take it
     - high
     - ff_hot: 0.2494 C rms against 0.25; about 1 pF more on the top plate lowers the signal a degree by about 5 %
     - the plan's first choice: an RC filter on vbp toward the front end, with bias_ok's replica and delay source reading the filtered line
     - row repeatability at every corner; rows startup_bias_ok_after_bias_a, _b and startup_bias_lead_mismatch for bias_ok's lead once the filter is in; the noise bench prints the five largest devices of its preamp, frozen and decision terms (benches/noise_post.py)
     - open after three recorded attempts (design notes, 2026-12-26): the product's bias is unchanged, 0.2494 C rms at ff_hot. The print shows the bias core's P1 (11.0 uV frozen, 8.4 of it 1/f), PN, RC, M1 and P2 behind both bias terms. Attempt 1, RC filters on vbp (17 kohm, 22.5 pF) and vbn with P1 at four times the area, read 0.2188, 0.1979 and 0.1730 C at ff_hot, tt and ss_cold (signoff sim noise), but its 27 pF line left bias_ok low after 30 us (startup, tt, 1.14 V); attempt 2 (commit adf1bd8) added a filter switch and a precharge until the delay's end: startup rows held (leads 1.06 to 2.13 us), but the operating point failed in the noise bench at ff_hot, the comp bench at tt, 1.26 V and the fe bench at ss_cold, i_pd rose to 129.8 nA, step_err_lsb to 1.63 at ss_cold, and two of ten mismatch samples led by -0.08 and -0.17 us; attempt 3, a timer for the window, still failed the noise bench's operating point and started in 13 to 16 us
   * - R28
     - CI could not finish on a two-core machine
     - high
     - 277 core-minutes against 120 minutes on two cores; 15 of 35 whole-circuit conversions repeated a condition
     - one command bench, conv, converts each whole-circuit condition once (three temperatures a corner, five at tt) and runs the model's block decks for the model's code; the benches slope, trim and match are gone; the model bench's block decks are lean; whole-circuit runs step at most 20 ns and the comp bench 5 ns; no bench runs a condition twice; the longest project rows come first and the shortest last
     - the CI run's duration and CPU time, printed by .ci/run; rows conv_temps and conv_temps_tt
     - met: 22 min 3 s on 8 cores and 161.0 core-minutes against 30 minutes and 180 (README, CI's time; 32 min 29 s and 199.5 before this change); every row holds, SIGNOFF PASS for both configurations
   * - R29
     - A conversion bench that loops temperatures can hide a failed one
     - high
     - an invalid conversion at 85 C dropped its t_valid_us and t_valid passed on the other two; i_avg_ua at 85 C judged against the 27 C limit; runs shortened to done + 0.5 us lost the current after off
     - conv prints every conversion's figures under the same names and then exits non-zero unless each one completed with a valid code; i_avg_ua from the 27 C conversion alone; every run keeps its 3 us after done (the step bench's too)
     - rows conv_temps and conv_temps_tt (at least 3 and 5 conversions); rows t_valid, off_after_done and i_after_done judge every conversion's value
     - met: 3 valid conversions at ss_cold and ff_hot, 5 at tt; i_avg_ua 49.9 uA from 27 C alone; t_off_us and i_off_na from every conversion (1.000 to 1.0019 us, at most 57.4 nA)
   * - R30
     - The extracted DAC's alpha is not the schematic's
     - high
     - every corner: the driven Metal5 plate past the MIM under the top net lowers alpha from 7.80 to about 7.38, the codes by about 13 at 27 C
     - the benches and the model take the drawn array's own weights; the B unit is resized so that alpha stays near 7.8
     - belongs to the drawn DAC, later work
     - open: later work (the DAC is still a schematic)
   * - R31
     - What exists only in the DAC's schematic stops reaching the simulation once it is drawn
     - high
     - a capacitance-only extraction drops the row resistors and R24's drift returns; the fault cdac_unit_on_wrong_bit patches the schematic only
     - draw the row resistors as kit rsil devices; the generator writes placement and netlist together and the fault is planted there
     - belongs to the drawn DAC, later work
     - open: later work (the DAC is still a schematic)

Cases from the second review of the plan
----------------------------------------

1. Supply step during a conversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The comparator compared the held top plate with a live vcm. vcm is set a PMOS Vsg
below VDDA and so follows VDDA, while the held top plate, whose capacitors go to VSS
and to diodes on VSS, does not. A 1 mV change of VDDA after TRACK therefore moved the
threshold by about 8 LSB, some 6 C.

Fix: the comparator's reference input is vcm sampled on a 20 pF VSS-referenced
capacitor, opened by smpt together with the top plate, with its kT/C in the noise
budget. The comparator bench steps VDDA by -10 mV in the hold (row comp_ref_step),
and the step bench steps VDDA by -10 mV during CONVERT in a whole conversion (rows
supply_step and supply_step_timing).

2. Fractional code hides decision errors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The trim bench formed the fractional code as D - residue/V_LSB. The final residue is
V_LSB (D - 1024 mu), so this returned 1024 mu for any D, a wrong one included, and a
comparator or search error never reached the trimmed figure.

Fix: the correction from the residue is limited to [0, 1) LSB, the range that a
correct floor code leaves; a larger decision error stays in the code that is trimmed
and judged. A pytest case feeds a code 2 LSB off and expects it to stay.

3. bias_ok drop after done
~~~~~~~~~~~~~~~~~~~~~~~~~~
The logic cleared all state whenever en AND bias_ok was low, so a short bias_ok drop
after done (a supply step from 1.26 to 1.14 V, say) erased the code and done that the
port table promises to hold until en falls, and a second conversion ran under the same
enable.

Fix: once done is set, only en low clears the state, the code and done; before done, a
bias_ok drop still returns to IDLE. The logic bench covers both.

Other repairs from the review of the built design
-------------------------------------------------

- The comparator bench at the ss_bcs crossing (ss, bcs passives, -40 C, 1.26 V) had no
  figure: its DC sweep failed in the bias's replica npn, and at tt, 1.14 V one offset
  step fell back to a transient operating point. The bench now carries rshunt of 1 Tohm,
  every operating point converges directly, and `signoff sim
  signoff/crossings/cictherm_crossings.toml comp --corner ss_bcs` meets every comp row at
  both supply ends (document cictherm crossings).
- The cdac bench starts from the all-zero state, as the conversion does, instead of an
  operating point reached through ngspice's transient fallback.
- No project file names a work item or a person any more: the design notes, the
  crossings page and the vcm stability deck were mended.
