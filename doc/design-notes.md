# Design notes: failures met and their fixes

Each entry: what failed, its cause, the fix, and the run that showed it. Runs named
`signoff sim ... BENCH --corner C` are the sign-off command's simulator (not a sign-off).

## Logic

- **Done counted nine decisions in the logic bench.** Cause: the bench's monitor read the
  decision count on the same clock edge that ends the last strobe, before the count
  moved (a race in the bench, not in the logic). Fix: the monitor reads it 1 ns after
  done rises. Run: `make logic-run`, first build.
- **d_cosim saw no clock.** Cause: d_cosim maps the first node of an instance's list to
  the vector's most significant bit; the first wrapper put clk on bit 0, so the logic's
  clock was the comparator output. Fix: the wrapper's vectors read in the order of the
  SPICE lists (rtl/cictherm_sar_cosim.v says so). Run: a behavioural d_cosim deck,
  `signoff sim` at tt (code 409 for mu = 0.4 afterwards).

## Bias (cictherm_bias) and front end (cictherm_fe)

Runs: `signoff sim ... fe|startup --corner tt|ss_cold|ff_hot`, and scratch decks.

- **Bias current ran as T^1.3, which moved the front end's best alpha to 7.6.** Cause: the
  delta-Vgs pair ran at the unit devices' own current density, out of weak inversion.
  Fix: the core pair runs at an eighth of that density; PTAT within 1.5 % from -40 to
  85 C, best alpha back to 7.8 to 7.9.
- **Power-down leakage of tens of nA at ff_hot.** Cause: the long, wide core NMOS leaks
  about 5 nA/um with vbp at VDDA. Fix: a short NMOS switch in its drain; every path
  from VDDA to VSS now holds an off PMOS or an off short NMOS (bias 10 nA, front end
  1.7 nA at ff_hot).
- **Start-up took 3 us.** Cause: the injector was killed from ng at about 0.3 uA. Fix:
  the kill comes from vbn and the injection goes into ng (into VSS it overshot the front
  end to five times its current).
- **Bias current moved 30 %/V with VDDA, so bias_ok rose at 0.8 V on a ramp.** Cause: the
  degenerated NMOS's Vds followed VDDA. Fix: it is cascoded (1.5 % from 1.0 to 1.26 V).
- **Mirrors off by 4 to 17 % between corners.** Cause: narrow devices (1 to 2 um) carry
  more current per um. Fix: mirror devices keep the unit's width and change length only.
- **bias_ok about 2 us late.** Cause: the threshold NMOS fell into triode and its large
  gate had to recharge. Fix: a clamp keeps it saturated; hysteresis added.
- **bias_ok stuck low in 4 of 16 mismatch samples.** Cause: the kit gives each npn13G2
  instance about 10 % of Is mismatch whatever its size, so a bare npn mirror in the
  replica was 14 % off (1 sigma). Fix: emitter resistors (about 2 % left), larger PMOS
  mirrors, and the threshold at 85 to 90 % of the settled current (margin 7 to 10 %,
  sigma 1.8 % over 20 samples).
- **Operating point stalled at VDDA = 0 V** in the replica npn's self-heating network (one
  ff_hot mismatch sample). Fix: the startup bench starts from an all-zero state (uic).

## Capacitor DAC (cictherm_cdac)

Runs: `signoff sim ... cdac --corner tt|ss_cold|ff_hot`.

- **Charge lost on the floating top plate in ngspice (-0.3 LSB/us, its sign following the
  time step).** Cause: 2048 units meeting one node, each through the kit's internal
  55 mohm, is ill-conditioned for the simulator (shown with bare capacitors too). Fix:
  the units sit in 64 rows of 32, each row joined to the top plate through 2 ohm that
  stands for the row's metal (an estimate until layout); the error fell to 0.09 LSB at
  most and no longer follows the step.
- **Top switch injected -1.4 LSB when it opened.** Fix: a half-width dummy driven by the
  inverse gate; -0.02 to -0.24 LSB over corners.
- **Thin-oxide logic would spend the 60 nA leakage budget at ff_hot alone.** Fix: the
  drivers, their logic and the power-down-only switches are thick-oxide devices (7 to
  21 pA each); the signal switches stay thin-oxide.
- **A thin-oxide top-to-VSS switch leaked 340 pA at ff_hot (1.4 LSB of droop over
  10 us).** Fix: thick-oxide NMOS.

## Comparator (cictherm_comp) and vcm buffer (cictherm_vcm)

Runs: `signoff sim ... comp|noise --corner tt|ss_cold|ff_hot` with a stand-in bias, and
scratch decks. Both benches have held the real cictherm_bias since the whole circuit was
joined. In the CI run of commit 0cb6dc5 (2026-12-25), comp at tt, ss_cold, ff_hot: gain
13.78, 13.84, 13.78; smallest |Vds| 8.4, 6.3, 5.2 kT/q; threshold shift for the -10 mV
step -1.27, -0.86, -1.07 uV (before the repeatability fix widened the hold switch it was
-0.84, -0.48, -0.57 uV, in `signoff sim ... comp` runs of 2026-12-24).

- **The plan's vcm = VDDA - Vsg - 0.15 V left the preamp's 20 uA tail in triode.** Cause:
  the tail unit's Vdsat is 0.21 V at tt and 0.25 V at ff_hot. Fix: vcm = VDDA - I_u R1 -
  Vsg with I_u R1 = 0.34 V (PTAT, a resistor ratio against the core); vcm is 0.46 to
  0.59 V over corners, above the plan's 0.55 V at ff_hot.
- **Replica and pair disagreed by 0.1 V.** Cause: one 30 um finger has 0.1 V more Vsg than
  five 6 um fingers at the same density. Fix: replica and pair share a 6u/1u finger.
- **Preamp noise about 32 uV.** Cause: the input pair (30u/1u) in moderate inversion gave
  half the planned gm. Fix: 204u/1u in 34 fingers, weak inversion.
- **vcm settled with a 1.4 us time constant.** Fix: equal fingers, cross-coupled diode
  loads (3/4) and a translinear boost of the output devices.
- **StrongARM offset of about 1 mV, depending on the last decision.** Cause: unequal loads
  on its outputs (NOR latch on one side). Fix: identical inverters on both, then a NAND
  SR latch.
- **Latch noise about 0.7 mV.** Fix: 0.25 pF on its internal nodes and a weaker tail.
- **The held reference drooped 24 uV/us at ff_hot.** Cause: its power-down pull-down
  leaked 0.5 nA. Fix: the hold switch closes on (smpt or not en), so the hold follows vcm
  down in power-down and needs no pull-down.
