# cictherm datasheet

cictherm is a duty-cycled temperature sensor for a low-power radio SoC on IHP SG13G2.
When en rises, the sensor biases itself, samples two base-emitter voltages and converts
their ratio in a 10-bit charge-redistribution SAR ADC; a code and a done flag follow
within 30 us, from -40 to 85 C and from 1.14 to 1.26 V. The converter forms
mu = alpha dVbe / (VBH + alpha dVbe) in its own capacitor DAC, so the sensor needs neither
a bandgap nor a reference buffer. The companion logic cictherm_trim turns the code into a
temperature with two words fitted at 27 and 85 C, which hold the error within 2 C.

Every figure below comes from the CI run of commit c28ff97 (`.ci/run` on a clean clone
with an empty HOME, 2026-12-26; the circuits as in the CI run of a900835, the benches at
coarser time steps), unless a row names another run. Each figure says
where it comes from: **extracted** (whole circuit with the drawn front end's extracted
capacitance and the other blocks as schematics with estimated wire loads), **schematic**
(a block simulated from its netlist), **model** (the Python model in `model/`, its
parameters from block simulations at the same corner and mismatch sample), or **flow**
(the logic routed by the kit's stock OpenROAD flow).

## Block diagram

```
 en ─┬───────────────────────────────────────────────────────────────┐
     │ aen = en and not off: the analog part's enable       clk 2 MHz ┤
 ┌───▼──────────────┐ vbp  ┌───────────────┐ VBH, VBL ┌─────────────┐ │
 │ bias: PTAT core, ├─────►│ front end:    ├─────────►│ A + B MIM   │ │
 │ start-up, bias_ok│      │ npn groups P, │   vcm    │ arrays, with│ │
 └──┬───────────┬───┘      │ Q; 9 sources, │ ┌───────►│ switches;   │ │
    │ vbp, vbn  └─────────►│ switches      │ │        │ chp         │ │
    │                      └───────▲───────┘ │        └──────┬──────┘ │
    │          ┌──────────────┐    │pg, swp  │           top │        │
    ├─────────►│ vcm follower ├────│─────────┴──►┌───────────▼──────┐ │
    │          └──────────────┘    │             │ held vcm, preamp,│ │
    │ bias_ok                      │             │ StrongARM        │ │
    │      ┌───────────────────────┴──────────┐  └────────┬─────────┘ │
    └─────►│ cictherm_sar (stdcells)          │◄── cmp ───┘           │
  prec ───►│ smpt, smp, b[9:0], chp, prst,    │ to the DAC and latch  │
           │ strb, off ──────────────────────►│◄──────────────────────┘
           └──────────┬───────────────────────┘
                      │ code[9:0], frac[3:0], done, prec
           ┌──────────▼───────────────────────┐
           │ cictherm_trim (companion logic)  │◄── one pair of trim words a mode
           └──────────┬───────────────────────┘
                      ▼ temp[11:0], temp_valid
```

## Pins

| pin | direction | description |
|---|---|---|
| VDDA, VSS | supply | 1.14 to 1.26 V: every analog block and the DAC's switch drivers |
| VDDD | supply | the logic |
| en | in | high runs one reading; asynchronous: it starts the bias and, low, clears the logic |
| clk | in | 2 MHz, at the VDDD level |
| prec | in | static, at the VDDD level, taken at the second clock after en rises: 0 one conversion, 1 the precision mode (18 conversions, their mean); a change while en is high waits for the next enable |
| code[9:0] | out | single mode: floor(1024 mu); precision mode: the integer part of the mean of 18 codes; valid while done is high |
| frac[3:0] | out | precision mode: the mean's sixteenths (rounded half up); 0 in single mode |
| done | out | rises once per enable, holds with code and frac until en falls |

Inside the macro the logic also drives `off`, done delayed by two clocks, and the analog
part forms its enable `aen` = en and not off at VDDA: 1 us after done the analog part is
off and draws only leakage while en stays high.

cictherm_trim, beside the sensor in the SoC's logic:

| pin | direction | description |
|---|---|---|
| clk, rst_n | in | the sensor's clock; asynchronous clear, active low |
| done, code[9:0], frac[3:0], prec | in | from the sensor (prec as the sensor took it for this enable) |
| trim_gain_s[15:0], trim_gain_p[15:0] | in | static, unsigned, 2^-14 C per code (0 to 4 C per code); _s for single mode, _p for the precision mode |
| trim_offset_s[15:0], trim_offset_p[15:0] | in | static, signed, 2^-6 C (-512 to 511.98 C); _s and _p as above |
| temp[11:0] | out | signed, 2^-4 C, -128 to 127.9375 C, saturated at both ends; loaded on done's rising edge and held |
| temp_valid | out | one clock after temp loads, until done falls |

## Timing

| phase | clocks | what happens |
|---|---|---|
| bias start | (analog) | en starts the PTAT core; bias_ok rises once the front end's current is up |
| synchroniser, WAIT | 2 + 2 | en and bias_ok pass two flops, then two clocks of wait |
| TRACK | 8 | top plate on vcm, B bottoms on VBH, held vcm follows vcm |
| HOLD | 1/2 | the top plate and the held vcm open half a cycle before any bottom plate moves |
| CONVERT | 10 x 2 | MSB first; the preamp is reset for the first 250 ns of a bit and the latch strobed in its last 250 ns |
| DONE | until en falls | done high, code held; 2 clocks after done the analog part turns off |

In the precision mode the 18 conversions follow one another: after a conversion's last
decision the next TRACK starts at once (28 clocks a conversion). Conversion j puts PMOS
unit j mod 9 on the I side and sets swp = chp = j mod 2: every odd conversion swaps the
two npn groups and complements the DAC, and the logic inverts its decisions. A 7-clock
divider forms the mean after the last conversion, so done rises 33 + 17 x 28 + 7 = 516
clocks (258 us) after en and bias_ok are both high, against 33 clocks in single mode.

From en rising to done, the nine whole-circuit runs (three corners, each at -40, 27 and
85 C; extracted) take 19.25 to 20.75 us, the longest at ss_cold; the limit is 30 us.

## Specification

Corners: tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C), ff_hot (1.26 V, 85 C); conversion
rows also at -40, 27 and 85 C at each corner. The worst value is shown; every binding row
is met; of the stretch rows the error after trim is met and the error before trim is missed.

