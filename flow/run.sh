#!/usr/bin/env bash
# bierot sequencer: stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts (its flow folder)}"

# Environment
export SEQ_ROOT=$PWD
export WORK_HOME=$SEQ_ROOT/build/flow
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}
# Give the tools a writable home when none is set
if [[ -z "${HOME:-}" || ! -w "${HOME:-/nonexistent}" ]]; then
    export HOME=$WORK_HOME/home
fi
start=$SECONDS

# Start from an empty build folder, so that no old report is read
rm -rf "$WORK_HOME"
mkdir -p "$WORK_HOME" "$HOME"
log=$WORK_HOME/flow.log

# Run synthesis to the final GDS, then the KLayout DRC
# The flow's `make lvs` is left out: the platform as installed has no LVS
# deck, so it only writes "LVS not supported on this platform" and checks
# nothing.
echo "flow: running ORFS in build/flow (log build/flow/flow.log)"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$SEQ_ROOT/flow/config.mk" \
        finish drc >"$log" 2>&1; then
    echo "flow: ORFS failed; the end of its log follows" >&2
    tail -n 30 "$log" >&2
    exit 1
fi
echo "flow: ORFS finished after $((SECONDS - start)) s"

# Print the figures from the reports (flow/figures.py says which)
python3 flow/figures.py "$WORK_HOME/reports/ihp-sg13g2/seq/base" \
    "$WORK_HOME/logs/ihp-sg13g2/seq/base"
echo "flow: done in $((SECONDS - start)) s"
