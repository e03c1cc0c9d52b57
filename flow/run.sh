#!/usr/bin/env bash
# Controller through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."

work=${1:-build/flow}
shift || true
mkdir -p "$work"
work=$(cd "$work" && pwd)

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not name an ORFS flow folder"
    exit 1
fi
for tool in yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "flow: missing tool $tool"; exit 1; }
done

# Keep the flow's own make out of a calling make's job server: under make -j its
# floorplan stage stopped after its first step with no error message
unset MAKEFLAGS MFLAGS MAKELEVEL

# Run each stage with two threads and keep its output beside the results
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    begin=$(date +%s)
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
            NUM_CORES=2 "$@" "$stage" > "$work/$stage.log" 2>&1; then
        tail -30 "$work/$stage.log"
        echo "flow: $stage failed, see $work/$stage.log"
        exit 1
    fi
    echo "flow: $stage done in $(( $(date +%s) - begin )) s"
done

results="$work/results/ihp-sg13g2/skimpass_ctrl/base"
for name in 6_final.v 6_final.spef 6_final.odb; do
    [ -s "$results/$name" ] || { echo "flow: $results/$name was not written"; exit 1; }
done
echo "flow: routed design in $results"