| row | limit | figure | source |
|---|---|---|---|
| t_valid: enable to first valid code | at most 30 us | 20.75 us (ss_cold, 85 C) | extracted |
| no_early_sample: sampling after the front end's current is up | at least 0 us | 3.14 us (ff_hot, 85 C) | extracted |
| slope, -40 to 85 C | at least 1.25 codes/C | 1.298 codes/C (ss_cold) | extracted |
| i_conv: analog current from en to done, tt, 27 C | at most 60 uA | 49.9 uA | extracted |
| i_pd: power-down current, ff_hot, 85 C | at most 150 nA | 54.1 nA | extracted |
| repeatability, an estimate from .noise and kT/C | at most 0.25 C rms | 0.2494 C rms (ff_hot) | schematic, extracted front end |
| startup: en to the bias current | at most 30 us | 2.63 us (ff_hot) | schematic, extracted front end |
| vcm_stability: the vcm loop's phase margin | at least 45 deg | 68.0 deg (ff_hot) | schematic |
| monotonic: smallest code step over 1 C steps | at least 0 codes | 1 code (every corner) | model |
| dnl: worst over all codes, worst of 30 mismatch samples | at most 0.5 LSB | 0.398 LSB | model |
| trim_error: after the 27/85 C trim, 3 sigma of 30 samples | at most 2.0 C | 0.87 C | model |
| trim_error_transistor: typical points after the trim | at most 2.0 C | 0.071 C | extracted |
| model_match: model code against transistor code, 27 C | at most 2 codes | 0 (every corner) | model and extracted |
| model_match_temps: the same at -40 and 85 C, tt | at most 2 codes | 0 | model and extracted |
| logic_bench: failures of the logic's self-checking benches | 0 | 0 (306 SAR and 7495 trim cases) | RTL |
| reset_test: X or Z outputs after reset (Icarus) | 0 | 0 | RTL |
| flow_routing: routing violations | 0 | 0 | flow |
| flow_setup: worst setup slack, slow and fast, 5 % derate | at least 0 ns | 22.23 ns | flow |
| flow_hold: worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.106 ns | flow |
| stretch trim_error_1c | at most 1.0 C | 0.868 C | model, single mode; met (stretch) |
| stretch raw_error: before trim, 3 sigma | at most 5 C | 13.6 C | model, single mode; missed, gates nothing |
| logic power and leakage (SAR and trim, typical Liberty, 2 MHz) | reported | 37.7 uW, 368 nW | flow |

The error before trim is set by the npn pair's mismatch and the comparator's offset (sigma
396 uV over the same 30 samples, about 2.5 C), both constants of a part that the two-point
trim removes. After the trim, the error is largest at -40 C, the end furthest from the two
trim points. One reading adds +-0.5 LSB of quantisation (+-0.38 C) and the repeatability to
the trimmed error above, which is judged on the mean of 16 conversions a point.

## Normal operation

