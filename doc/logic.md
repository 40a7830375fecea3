# cictherm logic: the SAR sequencer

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
- `tb/reset_cictherm_sar.sv` (Icarus, `make reset-run`): every flop and input starts
  unknown; after en low for less than a clock, with the clock running and stopped, every
  output must be 0 or 1. Prints `unknown_outputs = N` (row reset_test).