- **Power-down 32 and 25 nA at ff_hot.** Cause: nodes held at VDDA across off NMOS, and a
  0.5 um NMOS leaks about nine times a 0.13 um one in this kit. Fix: header and foot
  switches, minimum-length gates: 6.8 and 16.8 nA.
- **Simulator traps met:** ngspice `sw` switches are wrong in `.ac` (replaced by B-source
  conductances in the noise deck); the OSDI per-device noise totals carry a blank in their
  names and wrong values (the components are summed instead); the SR latch needs a
  `.nodeset` at the operating point of the noise deck.

## Whole circuit

- **The first whole sign-off run lost every conversion at ss_cold -40 C and one at tt 0 C**
  (`signoff run`, 2026-12-24: 'Transient op failed, timestep too small' in conv, slope,
  step at ss_cold and trim at 0 C). Cause: the power-down operating point; the kit's HBT
  self-heating network met a NaN in its temperature limiting (sign-off and simulator notes, section ngspice: it stalls at
  zero current or cold), then gmin and source stepping failed. Fix: the conversion deck
  starts from the all-zero state (uic) with the supply at its value, a defined state, as
  the start-up bench already did; the circuit settles into power-down before en rises.
  conv at ss_cold then gave codes 315, 402, 478 at -40, 27, 85 C (1024 mu 315.0, 402.8,
  478.2), t_valid up to 19.25 us (`signoff sim ... conv --corner ss_cold`).
- **The supply-step conversion at ff_hot stopped with 'timestep too small'** at 11.25 us,
  a clock edge during the -10 mV ramp, on a DAC driver node (CI run of 2026-12-24 after
  the repeatability fix). Cause: the integrator's step at the 2 ns maximum. Fix: 1 ns
  maximum step in the conversion deck; the same run then completes (code 479 for
  1024 mu = 479.4, fractional error 0.27 LSB). A lower gmin or a 10 Tohm shunt on every
  node also let it through, but they change the circuit rather than the integration.

- **The first whole-circuit run stopped with 'timestep too small' at the start of TRACK**
  (node of the DAC's power-down gate), with an early version of the DAC's
  break-before-make logic; the DAC's final version converts (conv at tt: code 403 for
  1024 mu = 403.3).
- **The conversion bench's post script read no DAC units.** Cause: it looked for unit top
  plates on the node 'top', but the DAC joins its rows through row nets. Fix: units are
  told apart by their bottom nets (a0..a9, bb0..bb9).

## Repeatability (noise bench)

Runs: `signoff sim signoff/cictherm.toml noise|comp|conv|startup --corner tt|ss_cold|ff_hot`,
2026-12-24, and copies of the noise deck with capacitors added at deck level.

- **With the real blocks the noise estimate missed the 0.25 C limit: 0.319, 0.307 and
  0.352 C rms at tt, ss_cold, ff_hot.** The first noise deck had a stand-in bias, no front
  end, and the plan's 120 uV LSB, 1.31 codes/C and 18 uV front-end line; it read 0.22 to
  0.25 C. The deck now holds the real bias and front end, takes C_top (20.7 pF, the
  comparator's input included), one LSB (115 uV) and one degree (152 uV at tt) from its
  own run, uses the DAC's own top switch (NMOS w=4u) in place of a 2 kohm resistor, and
  adds the front end's noise at the decision from a second bias and front end with the
  loads of that phase. Cause, at ff_hot: the hold froze 42 uV (top switch 22 uV, the
  hold capacitor 18 uV, and 31 uV of vcm, bias and VBH noise that top and vh did not
  share), the preamp 23 uV (plan 14), the front end at the decision 22 uV, the latch
  11 uV.
  Fix, in four parts, each measured: (1) the hold switch widened from 2u to 4u, so that
  its R*C on the 20 pF hold capacitor equals the DAC top switch's on C_top: vcm's and the
  bias's noise then reach both held nodes alike (31 uV unshared became 5 uV); (2) 30 pF
  from VBH to VSS in the front end, so VBH's own noise no longer rides on C_B into the top
  plate; (3) the preamp's band-limit capacitors tripled (tau 303 to 426 ns; 23 to 14 uV at
  ff_hot); (4) the StrongARM's p-node capacitors doubled (11 to 8 uV). Result: 0.215,
  0.190, 0.237 C rms at tt, ss_cold, ff_hot; comparator rows, conversions (codes within
  0.23 LSB of 1024 mu by the fractional code) and start-up rows hold at all three corners.
- **Three steps of that fix failed and were taken back.** A 40 pF hold capacitor: vh sits
  at VSS until TRACK, and vcm could not charge 40 pF within TRACK at ss_cold (vcm moved
  15.7 mV in the last 0.5 us of TRACK, comp bench). 20 pF from VBL to VSS: the 1x branch
  (about 1.4 uA cold) needs about 10 us to charge it, and the -40 C conversion at ss_cold
  came out at 512 with VBL 264 mV below VBH at the hold. 4 pF from vbp to VDDA: the bias
  started 3 us later and bias_ok rose 20 ns before the front end reached 95 % of its
  current at ss_cold (startup bench).
- **The estimate took the capacitors at their typical values at every corner** (found
  when the change was read again on 2026-12-25). Cause: the noise deck's stand-in top
  plate was two ideal capacitors of the generator's typical C_A and C_B, and one LSB used
  the generator's typical Cu and alpha, so neither the top plate's kT/C nor the LSB
  followed the cap corner (wcs at ss_cold, bcs at ff_hot). Fix: the arrays are kit
  cap_cmim units (1025 of each side, with the dummies) and Cu, alpha and the StrongARM's
  p-node capacitor come from single kit units in the same run. `signoff sim ... noise`,
  2026-12-25: 0.215, 0.187, 0.240 C rms at tt, ss_cold, ff_hot (from 0.215, 0.190,
  0.237); C_top 20.7, 22.5, 18.9 pF; alpha 8.005, 8.045, 7.957.
