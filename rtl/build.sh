#!/usr/bin/env bash
# Builds build/seq.spice, the sequencer on the kit's standard cells, from
# rtl/seq.sv: Yosys (rtl/synth.tcl) writes build/seq/seq.json, then
# rtl/netlist_spice.py writes the SPICE subcircuit. Run from the work tree's
# top: bash rtl/build.sh
set -euo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT must point at the kit (ihp-sg13g2 below it)}"
KIT=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PORTS="vdd vss clk rst_n pd s0 s1 s2 s3 s4 s5 en"

mkdir -p build/seq
rm -f build/seq/seq.json build/seq.spice
TMPDIR=${TMPDIR:-/tmp} yosys -q -l build/seq/yosys.log -c rtl/synth.tcl
python3 rtl/netlist_spice.py --json build/seq/seq.json --kit "$KIT" \
    --top seq --ports "$PORTS" --out build/seq.spice
