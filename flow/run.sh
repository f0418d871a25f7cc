#!/usr/bin/env bash
# run.sh: jujora_digital through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform
# ihp-sg13g2) at 10 MHz, from the RTL to the routed, filled and DRC-checked layout: synthesis,
# floorplan, placement, clock tree, global and detailed routing, the final timing at the slow and
# fast corners with the 5 % derate (flow/config.mk, flow/jujora_digital.sdc), then KLayout's DRC of
# the final GDS. Work, logs, reports and results go to build/flow/ (the flow's log:
# build/flow/flow.log); nothing is written under $FLOW_HOME. Then prints the figures that
# flow/flow_reports.py reads from the flow's own reports. Fails when the flow or a report fails.
#
#   flow/run.sh             the flow on FLOW_CORES cores (default 2), then the figures
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
: "${FLOW_HOME:?FLOW_HOME is not set: the stock OpenROAD flow is needed}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: no flow Makefile in $FLOW_HOME" >&2; exit 1; }

WORK=$ROOT/build/flow
rm -rf "$WORK"
mkdir -p "$WORK"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
     NUM_CORES="${FLOW_CORES:-2}" finish drc > "$WORK/flow.log" 2>&1; then
    tail -n 30 "$WORK/flow.log" >&2
    echo "run.sh: the flow failed (build/flow/flow.log)" >&2
    exit 1
fi
echo "run.sh: the flow ran in $(( $(date +%s) - start )) s" >&2
python3 "$ROOT/flow/flow_reports.py" "$WORK" jujora_digital
