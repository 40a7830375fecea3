# cictherm logic through the stdcell flow

`rtl/cictherm_logic.sv` places the SAR (`cictherm_sar`) and the trim logic
(`cictherm_trim`) side by side on one clock. The trim takes done, code, frac and the mode
that the SAR took (`prec_q`, the one internal net) from the SAR, and every other port of
both blocks is on a pin: the precision mode's prec, chp, swp, pg, off and frac, and both
pairs of trim words. This top goes through the kit's stock
OpenROAD-flow-scripts (ORFS in `$FLOW_HOME`, platform ihp-sg13g2, library sg13g2_stdcell).
`flow/run.sh` (`make flow`) runs a clean flow from synthesis through routing to the final
report in `build/flow/`. It copies nothing of ORFS into the repository. `flow/report.sh`
(`make flow-run`, the sign-off's command bench `flow`) reads that run and prints its figures.
`make flow-run` runs the flow first when `build/flow/flow.ok` is missing or older than the RTL
or a file in `flow/`.

## Settings (flow/config.mk)

- Synthesis: Yosys with its built-in slang frontend (`SYNTH_HDL_FRONTEND = slang`). Slang
  is a complete SystemVerilog frontend, as Verilator is for the benches;
  `read_verilog -sv` covers only part of the language. ABC maps for area (`ABC_AREA = 1`): against a
  500 ns clock, speed mapping only duplicates logic (1747 cells against 1548 after synthesis).
- Liberty: the kit's own files in `libs.ref/sg13g2_stdcell/lib`, not the ORFS platform's
  copies, which are an older release (0.1.3, not 0.1.4). `CORNERS = slow fast` uses the slow
  file (1.08 V, 125 C) and the fast file (1.32 V, -40 C), so placement, clock-tree and routing
  repair work at both corners. Synthesis and power use the typical file (1.2 V, 25 C).
- Margins: `HOLD_SLACK_MARGIN = 0.1` ns, and a 5 % timing derate, early and late, on cells
  and nets (in the SDC).
- Floorplan: 55 % core utilisation and a placement density of 0.6.
- Clock tree: `CTS_CLUSTER_SIZE = 8` and `CTS_BUF_DISTANCE = 100`, because the Liberty's
  fanout limit of 8 also applies to the clock tree.
- Routing: tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5,
  `flow/make_tracks.tcl`), and a global-routing layer adjustment of 0.3
  (`flow/fastroute.tcl`). With the platform's own tracks, routing took about twice as long
  (scratch runs of the same settings: global routing 108 s against 24 s, detailed routing
  236 s against 129 s of wall time).
- Fillers: sg13g2_fill_1 and sg13g2_fill_2 without decaps, placed before detailed routing
  (`flow/fill.tcl`), so that the routing's DRC count includes them.
- `NUM_CORES = 2`. The flow's `make lvs` is not run, because it fails as installed.

## Constraints (flow/cictherm_logic.sdc)

| ports | constraint | what it stands for |
|---|---|---|
| clk | 500 ns; uncertainty 0.2 ns (setup) and 0.05 ns (hold) | 2 MHz; jitter and margin |
| all | 5 % derate, early and late | on-chip variation |
| en, bias_ok | max delay 25 ns, no hold check | asynchronous clears. A two-flop synchroniser starts the sequencer, and every other flop holds its cleared value at release; the clear must reach every flop within 25 ns |
| cmp | input delay 0 to 150 ns after the falling clock edge | the SR latch is strobed at the falling edge of a bit's last cycle and holds until the next strobe. The comp bench measured at most 56 ns from strobe to cmp (ss_cold, 1.14 V) |
| rst_n, prec, trim_gain_s, trim_offset_s, trim_gain_p, trim_offset_p | input delay 0 to 100 ns | SoC registers on clk; prec is static and taken once an enable |
| code, frac, done, temp, temp_valid | output delay 0 to 100 ns | into SoC registers on clk |
| act, smp, b, chp, swp, pg, off | valid within 50 ns of the rising edge | array drivers, which settle in the rest of the bit; front-end switches at a TRACK start; the analog enable |
| smpt, prst, strb | valid within 50 ns of either edge | half-cycle outputs from a rising-edge and a falling-edge flop |

Inputs are driven by sg13g2_buf_4, and each output carries a load of 10 fF.

## How the figures are read

- route_violations: the count of violations in detailed routing's final DRC report
  (`5_route_drc.rpt`). The bench requires that count to match the last count in the routing
  log. A missing report, or one that does not match the log, ends the bench with an error.
