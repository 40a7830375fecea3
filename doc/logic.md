# cictherm logic: the SAR sequencer and the trim

`rtl/cictherm_sar.sv` is the sequencer and successive-approximation register. It runs
inside ngspice through d_cosim and Verilator (`rtl/cictherm_sar_cosim.v`, built by
ngspice's vlnggen, which reorders ports, so the wrapper has one input vector
`[clk en bias_ok cmp]` and one output vector
`[act smpt smp b9..b0 prst strb c9..c0 done]`, in the order of the SPICE lists).

## Sequence

| state | cycles | outputs |
|---|---|---|
| IDLE | until en and bias_ok, synchronised by two flops | all low |
| WAIT | 2 | act |
| TRACK | 8 | act, smpt, smp: top plate on vcm, B array on VBH (R2) |
| HOLD | half a cycle | smpt falls on the falling edge of the last TRACK cycle; smp falls on the next rising edge (R3) |
| CONVERT | 10 bits of 2 cycles, MSB first | bit set on a rising edge; prst in its first half cycle, strb in its last; cmp registered on the edge that ends the bit; cmp = 1 clears the bit |
| DONE | until en falls | done, code |

en low clears every flop asynchronously, so a pulse shorter than a clock is still seen
(R5). Before done, bias_ok low also clears the sequencer and returns it to IDLE; once
done is set, only en low clears code and done (second review, case 3). Half-cycle
outputs are the XOR of a rising-edge and a falling-edge flop, of which only one changes
at a time, so they do not glitch.

## Benches

- `tb/tb_cictherm_sar.sv` (Verilator, `make logic-run`): the logic around a model of the
  analog, whose top plate sits at V_LSB (D - 1024 mu) above the held vcm, so a correct
  search ends on floor(1024 mu). Cases: random and edge mu values, an en pulse shorter
  than a clock, a bias_ok drop mid-conversion and after done, a restart right after en
  falls, a stopped clock. Monitors: smp never before two rising edges of bias_ok high,
  smpt at least 200 ns before smp, prst and strb in the first and last half of a bit,
  done only after ten decisions and held with the code until en falls, nothing X.
  Prints `failures = N` (row logic_bench).
- `tb/tb_cictherm_trim.sv` (Verilator, run by `make logic-run` after the SAR bench; one
  `failures = N` line sums both): the trim against a real-valued reference of
  gain*code + offset, rounded half up to 1/16 C and saturated to -128 to 127.9375 C. Cases:
  every combination of 7 edge codes (0 to 1023), 8 gain words (0 to 65535) and 13 offsets of
  both signs; 11 ties and range ends worked by hand; 3000 random cases from a fixed seed; temp
  held through done low while code and words move; words moving while done is high; rst_n
  between edges; a stopped clock; a done pulse between edges; 5 conversions through
  `cictherm_sar`. A cycle monitor checks that temp loads on the first edge that sees done,
  temp_valid follows on the next edge and drops on the first edge without done, and nothing
  is X.
- `tb/reset_cictherm.sv` (Icarus, `make reset-run`): the SAR and the trim wired as in the
  system. Every flop and input starts unknown (the trim words too). en and rst_n go low for
  less than a clock, with the clock stopped and then running; a conversion with cmp unknown
  is followed by an rst_n pulse, then one with known cmp and words; the clock stops
  mid-conversion. Every output must be 0 or 1. Prints `unknown_outputs = N` (row
  reset_test).

## Trim (`rtl/cictherm_trim.sv`)

Companion logic outside the sensor: temperature = gain*code + offset, registered on done's
rising edge; temp_valid follows one clock later and falls with done.

| word | width | unit | range |
|---|---|---|---|
| trim_gain | 16 bits, unsigned | 2^-14 C per code | 0 to 4 C per code |
| trim_offset | 16 bits, signed | 2^-6 C | -512 to 511.98 C |
| temp | 12 bits, signed | 2^-4 C | -128 to 127.9375 C, saturated at both ends |

`meas/trim.py` holds the same arithmetic in Python: `words()` fits the two words to codes at
27 and 85 C, `apply()` returns the temperature word with the RTL's rounding and saturation.
