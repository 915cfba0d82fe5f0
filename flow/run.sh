#!/bin/sh
# ==============================================================================
# run.sh  -  controller through the stock OpenROAD flow, with its figures
# ==============================================================================

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
variant=$work/%s/ihp-sg13g2/kemram_ctrl/base

# A fresh tree, so that no report of an earlier run can stand in
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" NUM_CORES=3 \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see build/flow/flow.log" >&2
    exit 1
fi
end=$(date +%s)

cd "$root"
exec python3 -m kemram.flow_report "$(printf "$variant" reports)" "$(printf "$variant" logs)" \
    --seconds "$((end - start))"