Raise en with VDDA inside 1.14 to 1.26 V and the clock running. The bias comes up in
about 2 to 3 us, the arrays track for 4 us, and ten decisions follow; done rises about
20 us after en, and the code stays until en falls. Two clocks after done the analog part
turns itself off (aen = en and not off), so while en stays high the sensor draws only
leakage and the energy of a reading does not grow with the time en is left high. Lower
en to clear the logic; every gate then sits at its off rail and the plates at VSS, and a
new conversion needs a new rising edge of en.

With prec high when en rises, the sensor runs its precision mode: 18 conversions under
one enable, each with another PMOS unit on the I side and every other one with the npn
groups swapped and the DAC complemented, and reports their mean on code and frac after
about 258 us. The part's own mismatch of the npn groups, of the 1:8 sources and the
comparator's offset then cancel to first order. Each mode has its own pair of trim words
in cictherm_trim; words fitted in one mode do not serve the other.

A single code carries +-0.5 LSB of quantisation (+-0.38 C) and the repeatability above.
The trim is fitted on the mean of 16 codes at each trim temperature, which removes most of
both; the model's trimmed error is judged the same way.

### Trim, with a worked example

Read the mean of 16 codes at 27 C and at 85 C (in production, at the two test
temperatures of the part), then fit the two words with `meas/trim.py`:

    from meas import trim
    gain_word, offset_word = trim.words(396.7, 472.5)   # mean codes at 27 and 85 C

For the typical part of the model (mean codes 396.69 and 472.50 at tt without mismatch in
the model bench of the CI run of 983f3ad), the words are
trim_gain = 12537 (0.76520 C per code) and trim_offset = -17700 (-276.5625 C).
cictherm_trim then gives:

| code | temp word | temperature |
|---|---|---|
| 309 | -642 | -40.125 C |
| 396 | 423 | 26.4375 C |
| 397 | 436 | 27.25 C |
| 473 | 1366 | 85.375 C |

`trim.apply(code, gain_word, offset_word)` returns the same words in Python. These are
the single mode's words, for trim_gain_s and trim_offset_s. For the precision mode fit a
second pair in the same way on the sensor's precision readings, code + frac/16, with
`trim.words(reading_27, reading_85, prec=True)`, and apply them on trim_gain_p and
trim_offset_p; `trim.apply(code, gain_word, offset_word, frac)` gives the same words.
cictherm_trim picks the pair of the mode that the sensor took for the enable. The words
take codes that are means of integer output codes; a fractional code from a bench
(about 1024 mu) is half a code higher, and fitted as it is it would read about 0.38 C low
on average (design notes, section model, trim logic and flow).

## Special cases

- **en with VDDA still rising.** Raise en only once VDDA is inside its range. With en tied
  high on a supply ramp, the one conversion of that enable runs as soon as the bias is up,
  near 0.94 V, and done holds its code: a run on a 200 us ramp at tt finished at VDDA
  1.04 V with code 396 against 397.7 (design notes, section en tied high on a supply
  ramp; `make ramp`, outside CI).
- **Power-down.** With en low the analog part draws only leakage: 54.1 nA at ff_hot, 85 C,
  1.26 V (extracted), against 150 nA; every gate sits at its off rail and every plate at
  VSS.
- **A short drop of bias_ok.** Before done, it returns the logic to IDLE and the
  conversion restarts under the same enable (in the precision mode, from the first of the
  18 conversions, with the sum cleared); after done, the code and done hold. After done
  bias_ok falls anyway, since the analog part is off.
- **prec changed while en is high.** It takes effect at the next enable; the reading under
  way keeps its mode, and cictherm_trim applies the words of that mode.

## Curves

Made by `python3 meas/plots.py RUN_FOLDER --out doc --name "..."` from the run folder of
that CI run.

![Code against temperature at the three corners](cictherm_code_temp.png)

Code against temperature at tt, ss_cold and ff_hot (extracted), with the fractional codes
at tt at the trim row's five points (all from the conv bench).

![Error after trim](cictherm_trim_error.png)

Error after the 27/85 C trim: the model's mean and 3 sigma band over 30 mismatch samples,
the typical transistor points on fractional codes, and cictherm_trim's output on the
integer codes with words fitted as a production trim fits them.

![One conversion](cictherm_conversion.png)

One conversion at tt, 27 C (extracted): the top plate and the held vcm through tracking
and the ten decisions, with smpt, smp and done.

![Supply current](cictherm_current.png)

The analog supply current through that conversion; its average from en to done is 49.9 uA.

![Front-end layout](cictherm_fe_layout.png)

The drawn front end: ten npn13G2 a side interleaved in common centroid, the 3 x 3 PMOS
sources in common centroid with dummies, and the 30 pF VBH decoupling.

## Area and energy

