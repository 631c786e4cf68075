#!/bin/sh
# The search through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME) on sky130hd, slow and fast corners,
# 5 % derate (flow/constraint.sdc), from scratch in build/flow; then flow/figures.py prints the figures:
#   flow.violations      detailed routing's violations plus check_antennas' violations on the routed design
#   flow.setup_slack_ns  worst setup slack (and recovery, and the 1 us bounds), slow and fast corners
#   flow.hold_slack_ns   worst hold slack, slow and fast corners
#   flow.power_uw        the logic's power at typical (tt, 25 C, 1.8 V), and at slow and fast
# Run from the project's root. NUM_CORES (default 2) sets the flow's threads.
set -e
ROOT=$(pwd)
test -f rtl/search.sv || { echo "flow/run.sh: run it from the project's root" >&2; exit 1; }
test -n "$FLOW_HOME" || FLOW_HOME=/opt/orfs/flow
test -d "$FLOW_HOME" || { echo "flow/run.sh: no ORFS at $FLOW_HOME" >&2; exit 1; }
WORK=$ROOT/build/flow
rm -rf "$WORK"
mkdir -p "$WORK"
export FLOW_ROOT="$ROOT"
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES="${NUM_CORES:-2}" \
    > "$WORK/flow.log" 2>&1 || { tail -n 40 "$WORK/flow.log"; echo "flow/run.sh: the flow failed" >&2; exit 1; }
python3 "$ROOT/flow/figures.py" "$WORK"
