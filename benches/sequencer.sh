#!/usr/bin/env bash
# bierot sequencer Icarus benches
set -euo pipefail
cd "$(dirname "$0")/.."

# Read the options
# --rtl runs the benches on another copy of the sequencer, --strict fails on
# any figure other than 0. Without it, only a bench that can't be built or run,
# or a missing figure, gives a non-zero exit.
rtl=rtl/seq.sv
strict=0
while (($#)); do
    case $1 in
        --rtl) rtl=$2; shift 2 ;;
        --strict) strict=1; shift ;;
        *) echo "sequencer.sh: unknown argument $1" >&2; exit 2 ;;
    esac
done

: "${PDK_ROOT:?PDK_ROOT must point at the kit (ihp-sg13g2 below it)}"
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "sequencer.sh: $tool not found" >&2; exit 1; }
done
[[ -f $rtl ]] || { echo "sequencer.sh: $rtl not found" >&2; exit 1; }

cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$work"

# Take the two cells from the kit's model file
# Icarus stops on other cells' specify blocks (ifnone on an edge path), so
# only these two modules are copied, unchanged.
kit=$work/kit_cells.v
echo '`timescale 1ns/10ps' >"$kit"
for cell in sg13g2_buf_2 sg13g2_lgcp_1; do
    awk -v cell="$cell" '
        $1 == "module" && $2 == cell { copy = 1; print "`celldefine" }
        copy { print }
        copy && $1 == "endmodule" { print "`endcelldefine"; found = 1; exit }
        END { exit !found }' "$cells/sg13g2_stdcell.v" >>"$kit" \
        || { echo "sequencer.sh: $cell not found in the kit's models" >&2; exit 1; }
done

# Compile and run each bench, and check that it finished and printed its figure
run_bench() {
    local top=$1 figure=$2 log=$work/$1.log value
    echo "sequencer.sh: compiling $top"
    rm -f "$work/$top.vvp" "$log"
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" \
        "rtl/$top.sv" "$rtl" "$kit" "$cells/sg13g2_udp.v"
    echo "sequencer.sh: running $top"
    timeout 300 vvp -n "$work/$top.vvp" | tee "$log"
    grep -q '\$finish called' "$log" \
        || { echo "sequencer.sh: $top did not finish" >&2; exit 1; }
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")
    [[ $(wc -l <<<"$value") -eq 1 && -n $value ]] \
        || { echo "sequencer.sh: $top printed no single $figure line" >&2; exit 1; }
    if ((strict && value != 0)); then
        echo "sequencer.sh: $figure is $value" >&2
        exit 1
    fi
}

run_bench tb_seq failures
run_bench tb_seq_reset unknown_outputs
