# cictherm logic: the SAR sequencer and the trim

`rtl/cictherm_sar.sv` is the sequencer and successive-approximation register. It runs
inside ngspice through d_cosim and Verilator (`rtl/cictherm_sar_cosim.v`, built by
ngspice's vlnggen, which reorders ports, so the wrapper has one input vector
`[clk en bias_ok cmp prec]` (din[4:0]) and one output vector
`[act smpt smp b9..b0 prst strb chp swp pg8..pg0 off c9..c0 f3..f0 done]` (dout[41:0]), in
the order of the SPICE lists). vlnggen's shim reads a port's bits with a 32-bit shift, so
the output vector is two 21-bit ports, dout_h (dout[41:21]) and dout_l (dout[20:0]): of
one size class, which Verilator keeps in their declared order, so the SPICE list reads
them as one vector. The SAR's `prec_q` (the mode it took) feeds the trim and is not in
the vectors.

## Ports

| port | dir | what |
|---|---|---|
| clk, en, bias_ok, cmp | in | 2 MHz clock; asynchronous enable and bias ready; comparator (1 = top above vcm) |
| prec | in | static: 1 = precision mode; taken on the second rising edge after en rises, kept until en falls |
| act, smpt, smp, b[9:0], prst, strb | out | array drive, top-plate switch, track, trial bits, preamp short, latch strobe |
| chp | out | DAC drive complemented; the decision is cmp xor chp |
| swp | out | npn groups swapped: group Q is the I side (on vbl) |
| pg[8:0] | out | PMOS unit k's drain: 1 to group P, 0 to group Q |
| off | out | analog off: done two rising edges late (1 us); act falls with it |
| code[9:0], frac[3:0], done | out | result, held until en falls; frac is 0 in single mode |
| prec_q | out | the mode of this enable, for the trim |

## Sequence

| state | cycles | outputs |
|---|---|---|
| IDLE | until en and bias_ok, synchronised by two flops | all low |
| WAIT | 2 | act |
| TRACK | 8 | act, smpt, smp: top plate on vcm, B array on VBH (R2) |
| HOLD | half a cycle | smpt falls on the falling edge of the last TRACK cycle; smp falls on the next rising edge (R3) |
| CONVERT | 10 bits of 2 cycles, MSB first | bit set on a rising edge; prst in its first half cycle, strb in its last; cmp registered on the edge that ends the bit; cmp = 1 clears the bit |
| DONE | until en falls | done, code; off and act low two rising edges after done |

en low clears every flop asynchronously, so a pulse shorter than a clock is still seen
(R5). Before done, bias_ok low also clears the sequencer and returns it to IDLE; once
done is set, only en low clears code and done (second review, case 3). Half-cycle
outputs are the XOR of a rising-edge and a falling-edge flop, of which only one changes
at a time, so they do not glitch.

Single mode: done on the 33rd rising edge after en and bias_ok are both high (2
synchroniser, 1 IDLE, 2 WAIT, 8 TRACK, 20 CONVERT). pg = 000000001, swp = chp = 0
throughout, frac = 0.

## Precision mode (prec = 1)

18 conversions, j = 0 to 17, under one enable. In conversion j the I-side PMOS unit is
u = j mod 9 and swp = chp = j mod 2, so pg[k] = (k == u) xor swp; each unit is the I side
once with each group, and every other conversion is chopped. The first is never chopped.

| step | cycles | what |
|---|---|---|
| conversion 0 | 33 from release | as the single mode |
| conversions 1 to 17 | 28 each | the edge of the last decision starts TRACK again: smp and smpt rise, sar clears, pg, swp and chp move to j + 1 (pg becomes ~{pg[7:0], pg[8]}); then HOLD and CONVERT as before |
| divider | 7 | mean16 = floor((16 sum + 9) / 18) = floor((8 sum + 4) / 9), two quotient bits a cycle |
| DONE | until en falls | code = mean16[13:4], frac = mean16[3:0]; off two edges later |

done rises on the 516th rising edge after release (33 + 17 x 28 + 7; 258 us at 2 MHz).
The decision c = cmp xor chp clears a bit, and the code's LSB is sar[0] and not c. Each
code is added to a 15-bit sum at its last decision. The divider shares that register:
8 sum + 4 is split into a 4-bit remainder (sum[14:11], below 9) and a 14-bit dividend
that shifts left two bits a cycle while the quotient digits enter at its bottom.
During the divider and in DONE, pg, swp, chp and b hold conversion 17's values, so the
DAC keeps its last residue until off.

en low or bias_ok low before done clears the sum, j, pg, swp and chp: the run starts
again at j = 0 when bias_ok returns, and no partial sum is ever reported. prec_q is
cleared by en alone, so a run restarted after a bias_ok drop keeps its mode.

## Benches

