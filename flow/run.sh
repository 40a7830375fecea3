#!/bin/sh
# cictherm_logic through the kit's stock ORFS flow, in build/flow
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

# a clean run: nothing kept from an older one
rm -rf "$WORK/logs" "$WORK/objects" "$WORK/reports" "$WORK/results" "$WORK/flow.ok"
mkdir -p "$WORK"
cd "$WORK"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
  WORK_HOME="$WORK" NUM_CORES=2 finish > "$WORK/flow.log" 2>&1 \
  || { tail -40 "$WORK/flow.log"; echo "flow failed: $WORK/flow.log"; exit 1; }
touch "$WORK/flow.ok"
