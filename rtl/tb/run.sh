#!/bin/sh
# ==============================================================================
# run.sh  -  build and run the controller testbenches with Icarus
# ==============================================================================
#
# Usage: rtl/tb/run.sh [bench|reset]   (both when no name is given)

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# run_one NAME TOP FIGURE
run_one() {
    if ! iverilog -g2012 -s "$2" -o "$work/$1.vvp" \
            "$root/rtl/kemram_ctrl.sv" "$root/rtl/tb/$2.sv" > "$work/$1.build.log" 2>&1; then
        cat "$work/$1.build.log" >&2
        echo "run.sh: $2 failed to build" >&2
        return 1
    fi
    if ! vvp -n "$work/$1.vvp" > "$work/$1.log" 2>&1; then
        cat "$work/$1.log" >&2
        echo "run.sh: $2 failed to run" >&2
        return 1
    fi
    cat "$work/$1.log"
    if ! grep -q "^$3 = [0-9][0-9]*\$" "$work/$1.log"; then
        echo "run.sh: $2 printed no $3 figure" >&2
        return 1
    fi
}

status=0
case ${1:-all} in
    bench) run_one bench kemram_ctrl_tb failures || status=1 ;;
    reset) run_one reset kemram_ctrl_reset unknown_outputs || status=1 ;;
    all)
        run_one bench kemram_ctrl_tb failures || status=1
        run_one reset kemram_ctrl_reset unknown_outputs || status=1
        ;;
    *)
        echo "usage: $0 [bench|reset]" >&2
        status=2
        ;;
esac
exit $status