- `tb/tb_cictherm_sar.sv` (Verilator, `make logic-run`): the logic around a model of the
  analog, whose top plate sits at V_LSB (D - x) above the held vcm, x = 1024 mu plus an
  npn group error (sign set by swp) and the I-side PMOS unit's error (unit decoded from
  pg and swp); under chp the top plate moves the other way, and the comparator adds an
  offset. With no errors a correct search ends on floor(1024 mu). The reference takes
  each conversion's code from j alone: floor(x - voff) unchopped, ceil(x + voff) - 1
  chopped, clamped to 0 to 1023; the mean is floor((16 sum + 9) / 18). Single-mode cases:
  random and edge mu values, an en pulse shorter than a clock, a bias_ok drop
  mid-conversion and after done, a restart right after en falls, a stopped clock, 33
  edges from release to done. Precision cases: 516 edges to done; the edge mu values; an
  offset alone (single mode shifted, the mean not); 40 random draws of mu, offset (within
  4 LSB), group error (6 LSB) and unit errors (3 LSB) with 10 single conversions among
  them; codes clamped at both ends; prec moved while en is high, both ways and before
  bias_ok; en low in conversion 7; bias_ok low in conversion 11 (pin moved too), in
  conversion 17 and in the divider; bias_ok falling after off in both modes; a restart.
  Monitors: smp never before two rising edges of bias_ok high, smpt at least 200 ns
  before smp, every TRACK 8 cycles with smpt from its start, prst and strb in the first
  and last half of a bit, ten decisions a conversion, pg, swp and chp at every edge
  against j (reset values before the first TRACK and in single mode), each conversion's
  code read from its tenth strobe against the reference, done only after the mode's last
  conversion, off exactly two edges after done with act falling at once, code, frac and
  done held until en falls, nothing X. Prints `failures = N` (row logic_bench).
- `tb/tb_cictherm_trim.sv` (Verilator, run by `make logic-run` after the SAR bench; one
  `failures = N` line sums both): the trim against a real-valued reference of
  gain*(code + frac/16) + offset, rounded half up to 1/16 C and saturated to -128 to
  127.9375 C; the mode's pair holds the case's words and the other pair their complements.
  Single mode: every combination of 7 edge codes (0 to 1023), 8 gain words (0 to 65535) and
  13 offsets of both signs; 11 ties and range ends worked by hand; 3000 random cases from a
  fixed seed. Precision mode: the same combinations with fractions 0, 1, 8 and 15; 10 ties
  and range ends with a fraction; one code in both modes; 1500 random cases over the whole
  range and 1500 near a sensor's trim with the mode drawn too. Then: temp held through done
  low while code and words move; words moving while done is high; rst_n between edges; a
  stopped clock; a done pulse between edges; 10 conversions through `cictherm_sar` with its
  prec_q on the trim's prec, 4 of them precision, 2 with the pin moved after the SAR took it.
  A cycle monitor checks that temp loads on the first edge that sees done, temp_valid follows
  on the next edge and drops on the first edge without done, and nothing is X.
- `tb/reset_cictherm.sv` (Icarus, `make reset-run`): the SAR and the trim wired as in the
  system, every output of both (chp, swp, pg, off, frac and prec_q included). Every flop
  and input starts unknown (prec and the trim words too). en and rst_n go low for less than
  a clock, with the clock stopped and then running; single and precision runs with cmp
  unknown are followed by an rst_n pulse, then runs with known cmp and words in both modes,
  bias_ok falling after off, and prec unknown after the SAR took it; the clock stops
  mid-conversion in both modes. Every output must be 0 or 1. Prints `unknown_outputs = N`
  (row reset_test).
- `tests/faults/prec_chop_not_inverted.patch`: the decision left uninverted under chp;
  the logic bench must fail with it.

## Trim (`rtl/cictherm_trim.sv`)

Companion logic outside the sensor: temperature = gain*(code + frac/16) + offset with one
pair of words a mode (R25), selected by `prec`, which takes the SAR's `prec_q`, so a pin
moved while en is high cannot mix one mode's words with the other's codes. Registered on
done's rising edge; temp_valid follows one clock later and falls with done. The product
is 14 x 16 bits with 18 fraction bits; the offset enters shifted by 12, the sum is rounded
half up to 2^-4 C.

| word | width | unit | range |
|---|---|---|---|
| trim_gain_s, trim_gain_p | 16 bits, unsigned | 2^-14 C per code | 0 to 4 C per code |
| trim_offset_s, trim_offset_p | 16 bits, signed | 2^-6 C | -512 to 511.98 C |
| code, frac | 10 + 4 bits | 1/16 code | frac 0 in single mode |
| temp | 12 bits, signed | 2^-4 C | -128 to 127.9375 C, saturated at both ends |

`meas/trim.py` holds the same arithmetic in Python: `words(code_27, code_85, prec)` fits a
mode's two words to codes at 27 and 85 C (single: mean integer codes; precision: the
sensor's readings code + frac/16), `apply(code, gain, offset, frac)` returns the
temperature word with the RTL's rounding and saturation, and `temp_word()` picks the pair
of the mode as the trim does.
