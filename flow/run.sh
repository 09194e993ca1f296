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

# Run synthesis to the final GDS
# The flow's `make lvs` is left out: the platform as installed has no LVS
# deck, so it only writes "LVS not supported on this platform" and checks
# nothing.
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$SEQ_ROOT/flow/config.mk" "$@" >>"$log" 2>&1
}
fail() {
    echo "flow: $1 failed; the end of its log follows" >&2
    tail -n 30 "$2" >&2
    exit 1
}
echo "flow: running ORFS in build/flow (log build/flow/flow.log)"
orfs finish || fail ORFS "$log"
echo "flow: ORFS finished after $((SECONDS - start)) s"

# Fill the block's free area
results=$WORK_HOME/results/ihp-sg13g2/seq/base
python3 flow/fill.py "$results/6_final.gds" "$results/6_filled.gds"

# Run the DRC recipe of the flow's `make drc` on the filled GDS
# `make drc` itself is not used: 6_1_merged.gds depends on a phony target,
# so every make call remerges it and copies it over the GDS that DRC reads,
# which drops the fill.
setting() {
    make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$SEQ_ROOT/flow/config.mk" \
        "print-$1" | sed -n "s/^$1: //p"
}
export KLAYOUT_CMD=${KLAYOUT_CMD:-$(setting KLAYOUT_CMD)}
drc_deck=$(setting KLAYOUT_DRC_FILE)
reports=$WORK_HOME/reports/ihp-sg13g2/seq/base
echo "flow: running $(basename "$drc_deck") on 6_filled.gds"
"$FLOW_HOME/scripts/klayout.sh" -zz -rd in_gds="$results/6_filled.gds" \
    -rd report_file="$reports/6_drc.lyrdb" -r "$drc_deck" \
    >"$WORK_HOME/logs/ihp-sg13g2/seq/base/6_drc.log" 2>&1 \
    || fail "the KLayout DRC" "$WORK_HOME/logs/ihp-sg13g2/seq/base/6_drc.log"
grep -c "<value>" "$reports/6_drc.lyrdb" >"$reports/6_drc_count.rpt" || [[ $? == 1 ]]

# Print the figures from the reports (flow/figures.py says which)
python3 flow/figures.py "$reports" "$WORK_HOME/logs/ihp-sg13g2/seq/base"
echo "flow: done in $((SECONDS - start)) s"