- **Source 3 and the hold's kT/C reference still used typical constants** (found when the
  change was read again at the review of 2026-12-25): the front end's decision loads were
  fixed 8 pF and 10.5 pF capacitors, the weights of VBH and VBL at the top plate fixed
  0.38 and 0.51, and the printed hold kT/C reference took a nominal 20 pF. Fix: the loads
  are kit units (410 A + 410 B on VBH, 614 B on VBL, mu = 0.4), the weights are computed
  from this run's Cu, alpha and C_top and set on two VCVS by `alter`, and the hold
  reference takes ten of the comparator's hold units measured in the run. `signoff sim
  ... noise`, 2026-12-25: 0.2149, 0.1863, 0.2407 C rms at tt, ss_cold, ff_hot (from
  0.2151, 0.1873, 0.2403); weights 0.380/0.506, 0.383/0.510, 0.377/0.502; hold
  capacitor 20.0, 22.0, 18.0 pF.
- **Simulator traps met on the way:** the quasi-static induced gate noise of the 204 um
  input pair grows as f^2 without bound, so the frozen band ends at 3 ft of the pair
  (57 MHz at tt); ngspice vectors do not cross plots, so values are carried as strings;
  a loop variable followed by a dot must be written {$d}.

## Simulator messages left in the runs
Not failures; written down because a reader of the run logs meets them (CI run of commit
d2d38b2, 2026-12-25):
- ngspice prints 'temperature limiting function received NaN' at the first operating
  point of comp (every corner), fe (every corner), idle (ff_hot) and noise (every corner),
  from the kit's HBT self-heating network; dynamic gmin stepping then converges and the
  figures come from that operating point.
- The cdac bench's operating point at ss_cold converges only through ngspice's transient
  operating point, after gmin and source stepping failed; tt and ff_hot converge by gmin
  stepping. The bench's figures at ss_cold are taken from that point (cdac_settle 585 ns,
  break-before-make 0.575 ns).

## Front end drawn (cictherm_fe), 2026-12-25

Runs: `signoff run signoff/cictherm_fe.toml`, `signoff sim signoff/cictherm.toml fe
--corner tt,ss_cold,ff_hot`, `signoff sim signoff/crossings/cictherm_crossings.toml fe`.

- **The first DRC of the drawn front end failed three rules.** M2.d: 0.3 um Metal2 pads at
  the n-tap stacks (now 0.4 um); V1.c1: vias at the npn array's ends on the ring's outer
  edge (now on the bar's centre); 1,360 off-grid contacts from a ring pitch computed by
  division (every shape now snapped to the 5 nm grid). DRC then clean.
- **A bogus front end at the sf_cold crossing: curvature 24.6 C, slope 1.05.** Cause: the
  first operating point at -40 C failed (gmin and source stepping) and the sweep's first
  point kept a wrong VBL (0.7116 V against 0.7190 V). Fix: the fe bench sweeps from hot to
  cold in one DC sweep, and its post script refuses a VBH or dVbe that is not smooth;
  sf_cold then gave 0.296 C.
- **fe_curvature_mismatch at ss_cold was 1.26 C on the schematic** (the row judges tt,
  where it was 1.07 C). Cause: alpha 8.0 sat 0.2 to 0.3 above the best alpha of the
  10 x Nx = 1 front end (7.71 to 7.84 over the corners). Fix: the DAC regenerated with
  --alpha 7.8 (array alpha 7.758 / 7.804 / 7.843 at bcs / typical / wcs).
- **The old alpha search aimed at 1.31 codes/C**, which pushed the best alpha at ss_cold
  to 8.17 with more curvature; it now aims at the slope row's 1.25.
- **No npn dummies:** a zero-current dummy npn would risk the kit's self-heating stall at
  zero current; instead each npn sits in its own abutted substrate ring at one pitch, all
  R0, with mirrored Metal2 pads and equal Metal3 lines in every column.

## Bias and start-up on the whole analog part (R12, R13, R15), 2026-12-25

Runs: `signoff sim signoff/cictherm.toml startup --corner tt,ss_cold,ff_hot --at
vdd=1.14,1.26`, the same with `--samples 10` at ff_hot, 1.14 V, and the crossings.

- **bias_ok rose before the front end once vbp carried all its loads** (lead B -0.61 us at
  tt, -0.83 us at ss_cold). Cause: the strong injector (2u/0.13u) drove ng ahead of vbp,
  which now carries about 4.5 pF; the front-end current overshot to 1.35x (1.7x at ss,
  -40 C) and took about 2 us to decay, and the replica saw enough current during the
  overshoot. Fix: a weaker injector (2u/0.5u) and the clamp below.
- **Injecting into VSS through a separate kill node** pulled vbp to 0.27 V in 100 ns and
  overshot 6.8x: dropped.
- **A weak injector (0.5u/20u) was slow and scattered:** t_bias 4.8 us at ff_hot, lead
  sigma 0.32 us (lowest sample 0.41 us). Cause: the core closed on its current with about
  0.6 us (vbp's pole at 295 kHz with P1 at 1 uA). Fix: P1 a full unit at 2 uA (pole at
  523 kHz): t_bias 3.26 us, sigma 0.21 us.
- **Overshoot when cold with a high supply** (fs_cold, 1.26 V, case B: 1.34x, lead
  0.73 us). Cause: su pulled up to VDDA, so the injector's drive grew with the supply.
  Fix: su clamped at two NMOS Vgs; the overshoot is then within 0.4 %.
- **The new injector leaked 25 nA at ff, 85 C.** Fix: a short series switch (XSWI);
  6.6 to 7.6 nA for the bias in power-down.
- **'timestep too small' in the drawn front end's npn** at ss_cold, 1.26 V, case B, and
  in 2 of 10 samples, with a 50 ns maximum step. Fix: 20 ns, which keeps the leads within
  1 ns of a 10 ns run.
- The cost of the fix: bias_ok rises 3.6 to 4.5 us after en (about 2 us before), and the
  bias draws 5.5 uA at tt (4.5 uA before; budget 6 uA).

## en tied high on a supply ramp (R18), 2026-12-25

Run: `make ramp` (`signoff sim signoff/crossings/cictherm_crossings.toml ramp --corner tt`,
16 CPU-minutes), the whole circuit with the extracted front end, the DAC at alpha 7.8 and
the bias with its injector and clamp as drawn then; VDDA and en ramp together from 0 to 1.2 V in 200 us.
- **The conversion of that enable runs below the supply range.** bias_ok rose at
  156.4 us with VDDA at 0.94 V, tracking began at 0.95 V and done rose at 172.8 us with
  VDDA at 1.04 V, below the 1.14 V floor. The code held was 396 for 1024 mu = 397.7 at
  the hold (fractional code 396.9): one LSB under floor(1024 mu), while vcm followed the
  rising supply by 57.6 mV during the conversion. Cause: bias_ok tells only that the
  bias and the front end are up, which they are from about 0.9 V, and the one conversion
  of an enable runs as soon as they are. Fix: none in the circuit; the README (and the
  datasheet to come) state that en must rise only once VDDA is inside its range, as the
  radio's power sequencing does. A conversion started with VDDA inside 1.14 to 1.26 V is
  what the rows judge.

## vcm buffer and comparator (R10, R11, R13), 2026-12-25

Runs: `signoff sim signoff/cictherm.toml vcmstab|comp|noise|conv --corner tt,ss_cold,ff_hot`
(comp with `--at vdd=1.14,1.26`, vcmstab with `--samples 30`), and the crossings.

- **Shortening I_u R1 by 15 % did not clear R11:** the pair kept 3.91 kT/q at ff_hot,
  1.14 V. Cause: the pair's output level is PTAT and high when hot (0.48 V). Fix: R1 of
  260 um (I_u R1 22 % shorter, 0.27 V at tt): 4.67 kT/q there.
- **vcm settled slowly in TRACK with a crossed ratio of 1/2:** it still moved 2.7 mV in
  the last 0.5 us of TRACK at ss, -40 C, 1.26 V. Cause: less loop gain and a higher vcm.
  Fix: Ra, Rb 200 um (more boost of the output devices) and 3 pF on vcm; the drift is now
  -60 to -100 uV, and vcm_err_uv in whole conversions at ss_cold fell to 41 to 56 uV.
- **One mismatch sample of 30 kept only 45.9 degrees at ss_cold with the ratio at 1/2.**
  Fix: crossed ratio 2/5 (diode 5 fingers, crossed 2); that sample now has 60.6 degrees.
- **The SR latch went metastable at the comp bench's operating point** (1 of 19 samples)
  because gmin stepping drops the nodeset. Fix: a 1 kohm keeper on qb at time 0 only.
  The re-solved idle operating point also failed: fixed by `reset` and 10 Mohm DC paths
  on the held nodes (bench only).
- **The bias's replica npn stopped the comp bench's transient when cold** ('timestep too
  small' at 10.06 us, xb.xqr, ss_cold 1.14 V; also fs_cold 1.26 V). Fix: abstol 1e-13 and
  chgtol 1e-16 in the comp deck (a 0.4 ns maximum step also passed); both cases then
  complete. The comp bench's first operating point at the ss_bcs crossing, 1.26 V, still
  fails (cictherm crossings, section Comparator).
- **The comparator's offset is 374 uV sigma** (26 samples at tt, preamp 266 uV, latch
  through the gain 255 uV): 2.4 C at the top plate, against the stretch bound of 1 C. It
  is a constant that the trim's offset removes; the model (`model/`) takes it.

## Whole circuit and CI, 2026-12-25

- **supply_step_timing missed at tt and ss_cold** (`make test` in the work tree before
  commit cefac7b): the -10 mV step 10 us after en now fell before CONVERT, which starts
  9.25 to 10.75 us after en since bias_ok rises later (section Bias and start-up). Fix:
  the step comes 14 us after en, and the step bench reads its window from the conversion
  deck instead of a copy of it; 1 at every corner in the CI run of cefac7b.
- **CI took 196 core-minutes in that run** (27 min on 8 cores, with a crossings run of the
  cdac beside it), against the 200 allowed. Cause: every conversion simulated 31.5 us at
  1 ns steps, conv_hold ran its own conversions at the corners' temperatures, and the
  offset row ran the whole comparator bench 15 times. Fix: the conversion deck stops
  0.5 us after done, conv_hold shares the conversions of the other conv rows, and the
  offset row takes 10 samples: 170.1 core-minutes and 24 min 55 s in the CI run of
  cefac7b.
- **Stand-in B units kept the alpha-8.0 side after the DAC was regenerated at 7.8:** the
  noise, vcmstab and cdac benches write the B unit's sides (3.32 um) in the deck. Found
  when the change was read, before any sign-off run; the sides are now 3.275 x 3.28 um.
  They still follow the generator by hand.
- **`make demo` read a truncated summary line:** it parsed the one-line summary that
  `signoff sim` prints, which now ends in 'and N more', and the fe bench no longer prints
  VBL. Fix: it reads the run folder's post.log, at 27 C only, and forms mu from VBH and
  dVbe; code 397, 20.25 us, 49.9 uA on the tree of cefac7b.
- **Simulator notes left in that run:** the sign-off notes that an operating point of the
  comp bench and of the cdac bench converged only through ngspice's transient fallback;
  every figure of both benches is measured after their transients, and the rows hold at
  every corner and supply end.

## Model, trim logic and flow, 2026-12-25

- **The model bench stopped at the nominal corners:** SIGNOFF_SEED is empty outside a
  mismatch run, and `int('')` failed. Fix: seed 1 where it is empty; a sample run is told
  by its header's mismatch sections, and only then are the DAC's units drawn with mismatch.
- **Repeated decisions in one transient read a different offset:** an offset search that
  moved the input between decisions of one transient gave -136 uV at tt without
  mismatch, and 344 against 392 uV for seed 1, while single decisions from the operating
  point (the comp bench's way) gave +8 uV. The tt conversion reads code 397 at
  1024 mu = 397.19 (fractional 397.29), which the single-decision offset predicts and
  -136 uV (1.2 LSB) does not. Fix: `benches/offset.sp` makes each decision from the
  operating point, eight halvings at 20 ns steps (18 s a run).
- **The model's DNL at code 1 without mismatch:** a fixed inner range of codes 1 to 1022
  read 0.17 LSB at code 1, because the offset leaves the first code of the ramp partial.
  Fix: DNL over the codes strictly inside the ramp's first and last; 0.008 LSB at tt.
- **An ngspice vector made after an analysis is lost in the next plot:** the offset
  deck's failure count, made after `op`, printed empty after the first `tran`. Fix: the
  count is carried as a string variable, as the comp bench carries its values.
- **Trim words from fractional codes read low through the integer logic:** the RTL sees
  floor(1024 mu), so words fitted to fractional codes (about 1024 mu) give temperatures
  0 to 1 code low, -0.38 C on average (`meas/trim.py`'s `apply` on the tt trim
  points of the CI run of 7f8f5e5). Fix: the words are
  fitted to the mean of integer codes, as a production trim reads them (half a code
  below 1024 mu); the datasheet's worked example and the trim plot do so.
- **Conversions spent their CPU at 1 ns steps:** one tt conversion took 343 s of CPU at
  1 ns steps, 226 s at 2 ns and 166 s at 5 ns, with the code unchanged and the fractional
  code within 0.05 LSB (397.24, 397.31, 397.29 at 1024 mu = 397.19); ss_cold at -40 C and
  ff_hot at 85 C at 5 ns gave codes 309 and 473 as before. Fix: conversions run at 5 ns
  (the step bench at 1 ns at first, where its ff_hot run had been shown to finish).
- **At 5 ns steps the conversion at ss, 1.14 V, 85 C stopped:** 'timestep too small' at
  7.75 us on the DAC's power-down gate gs as act rose (CI run of 3768d16; conv, and the
  slope bench's 85 C point at ss_cold). 2 ns failed there too, 3 and 4 ns finished, and
  1 ns had finished in every earlier CI run. Fix: the comp bench's tighter abstol and
  chgtol in the conversion deck; at 5 ns the run finishes with code 471 at
  1024 mu = 471.83 (fractional 471.91), 201 s of CPU against 134 s at 4 ns without them.
  CI then took 193.7 of its 200 core-minutes (CI run of 4332f7d), 20 of them in the step
  bench's three 1 ns runs; with the tighter tolerances the step bench finishes at 5 ns at
  all three corners (0.17 to 0.19 LSB against 0.15 to 0.22 at 1 ns), so it now shares the
  conversion deck's step.
- **The noise deck's operating point failed for one mismatch sample:** in the model bench
  at tt, seed 1, the second bias core's npn stopped the operating point after gmin and
  source stepping (CI run of 3768d16), so the model rows had 29 of 30 samples. Fix: the
  same tighter abstol and chgtol in the noise deck; seed 1 then gives 32.4 uV in all.
- **Goals on figures that the run does not keep:** unbounded goals on flow.power_uw and
  flow.leakage_nw failed in the CI run of 3768d16, since a run's figures are its rows
  (spec.ROW). Fix: rows logic_power and logic_leakage (at least 0: measured) carry the
  flow's figures, and the goals record spec.logic_power and spec.logic_leakage.
- **The first flow run took about 10 CPU-minutes, 445 s of it in detailed routing:** ABC's
  speed mapping gave 1,747 cells against a 500 ns clock, and 40 % utilisation made the
  wires long. Fix: area mapping (1,548 cells after synthesis) and 55 % utilisation; a clean
  flow takes 3.6 to 4.7 CPU-minutes (cictherm logic through the stdcell flow).
- **121 hold buffers:** the 0.2 ns clock uncertainty applied to hold too. Fix: 0.2 ns for
  setup, 0.05 ns for hold; 9 hold buffers, 1,645 cells, leakage 227 nW (272 nW before).
- **Icarus warned on the trim's saturation** ('constant selects in always_* processes are
  not fully supported'). Fix: one conditional assign; the trim bench and the reset test
  gave the same counts before and after.
- **The model's first DNL ramp took 1.3 s a sample:** a matrix product of the bit vectors at
  every decision. Fix: running sums of the set A and cleared B capacitance; 0.08 s for
  2^18 points.
- **The datasheet's worked trim example and its test differed:** the example moved to mean
  integer codes (396.7, 472.5) after the half-code note above, while the test still
  checked the fractional codes. Fix: the test checks the datasheet's words and table, and
  a second test keeps the half-code offset of fractional codes.

## Precision mode and analog off (R20 to R25), 2026-12-25

Runs: `make logic-run`, `make reset-run`, `make flow-run`, scratch d_cosim decks, and
`signoff sim signoff/cictherm.toml BENCH --corner C` for cdac, comp, noise, conv and pair.

- **d_cosim read the wrong outputs past bit 31.** Cause: vlnggen's shim reads each bit of a
  port with `1 << i` on an int, so the 42-bit output wrapped; act showed a code bit and smp
  never rose. Fix: two 21-bit output ports (Verilator keeps two ports of one size class in
  their declared order); the SPICE lists are unchanged. Run: a 300 us d_cosim deck matched
  Icarus on all 42 outputs.
- **Every random precision case of the logic bench drew the same errors.** Cause:
  `$urandom(seed)` returns the same value for the same seed on every call. Fix: a xorshift
  draw in the bench.
- **A missing smpt at a new TRACK went unnoticed.** Found by breaking it on purpose. Fix:
  monitors that smpt rises with smp at every TRACK start and falls 7.5 cycles later.
- **The bench's decision count raced in the precision mode.** Cause: the last strobe of a
  conversion ends on the edge that raises smp, where the count was reset. Fix: reset it
  when smp falls.
- **The reset test flagged prec_q unknown.** Cause: prec itself was unknown when en rose.
  Fix: the test sets prec before en, as it does bias_ok and cmp; an unknown prec after it
  is taken is a case of its own.
- **The DAC settled in 710 ns with 16/16 um and 12/12 um output switches in the front end**
  (ss, 27 C; 718 ns at ss, 85 C), against 700. Cause: the VBL path, the I-side diode's
  13 kohm in series with a transmission gate weakest at mid levels and the DAC's PMOS-only
  VBL switches, which lose their overdrive hot (about 63 kohm um at 0.54 V, 85 C); the
  30 pF on VBH recovers through its switch too. Fix: the DAC's VBL switches doubled (bit 9
  64 um). With the front end's drawn gates in the stand-ins (P 25u and N 10u at VBH, P 20u
  and N 10u at VBL) the bench reads 667 ns at ss, 27 C and 691.5 ns at ss, 85 C (CI run of
  a900835): met, with 8.5 ns to spare. Wider gates (32/32 and 24/24 um) read 653 and
  665 ns in a scratch run; they were not drawn.
- **A wide switch looked slower than a narrow one.** Cause: one 32 um finger of the kit's
  LV PMOS simulates about 20 times its resistance (16 um: +15 %, 20 um: twice). Fix:
  fingers of at most 4 to 5 um in every switch.
- **The comparator bench gave no figure at ss, bcs, -40 C, 1.26 V and fell back to a
  transient operating point at tt, 1.14 V.** Cause: the DC sweep's first point (and one
  offset-search step) failed in the bias's replica npn after gmin and source stepping.
  Fix: `rshunt` of 1 Tohm in the comparator bench; every operating point now converges
  directly. In the shared stand-ins it also reached the model's offset deck, where
  mismatch samples 4 and 21 then lost their first operating point (CI run of 28dc8f4), so
  it stays in the comparator bench alone.
- **A pair-bench run ended before its second conversion.** Cause: `resume` after a `stop`
  continues only to the transient's own end time (30 us). Fix: the transient runs to
  45 us and the stop ends it.
- **Break-before-make drain switches lifted a source out of saturation.** Cause: the HV
  gates left a unit's drain open for about 1 ns, and 2 uA on its few fF took it to 0.97 V.
  Fix: make-before-break, cross-coupled NOR2s; turn-on leads turn-off by 0.19 to 0.7 ns
  and the drain stays within 8 mV of its group. Run: scratch transients of the front end.
- **The output switches' sets overlapped.** Cause: with a plain NOR pair set B's NMOS
  turned on before set A's slow PMOS gate had risen. Fix: each set waits for the other's
  PMOS gate through an extra inverter; the gaps are several ns.
- **Six front-end copies on one bias core lost an operating point** (1 of 30 mismatch
  samples, the bias's replica npn). Fix: one front end stepped through its states by
  alterparam and reset, and `.nodeset v(vbp)` for the first point.
- **DRC, first pass of the redrawn front end:** notches between the HV PMOS cells' pSD, the
  gate well too close to the VSS tie, the VSS tie's pSD enclosure at the npn end. Fixed in
  the layout script; `signoff run signoff/cictherm_fe.toml` then passed.
- **With the switches every operating point of the noise deck fell back to a transient one
  at tt** (Newton, gmin and source stepping failed; once the transient one failed too),
  and a mismatch sample of the model bench took about 270 s instead of about 45. Cause:
  the front end's switches and their gates make its DC solution hard to reach from zero;
  the front end alone converged only by source stepping, or directly from a full nodeset.
  A full nodeset in the noise deck did not help at tt. Fix: `rshunt` of 100 Gohm in the
  noise deck (1 Gohm also converged, but its 1 nA at 1 V spoiled the 2 fF unit capacitor
  read at 10 kHz); the unit capacitors are now read at 1 MHz. The cold operating point one
  degree up still failed at tt, 85 C (the match bench, CI run of 28dc8f4) and, with
  10 Gohm, at ff_hot: that step is now a DC sweep from the corner's temperature, whose
  second point starts from the first.
- **A conversion at ss, 1.14 V, 85 C stopped again** ('timestep too small' in the DAC's
  power-down gate gs as act rose, 7.75 us). Cause: the DAC's row-long control nets had no
  capacitance. Fix: estimated wire loads on them (20 fF each, 200 um of Metal2), as the
  other undrawn blocks carry. rshunt did not help there.
- **Default abstol and chgtol in the conversion deck moved codes by one or two** (tt,
  85 C: 474 against 1024 mu = 473.0; ff_hot, -40 C: 310 against 308.9, invalid) in a
  scratch copy; the deck keeps abstol 1e-13 and chgtol 1e-16.
- **The conversions cost 75 % more CPU than before the precision mode.** Cause: 839 MOS
  instances against 585 (the front end's switches and their gates, the DAC's complement
  logic), and ngspice's trtol of 1 with XSPICE devices. Fix (part): `set xtrtol=7` in the
  whole-circuit decks (28 % fewer time points at tt, the same code and residue within
  0.002 LSB).
- **A 10 ns maximum step for the whole circuit stopped** ('timestep too small' in the DAC's
  gate u3 at 17.3 us, tt), so the conversions keep 5 ns.

## CI's time and the conversion bench (R28, R29), 2026-12-26

- **The first cut of the conv bench shared its block decks' folders across temperatures.**
  Cause: the model's offset, noise and settling decks ran under one fixed folder name, and
  the bench runs the decks for 27, -40 and 85 C side by side, so three ngspice runs wrote
  the same run.log. Fix: each block deck that runs at a given temperature has a folder of
  its own (`offset_t+27` and so on). Run: `signoff sim signoff/cictherm.toml conv --corner
  tt` (its figures held: the codes matched the model, but the logs could have crossed).
- **A `signoff sim` of the model bench at one corner also ran its 30 mismatch samples on
  every core.** Cause: the model's rows carry `samples = 30`, and `signoff sim` runs them
  unless given `--samples 0`. Fix: model-deck timings while working use `--samples 0 -j 1`.
- **Model decks: where the time goes.** Each ac, noise, op, dc or tran analysis solves the
  operating point anew; in the noise deck that takes about 1567 Newton iterations under
  dynamic gmin stepping (about 4.3 s at tt, 83 % of the deck), while the 405 noise
  frequency points cost about 2 s. Nodesets of the bias alone, of the thermal nodes alone
  or of all but one block did not help, nor did turning off the HBT's self-heating; the
  convergence options (gminfactor, noopiter, itl1, itl2, abstol, source stepping) moved the
  count erratically from 879 to 5148. Fix: the model's runs skip analyses rather than
  points (a `model_only` variable in their .spiceinit): the fe deck runs one sweep of six,
  the noise deck skips the one-degree step and the figures in degrees, the settling deck
  reads its two test units after the transient instead of in an ac analysis, and the
  offset deck reads the supply from its source. Every figure that the model takes is the
  same to the printed digit at tt, ff_hot and two mismatch samples; a model run fell from
  about 107 to about 64 CPU seconds. Runs: `signoff sim signoff/cictherm.toml model
  --corner tt|ff_hot|ss_cold --samples 0 -j 1`, and `--samples 2` at tt.
- **Coarser noise and settling analyses were tried and left out**: `dec 10` and `dec 5` in
  the noise deck moved the terms by up to 0.18 % and 0.86 %; a 10 ns maximum step in the
  settling deck moved tau by 0.13 % at ff_hot; `uic` moved tau from 86.42 to 83.09 ns.
  KLU would take 55 s off the settling deck at ss_cold only, and moves tau by up to
  0.034 %; not used.
- **Two more analyses of the noise deck went from the model's runs**: the single units
  are read at the 1 MHz point of the pole's sweep and the temperature from a unit's
  instance, so the ac at 1 MHz and an operating point are skipped (about 33 to 24 CPU
  seconds at tt; the model's eight figures the same to the printed digit at tt, ff_hot
  and two samples). On the way, `i(Vcu)[0]` on the result of a one-point ac analysis was
  silently empty in ngspice and the bench's own run printed garbage; each branch now
  copies the unit currents into vectors of its own. `signoff sim --samples 1` is refused
  ("--samples 0, or 2 or more"); two samples were compared instead.
- **Each analysis of the model's noise and offset decks solved the same hard operating
  point anew.** ngspice has no option that carries one analysis's operating point into
  the next, and a `.nodeset` cannot be added to a parsed circuit. Fix: `benches/blocks.py`
  runs the deck's circuit alone once with `op`, in the sample's own folder, and the deck
  proper includes its node voltages as `.nodeset` lines (external nodes only: ngspice
  ignores nodesets on the devices' internal nodes). A model run fell from about 60 to
  about 40 CPU seconds at tt (about 13 s less a tt mismatch sample, 4 s at ff_hot), with
  every printed figure the same at tt, ff_hot and two samples. Runs: `signoff sim
  signoff/cictherm.toml model --corner tt|ff_hot --samples 0|2 -j 1`.
- **The mismatch samples of the front end's curvature ran all six sweeps of the fe bench**,
  though the row reads the first alone (the other five give the output gates' and the
  swapped state's figures, judged at the corners). Fix: bench fe_curv, the same circuit
  (`benches/fe_stand.inc`) with the first sweep alone; the model's block runs use it too.
  At tt both benches give curv_c 0.03062 C and 1.30785 codes/C (`signoff sim
  signoff/cictherm.toml fe fe_curv --corner tt --samples 0`).
- **KLU was slower for a whole conversion.** A copy of the CI run's tt, 27 C conversion with
  `.options klu` beside the same deck on Sparse 1.3, both started together: after the same
  CPU time Sparse had reached 14.3 us of simulated time and KLU 5.5 us. Not used.
- **The first CI run of the conv bench (clean clone of 519a147) took 34 min 50 s and 209.4
  core-minutes**, SIGNOFF PASS for both configurations. Cause: the conv bench's three
  processes a slot and signoff's pools kept about 15 processes on the 8 cores, the precision
  pair started 14 minutes in (signoff starts runs in the rows' order, the locked rows'
  33 model runs first), and the fe bench's 30 samples ran all six sweeps. Fixes: fe_curv,
  the nodesets above, and `make test` runs both configurations side by side.

- **The CI run of 21bae70, repeated on a clean clone with two or three scratch ngspice
  runs beside it, took 32 min 29 s and 199.5 core-minutes** (SIGNOFF
  PASS for both configurations). A wrapper around ngspice, outside the project, logged each
  run's CPU time in minutes: conv 61.6 (11 conversions and the block decks), model 27.7,
  pair 27.6, startup 18.4, step 16.7, comp 9.0, cdac 8.7, idle 6.3, the faults 3.4, noise
  2.6, fe_curv 1.8, vcmstab 1.5, fe 1.1; the rest, about 13, is the flow (6.6, of which
  detailed routing 5.4), the builds, the tests, DRC, LVS and extraction.
- **A conversion costs more CPU on a loaded machine.** The tt, 27 C conversion took 3.8 CPU
  minutes alone; seven copies at once, beside three other ngspice runs, took 5.3 minutes
  each, and the CI run's conversions 4.9 to 5.5. So the budget needs less simulated work;
  the conv bench keeps its three conversions at once.
- **tmax 20 ns in the whole-circuit runs** (conv, step and pair; idle from 10 ns). At tt,
  27 C a conversion had 12270, 10245 and 9325 time points at 5, 10 and 20 ns, and 5 % and
  12 % less CPU at 10 and 20 ns; the code, t_valid and i_avg stayed, and the residue read
  0.402, 0.349 and 0.394 LSB, so the step alone moves it by about 0.05 LSB. All 20
  conversions of conv, step and pair at the three corners completed at 20 ns (`signoff sim
  signoff/cictherm.toml conv step pair --corner tt,ss_cold,ff_hot --samples 0`); against
  the CI run of 21bae70, frac_code_err's worst went from 0.098 to 0.135 LSB (ff_hot),
  supply_step at ff_hot from 0.196 to 0.233 LSB, and the first pair code at ff_hot (1024 mu
  472.9) from 472 to 473, which prec_pair's 1 LSB allows. The idle run at ff_hot read
  54.140 nA against 54.141 with 27 % fewer iterations. Clock edges of 2 ns instead of 200 ps
  cut the time points by 2 % only and were not kept.
- **The settling deck's operating point decided its tau.** From power-down the top plate
  and the gates' stacks float: the operating point took source stepping (1649 of 4139
  Newton iterations at tt), and letting ngspice skip gmin stepping moved tau from 74.46 to
  79.67 ns at ff_hot and from 90.97 to 93.33 ns at ss_cold. Fix: the deck tracks from its
  operating point, holds at 50 ns and sets the MSB at 0.35 us (1.15 us of transient for
  2.3): tau within 0.03 % of the old deck's at tt, ss_cold, ff_hot and tt sample 13, and
  13 CPU seconds for 18 at tt, 42 for 62 at ss_cold. At ss_cold Sparse 1.3's fill-in is
  40608 entries (3314 at tt) and factoring takes 27 of the 40 s; KLU took 10.6 s there but
  18 s at tt, and is not used.
- **The comp bench's transients ran at ngspice's default step**, the print step of 0.5 or
  1 ns, about 1.5 CPU minutes a run. At most 5 ns: at tt, both supply ends, 27 and 31 s
  against the CI run's 90 and 87; rows comp_gain, comp_vds and comp_decision the same at
  ss_cold and ff_hot, comp_ref_step within 0.0011 uV there (0.0023 uV at tt, 1.26 V); the offset search's last 8 uV step
  turned at tt, 1.26 V (+8 to -8 uV: the preamp and latch offset is within one step).
- **The flow's detailed routing takes 5.4 CPU minutes**: 562 violations after its first
  iteration at 55 % and at 40 % utilisation alike, so pin access, not congestion; left as it
  is.
- **Two conditions ran twice**: the idle run at ff_hot, 85 C (rows i_pd and pd_leakage), and
  the start-up runs at ss_cold, 1.14 V and ff_hot, 1.26 V (the corners' own runs and rows
  _a and _b at both supply ends). pd_leakage now judges tt and ss_cold at both ends and
  pd_leakage_ff_cold ff_hot at -40 C, where i_pd judges 85 C; the start-up rows judge each
  corner's own supply, and _lo (1.14 V at tt and ff_hot) and _hi (1.26 V at tt and
  ss_cold) the other ends: 7 start-up runs at the corners for 9, and 6 idle runs for 7.
- **Row order**: the start-up rows follow the pair and the step, and the rows of 30 runs
  of a few seconds each come last, so that the cores stay full to the end.
- **The CI run of c28ff97 (a clean clone, empty HOME, nothing else running) took 22 min 3
  s and 161.0 core-minutes**, SIGNOFF PASS for both configurations, with the same ngspice
  wrapper: conv 53.9, model 23.1, pair 20.3, startup 15.3, step 11.8, cdac 8.0, idle 4.0,
  noise 3.3, comp 2.9, the faults 2.5, fe_curv 1.6, vcmstab 1.5, fe 1.0. Its figures
  against the run of 21bae70: trim_error_transistor 0.093 to 0.071 C, frac_code_err
  0.098 to 0.135 LSB, supply_step 0.20 to 0.23 LSB, off_after_done up to 1.0019 us,
  i_after_done 57.6 to 57.4 nA, and
  the ff_hot, 85 C code 472 to 473 in conv and the pair (1024 mu 472.90); every other
  row's figure as the README prints it, the model's rows included (the settling deck's
  tau 86.42 to 86.41 ns at tt moved no model figure).

## Repeatability margin (R27), 2026-12-26

Runs: `signoff sim signoff/cictherm.toml noise|startup|idle|vcmstab|comp|fe|step --corner
tt|ss_cold|ff_hot --samples 0 -j 1` (startup `--at vdd=1.14,1.26`), on each attempt's
netlist; scratch copies of the noise deck's run folder with the bias subcircuit edited.

- **The goal of 0.225 C rms at every corner is not reached in the product.** The product's
  bias is unchanged: 0.2494 C at ff_hot (0.2260 at tt, 0.1971 at ss_cold in the CI run of
  5316691). Three attempts are recorded below; the filter reaches the goal, but no attempt
  kept both the start-up rows and the operating points of the benches.
- **What dominates, from the noise bench's new device print (the product's bias, ff_hot, uV at
  the top plate).** Frozen at the hold (29.0): the hold switch 15.4 and the top switch
  14.9 (kT/C), then the bias core's P1 11.0 (8.4 of it 1/f), the vbn leg's PN 5.6, the
  core's RC 5.2, M1 5.2 and P2 4.8, the vcm buffer's devices 3.6 to 3.7 each. Front end at
  the decision (14.9): the second bias's P1 9.4 (1/f 4.7), RC 6.1, M1 5.3, P2 5.0, and the
  centre source unit 3.7. Preamp (17.3): the input pair 11.6 each. So both bias terms are
  the core's noise on vbp and vbn; its white part falls with a filter, P1's 1/f only
  with area. At tt and ss_cold the same devices lead (P1 10.0 and 8.8 uV frozen, the
  second bias's P1 8.5 and 7.3 uV at the decision); the bench read 0.2260 and
  0.1971 C there, as in the CI run of 5316691.
- **A filter gives about kT/C of the filtered line, whatever its time constant** (scratch
  copies at ff_hot, rppd into cap_cmim on vbp, replica and delay source on the filtered
  line): 52 kohm and 15 pF 0.2309 C; 26 kohm and 30 pF 0.2272 C; the same with P1, P2 and
  PN at four times the area (8u/8u, 8u/16u, 8u/16.4u, RC 69.3u for the same current)
  0.2209 C; with a vbn filter (51 kohm, 2.7 pF) instead 0.2234 C; both, 22.5 pF: 0.2183 C
  at 35 kohm (tau 0.93 us) and 0.2188 C at 17 kohm (tau 0.46 us); both, 15 pF 0.2207 C.
  The operating point is marginal: three copies failed it (52 kohm and 15 pF with the vbn
  filter; 26 kohm and 30 pF with both filters and the larger P1; 17 kohm and 11.25 pF with
  both) while their neighbours converged; the last converged with nodesets on the bias's
  nodes and read 0.2223 C. The product's noise deck already needs dynamic gmin stepping for
  each of its nine operating points.
- **Attempt 1, filters only** (17 kohm into 22.5 pF on vbp, 51 kohm into 2.7 pF on vbn,
  the larger P1, replica and delay on the filtered vbp): noise 0.2188 C at ff_hot, 0.1979
  at tt, 0.1730 at ss_cold. Start-up broke: at tt, 1.14 V the front end's current over
  the bench's last 5 us was 14.7 uA (case A) and 9.6 uA (case B) against 17.9 uA settled,
  t_bias 17.0 and 15.2 us, and bias_ok did not rise within the bench's 30 us. Cause: the filtered line holds ~27 pF, which must
  fall by about 0.55 V from VDDA at every enable (15 pC); through the filter's resistor
  only the core's M2 (2 uA) can take it, and the core's start-up loop, slow in weak
  inversion, dragged that line along.
- **Attempt 2, a filter switch and a precharge until the delay's end** (commit adf1bd8,
  taken back in the next commit): the filter's resistor is opened by a PMOS switch while
  dlyb is high, so the core starts on its own line, and PF, eight PMOS units closed as a
  diode, takes eight vbn units' current from KN, so vbp follows the core within about
  0.1 us. Start-up held everywhere it ran: leads A/B 1.07/1.10 us at ff_hot, 1.14 V,
  1.06/1.12 us at ff_hot, 1.26 V, 2.09/2.13 us and 1.98/2.01 us at ss_cold, 1.50/1.52 us
  at tt, 1.14 V (the product: 0.98 us least); t_bias at most 4.52 us (ss_cold, 1.14 V; the product
  2.63 us at ff_hot). What broke: the operating point failed in the noise bench at
  ff_hot, in the comp bench at tt, 1.26 V and in the fe bench at ss_cold, so those rows
  gave no value; at tt and ss_cold the noise bench read 0.1944 and 0.1808 C, but with
  154.9 and 143.5 uV a degree against 152.4 and 150.7 uV in attempt 1, so its operating
  point there is in doubt. i_pd at ff_hot, 85 C rose from 54.1 to 129.8 nA (KN, 16 um
  wide, leaking with its drain at VDDA through the closed switches). Whole conversions
  (step bench): t_valid 22.75 us at ss_cold and 20.25 us at ff_hot, bias_lead 4.21 and
  3.35 us, t_off 1.00 us at both, i_off 13.2 and 136.2 nA; but step_err_lsb 1.63 at
  ss_cold (limit 1; the product 0.20 at worst) and 0.89 at ff_hot, with vcm_err_uv 10555 and
  11095 (the product's step figures were not rerun beside them). vcmstab at tt: 69.8 deg, each
  of its six operating points reached only by the transient fallback. comp at tt, 1.14 V: gain
  13.76, vds_min_kt 8.54, dec_ok 1, vref_step_uv -1.35. startup_bias_lead_mismatch (ff_hot,
  1.14 V, ten samples): two samples led by -0.08 and -0.17 us (case A), the other eight
  by 0.83 to 1.50 us; when the switches open, vbp moves from the precharge's level to the
  core's by the mismatch between the two paths, and in those samples the front end left
  its 5 % band after bias_ok.
- **Why the operating points failed** (scratch copies at ff_hot, operating point alone):
  with the filter switch held closed and no precharge devices it converged; with the switch
  read from dlyb it failed, as the circuit then has a second DC state (switch open, vbp
  floating to VDDA, bias_ok low); with PF and KN present and their switches held open it
  failed, and without either of them it converged. Nodesets on the bias's nodes did not
  help. ngspice's convergence options (itl1, gminsteps, srcsteps) did not either.
- **Attempt 3, a timer for the window** (not committed): the window read from a quarter
  unit on vbc charging a capacitor from en, with clamps on PF's drain and KN's drain and
  an en switch under KN. With 0.29 pF and KN on vbnc, and again with 0.6 pF and KN on ng
  (sixteen copies of M1), the noise bench's operating point failed at ff_hot (also with
  the timer's charging device turned fully on, and with nodesets on the window's nodes;
  the timer alone, or the precharge with the window tied shut, converged). Start-up at
  tt, 1.14 V: t_bias 15.4 and 14.5 us, then 16.5 and 13.3 us. Cause: the timer integrated
  the core's current during its slow start, so the window shut about 1.4 us after en
  with vbp near 0.75 V, and the NMOS diode switch passed only weakly while vbp was high
  (Vgs about 0.5 V).
- **Left for the next try:** the filter's charge at enable (about 15 pC) needs a path that
  adds no second DC state and no idle stack of off devices, or the benches with an
  operating point need it seeded as the model's decks are; a MOS capacitor would cut the
  22.5 pF's area (six 50 um MIM squares, more than the bias's floor plan) but not the
  charge, and a precharge that hands over to the filter must do so within the replica's
  margin under mismatch.