- setup_slack_ns, hold_slack_ns: OpenSTA (`sta`, `flow/sta.tcl`) reads the routed netlist
  `6_final.v`, the committed SDC with the clock propagated, and the SPEF that OpenRCX extracted
  in the final report with the platform's rules. Each figure is the worst slack over every path
  end (setup, recovery, the clear's path delay and outputs; hold and removal). Each Liberty
  corner is loaded in a session of its own, and the figure is the worse of the slow and fast
  corners.
- power_uw, leakage_nw: OpenSTA's report_power on the same netlist and SPEF, with the
  typical Liberty (1.2 V, 25 C). The clock runs at 2 MHz, and every input toggles 0.1 times a
  period (duty 0.5; this is OpenSTA's default, set explicitly). The figures are for the logic
  alone, with the clock running continuously. They are reported as goals, with no limit.
- cells, area_um2: the instances of the routed netlist (fillers excluded) and the sum of
  their Liberty areas.
- gate_mismatches: Icarus runs `flow/gate_tb.sv` twice, once on the RTL and once on the
  routed netlist `6_final.v` with the kit's cell models (their timing blocks removed). Both
  runs get the same seeded random inputs for 100,000 clock cycles: en, bias_ok and rst_n
  pulses, cmp, prec, and both pairs of trim words near a real trim. Every other block of
  2,000 cycles holds en and bias_ok up for long, so that precision runs (516 cycles) finish:
  97 runs reach done in the trace, 11 of them in the precision mode. The figure is the
  number of half cycles in which any output differs. A run that fails, a trace that is short, or an unknown in the RTL's
  trace ends the bench with an error. In a scratch run, one NAND2 changed to a NOR2 in the
  netlist gave 654 mismatches.

## Results

Command, on 2026-12-25, with the precision mode, the off output and the two pairs of trim
words: `make flow-run` (flow/run.sh starts from a clean `build/flow`), on the RTL of commit
28dc8f4. The CI run of a900835 (same RTL) printed the same route violations, slack, power
and leakage.

| figure | value | row |
|---|---|---|
| route_violations | 0 | flow_routing (at most 0): met |
| setup_slack_ns, worst of slow and fast | 22.233 ns (slow) | flow_setup (at least 0): met |
| hold_slack_ns, worst of slow and fast | 0.106 ns (fast) | flow_hold (at least 0): met |
| setup slack at slow / fast | 22.233 / 23.830 ns | |
| hold slack at slow / fast | 0.328 / 0.106 ns | |
| power_uw, typical | 37.7 uW | goal |
| leakage_nw, typical | 368 nW | goal |
| cells | 2669 | |
| area_um2 (cells) | 28,671 um2 | |
| gate_mismatches | 0 of 200,000 half cycles | |

The worst setup slack is the 25 ns bound on the clears from en (en to b[1]'s clear, 2.44 ns
at slow). The worst clocked setup path is smpt, which settles within about 1 ns of the clock
edge against its 50 ns. The worst hold path runs from the SAR's done to the trim's done_q
(fast), repaired to the 0.1 ns margin. The core is 48,513 um2 (55 % utilisation). The clock
tree has 25 buffers. The flow added 124 port buffers, 106 fanout buffers and 16 hold
buffers. Of the power, 16.2 uW is combinational (mostly the trim's multiplier under the
0.1 toggle rate on every input, the 64 word pins included), 13.8 uW sequential and 7.7 uW
the clock tree. Plain Yosys (synth, dfflibmap and abc on the typical Liberty; the command is
in the cictherm datasheet, run on 2026-12-25) maps the trim, now a 14 x 16 multiplier behind
a mux of two word pairs, to 15,095 um2 (1400 cells) and the SAR to 8,085 um2 (496 cells, 88
flops: the 15-bit sum and divider, j, pg, swp, chp, off and frac added 47). Before the
precision mode the figures were 23.14 / 0.111 ns, 14.6 uW, 227 nW, 1645 cells and
17,467 um2 (trim 10,657 um2, SAR 3,317 um2).

## Run cost

On this machine (2 threads), a clean `make flow-run` with the precision mode took 4 min 09 s
of wall time and 6 min 35 s of CPU time (6 min 13 s user, 21 s system), the report
included. Before it, a clean `make -s flow` took 2 min 46 s of wall time and 4 min 08 s of
CPU time (3 min 47 s user, 21 s system). Detailed routing takes most of that (2 to 3
CPU-minutes over the runs). `flow/report.sh` takes about 8 s: three OpenSTA sessions and the
two Icarus runs. Two runs of the whole bench from a clean `build/flow` took 3 min 07 s and 2
min 29 s of wall time, and 4 min 40 s and 3 min 38 s of CPU time. The machine was shared
with other jobs.
