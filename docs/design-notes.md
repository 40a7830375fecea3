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
