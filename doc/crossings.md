# cictherm crossings

Each block's shortest bench at the crossings of process, supply and temperature that the
three sign-off corners (tt; ss, 1.14 V, -40 C; ff, 1.26 V, 85 C) do not reach: slow and
cold and fast and hot at both supply ends, sf and fs at both temperature ends, and the
passives against the transistors. The corners are in
`signoff/crossings/cictherm_crossings.toml`; `make crossings` runs them all outside CI.
Every run below was made on 2026-12-25 with the circuits of commit cefac7b (extracted front
end; the front-end runs with the DAC at alpha 8.0, the others at 7.8), each by the command
named with it.

| corner | process | VDDA | temp | res, cap, hbt |
|---|---|---|---|---|
| ss_cold, ss_cold_hi | ss | 1.14, 1.26 V | -40 C | wcs |
| ff_hot_lo, ff_hot | ff | 1.14, 1.26 V | 85 C | bcs |
| sf_cold, sf_hot | sf | 1.2 V | -40, 85 C | typical |
| fs_cold, fs_hot | fs | 1.2 V | -40, 85 C | typical |
| ff_wcs | ff | 1.26 V | 85 C | wcs |
| ss_bcs | ss | 1.14 V | -40 C | bcs |

Rows with `at = {vdd = [1.14, 1.26]}` (comp, startup) run at both supply ends at every
corner, so ss_cold_hi repeats ss_cold and ff_hot_lo repeats ff_hot for them.

## Front end (fe)

`signoff sim signoff/crossings/cictherm_crossings.toml fe --corner
ss_cold,ss_cold_hi,ff_hot,ff_hot_lo,sf_cold,sf_hot,fs_cold,fs_hot,ff_wcs,ss_bcs,tt -j 2
--samples 0`. Every corner meets fe_slope (at least 1.25 codes/C) and fe_curvature (at
most 0.5 C). With alpha 7.8 every corner stays within 0.19 C of curvature, slope at
least 1.298 codes/C (the same VBH, VBL, evaluated at the regenerated array's alpha).

| corner | codes/C | curvature (C) |
|---|---|---|
| ss_cold | 1.3058 | 0.458 |
| ss_cold_hi | 1.3055 | 0.459 |
| ff_hot | 1.3202 | 0.167 |
| ff_hot_lo | 1.3205 | 0.165 |
| sf_cold | 1.3153 | 0.296 |
| sf_hot | 1.3153 | 0.296 |
| fs_cold | 1.3158 | 0.286 |
| fs_hot | 1.3158 | 0.286 |
| ff_wcs | 1.3060 | 0.442 |
| ss_bcs | 1.3199 | 0.178 |

The first run at sf_cold gave 24.6 C of curvature from a failed first operating point
(design notes, section Front end drawn); the bench now sweeps in one DC run from
hot to cold and refuses data that is not smooth.

## Bias and start-up (startup)

`signoff sim signoff/crossings/cictherm_crossings.toml startup --corner
ss_cold,ss_cold_hi,ff_hot,ff_hot_lo,sf_cold,sf_hot,fs_cold,fs_hot,ff_wcs,ss_bcs --samples 0
-j 2`. Every row met at every corner and both supply ends. The smallest lead of bias_ok
over the front end's current, case A / case B, in us:

| corner | 1.14 V | 1.26 V |
|---|---|---|
| ff_hot | 0.976 / 0.979 | 1.017 / 1.027 |
| fs_hot | 1.120 / 1.123 | 1.182 / 1.187 |
| sf_hot | 1.217 / 1.213 | 1.223 / 1.256 |
| ff_wcs | 1.312 / 1.316 | 1.359 / 1.361 |
| ss_bcs | 1.489 / 1.524 | 1.464 / 1.597 |
| fs_cold | 1.661 / 1.691 | 1.607 / 1.786 |
| sf_cold | 1.668 / 1.780 | 1.650 / 1.913 |
| ss_cold | 1.998 / 2.051 | 1.969 / 2.203 |

The locked startup row's worst t_bias is 3.10 us (fs_hot, 1.2 V; 3.36 us at 1.14 V); the
latest bias_ok is 4.48 us after en (fs_hot, 1.14 V).

## vcm buffer (vcmstab)

`signoff sim signoff/crossings/cictherm_crossings.toml comp vcmstab --corner
ss_cold,ss_cold_hi,ff_hot,ff_hot_lo,sf_cold,sf_hot,fs_cold,fs_hot,ff_wcs,ss_bcs --samples 0
-j 2`: vcm_stability met at all ten corners, 67.96 to 71.79 degrees (the idle load is the
worse one everywhere).

## Comparator (comp)

Same command. Every run that gave a value met every comp row: gain 13.60 to 14.06,
smallest preamp |Vds| 4.67 (ff at 1.14 V) to 8.82 kT/q, dec_ok 1, threshold shift for the
supply step -0.93 to -2.10 uV; the PTAT sinks' |Vds| - Vdsat (printed, no row) -0.12 to
2.87 kT/q. Four runs gave no value, each with 'timestep too small' in the bias's replica
npn (xb.xqr): ss_cold and ss_cold_hi at 1.14 V (one case), fs_cold at 1.26 V, ss_bcs at
1.26 V. With abstol 1e-13 and chgtol 1e-16 in the comp deck, `signoff sim
signoff/crossings/cictherm_crossings.toml comp --corner ss_cold,fs_cold,ss_bcs --at
vdd=1.14,1.26 --samples 0` completes and meets every row at ss_cold and fs_cold; at
ss_bcs, 1.26 V the deck's DC sweep still failed (gmin and source stepping, then the
transient operating point), so that case had no figure.

Since then the comparator's stand-ins carry `rshunt` of 1 Tohm on every node, and each
operating point of the deck converges directly. `signoff sim
signoff/crossings/cictherm_crossings.toml comp --corner ss_bcs --schematic` (2026-12-25,
the comparator as in commit 199a92b) meets every comp row at both supply ends: gain 13.82
to 13.97, gain at the strobe 11.5 to 11.6, smallest |Vds| 6.71 kT/q, dec_ok 1, threshold shift
-2.22 to -2.30 uV, with no transient operating point in either log.

## DAC (cdac)

`signoff sim signoff/crossings/cictherm_crossings.toml cdac --corner
ss_cold,ss_cold_hi,ff_hot,ff_hot_lo,sf_cold,sf_hot,fs_cold,fs_hot,ff_wcs,ss_bcs -j 2`
(DAC at alpha 7.8): cdac_settle (at most 700 ns) and cdac_break_before_make (at least
0 ns) met at every corner, with no failed measure.

| corner | settle (ns) | break-before-make (ns) | power-down (nA) |
|---|---|---|---|
| ss_cold | 571 | 0.575 | 1.35 |
| ss_cold_hi | 571 | 0.418 | 0.18 |
| ff_hot | 471 | 0.395 | 11.56 |
| ff_hot_lo | 471 | 0.472 | 8.75 |
| sf_cold | 513 | 0.366 | 0.62 |
| sf_hot | 525 | 0.552 | 5.89 |
| fs_cold | 517 | 0.345 | 0.59 |
| fs_hot | 538 | 0.522 | 5.04 |
| ff_wcs | 570 | 0.395 | 11.56 |
| ss_bcs | 473 | 0.575 | 1.35 |