| block | area | basis |
|---|---|---|
| cictherm_fe | 31,816 um^2 (199 x 160 um) | drawn; from the sign-off's LVS |
| cictherm_cdac | 40,000 um^2 | estimate (cictherm floor plan) |
| cictherm_comp | 30,000 um^2 | estimate |
| cictherm_vcm | 8,000 um^2 | estimate |
| cictherm_bias | 4,800 um^2 | estimate |
| cictherm_sar | 8,085 um^2 of cells (88 flops) | Yosys on the typical Liberty, below |
| macro | about 0.12 mm^2 | sum, before the logic's routing and the blocks' spacing |

The companion cictherm_trim, outside the macro, maps to 15,095 um^2 of cells, most of it
the 14 x 16 multiplier and the second pair of words; the stock flow places 2669 cells of
both, with 28,671 um^2 of cell area (cictherm logic through the stdcell flow). The cell areas come from
`yosys -p "read_slang rtl/cictherm_sar.sv rtl/cictherm_trim.sv --top TOP; synth -top TOP;
dfflibmap -liberty LIB; abc -liberty LIB; opt_clean; stat -liberty LIB"` with LIB the kit's
sg13g2_stdcell_typ_1p20V_25C.lib, run on the tree of commit 28dc8f4 on 2026-12-25.

Energy per conversion of the analog part, VDDA times its average current from en to done
times that time (extracted), from `meas/plots.py` on the same run:

| corner | temperature | en to done | analog current | VDDA | energy |
|---|---|---|---|---|---|
| tt | 27 C | 20.25 us | 49.9 uA | 1.20 V | 1.21 nJ |
| ss_cold | -40 C | 20.75 us | 34.3 uA | 1.14 V | 0.81 nJ |
| ff_hot | 85 C | 19.75 us | 67.7 uA | 1.26 V | 1.69 nJ |

The logic adds about 0.76 nJ at tt (37.7 uW from the flow, typical Liberty, inputs at 0.1
toggles a period, over 20.25 us); since the analog part turns off 1 us after done, leaving
en high adds only leakage.

In the precision mode one reading at tt took 261.75 us from en to done, 52.1 uA of
analog current on average and 16.4 nJ from VDDA (`make precision`, outside CI, on the
circuits of commit 28dc8f4), and about 9.9 nJ more in the logic at 37.7 uW.

## What changed from the usual voltage-input SAR, and why

- **Headroom at 1.14 V above a cold Vbe.** VBH reaches about 0.76 V at -40 C on the slow
  corner, which leaves under 0.4 V for the front end's PMOS sources: they run in weak
  inversion with a long channel and no cascode, and the comparator has PMOS inputs at a
  vcm set a PMOS Vsg below VDDA (0.59 V at tt). There is no input sampling switch across a
rail-to-rail signal;
  the arrays' bottom plates switch between VSS, VBL and VBH.
- **MIM units.** Every capacitor unit is its own cap_cmim instance (the kit draws one
  mismatch value per instance): A units at the kit's minimum, 1.14 um square (2.13 fF,
  0.88 % sigma), and B units of about alpha times that as one 3.275 x 3.28 um unit
  (0.30 %). The model builds both arrays unit by unit from the netlist.
- **A single preamp.** One resistively loaded stage, with its gain (12 to 15) set by a
  resistor ratio against the bias core's rppd, ahead of a StrongARM latch. There is no
  offset cancellation: the comparator's offset is a constant that the trim's offset word
  removes, and one stage meets the noise budget.
- **The sensor supplies its own reference.** The charge balance
  D VBH = (1024 - D) alpha dVbe is formed in the DAC, so there is no bandgap and no
  reference buffer: VBH drives the set units of both arrays, VBL only the cleared B units.
- **Alpha moved from 9.5 to 7.8.** The kit's npn13G2 at Nx = 1 changes its Vbe by only
  about 1.1 mV/K (design review, R1); at alpha 9.5 the slope fell to 1.23 codes/C with 3.4
C of trimmed
  curvature. Alpha 7.8 was set from the drawn front end's VBH and VBL (best 7.71 to 7.84
  over the corners) and gives at least 1.29 codes/C.
- **The npn split into instances.** The kit draws an npn13G2's emitter area once per
  instance (10 %, whatever Nx), so each side is ten separate Nx = 1 instances, interleaved
  in common centroid with the other side; one instance a side would leave 1.9 C of trimmed
  error at 3 sigma from the npn alone.

## The next generation

A 3.3 V front end, with thick-oxide current sources and cascodes, would take the sensor to
a wider supply (an I/O rail of 1.62 to 3.6 V, say) and free the headroom that now sets the
weak-inversion sources, the PMOS-input comparator and the cold-corner timing; the DAC and
the logic would stay on the core supply.
