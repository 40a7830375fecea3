#!/bin/sh
# figures of the routed cictherm_logic, as name = number
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
RES=$WORK/results/ihp-sg13g2/cictherm_logic/base
RPT=$WORK/reports/ihp-sg13g2/cictherm_logic/base/5_route_drc.rpt
LOG=$WORK/logs/ihp-sg13g2/cictherm_logic/base/5_2_route.log
LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for f in "$RPT" "$LOG" "$RES/6_final.v" "$RES/6_final.spef"; do
  [ -s "$f" ] || [ "$f" = "$RPT" -a -f "$f" ] || { echo "missing: $f"; exit 1; }
done

# detailed routing's DRC: the final report, checked against the log's last count
n_rpt=$(grep -c "^violation type" "$RPT" || true)
n_log=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$LOG" | tail -1)
[ -n "$n_log" ] && [ "$n_log" -eq "$n_rpt" ] \
  || { echo "unread DRC count: report $n_rpt, log '$n_log'"; exit 1; }
echo "route_violations = $n_rpt"

# OpenSTA, one corner at a time: FIGURE = value lines into $WORK/sta_CORNER.log
sta_run() {
  STA_LIB=${LIB}_$2.lib STA_WHAT=$3 STA_RESULTS=$RES STA_SDC=$ROOT/flow/cictherm_logic.sdc \
    sta -no_init -no_splash -exit "$ROOT/flow/sta.tcl" > "$WORK/sta_$1.log" 2>&1 \
    || { tail -20 "$WORK/sta_$1.log"; echo "sta failed at $1"; exit 1; }
}
get() {
  v=$(sed -n "s/^$2 = \([-+0-9.eE]*\)\$/\1/p" "$WORK/sta_$1.log")
  [ -n "$v" ] || { echo "no $2 in $WORK/sta_$1.log" >&2; exit 1; }
  echo "$v"
}
sta_run slow slow_1p08V_125C timing
sta_run fast fast_1p32V_m40C timing
sta_run typ typ_1p20V_25C power
ss=$(get slow setup); sf=$(get fast setup); hs=$(get slow hold); hf=$(get fast hold)
awk -v ss="$ss" -v sf="$sf" -v hs="$hs" -v hf="$hf" 'BEGIN {
  printf "setup_slack_slow_ns = %.3f\nsetup_slack_fast_ns = %.3f\n", ss, sf
  printf "hold_slack_slow_ns = %.3f\nhold_slack_fast_ns = %.3f\n", hs, hf
  printf "setup_slack_ns = %.3f\nhold_slack_ns = %.3f\n", (ss < sf ? ss : sf), (hs < hf ? hs : hf) }'
p=$(get typ power); l=$(get typ leakage); n=$(get typ cells); a=$(get typ area)
awk -v p="$p" -v l="$l" -v n="$n" -v a="$a" 'BEGIN { printf "power_uw = %.3f\nleakage_nw = %.2f\ncells = %d\narea_um2 = %.0f\n", p*1e6, l*1e9, n, a }'

# the routed netlist against the RTL, the same seeded inputs (Icarus; cells without specify)
G=$WORK/gate
mkdir -p "$G"
sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' -e 's/delayed_//g' \
  "$CELLS/sg13g2_stdcell.v" > "$G/cells.v"
R=$ROOT/rtl
iverilog -g2012 -DOUT="\"$G/rtl.txt\"" -o "$G/rtl.vvp" "$ROOT/flow/gate_tb.sv" \
  "$R/cictherm_logic.sv" "$R/cictherm_sar.sv" "$R/cictherm_trim.sv" > "$G/build.log" 2>&1 \
  && iverilog -g2012 -DOUT="\"$G/gate.txt\"" -o "$G/gate.vvp" "$ROOT/flow/gate_tb.sv" \
  "$RES/6_final.v" "$G/cells.v" "$CELLS/sg13g2_udp.v" >> "$G/build.log" 2>&1 \
  && vvp -n "$G/rtl.vvp" > /dev/null && vvp -n "$G/gate.vvp" > /dev/null \
  || { tail -20 "$G/build.log"; echo "gate-level run failed"; exit 1; }
nr=$(wc -l < "$G/rtl.txt"); ng=$(wc -l < "$G/gate.txt")
[ "$nr" -eq 200000 ] && [ "$ng" -eq 200000 ] && ! grep -q '[xz]' "$G/rtl.txt" \
  || { echo "gate-level traces unread: $nr and $ng lines, or unknowns in the RTL's"; exit 1; }
echo "gate_mismatches = $(paste -d '|' "$G/rtl.txt" "$G/gate.txt" | awk -F'|' '$1 != $2' | wc -l)"
