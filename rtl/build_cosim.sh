#!/bin/sh
# ==============================================================================
# build_cosim.sh  -  build the controller's d_cosim library with Verilator
# ==============================================================================
#
# Usage: rtl/build_cosim.sh [output.so]   (default build/cosim/kemram_ctrl_cosim.so)

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
output=${1:-$root/build/cosim/kemram_ctrl_cosim.so}
case $output in
    /*) ;;
    *) output=$(pwd)/$output ;;
esac

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# vlnggen names its library after the first source ending in .v, so the
# sources are copied under that extension and read as SystemVerilog (-sv).
cp "$root/rtl/kemram_ctrl_cosim.sv" "$work/kemram_ctrl_cosim.v"
cp "$root/rtl/kemram_ctrl.sv"       "$work/kemram_ctrl.v"

cd "$work"
if ! ngspice vlnggen -- -sv --top-module kemram_ctrl_cosim \
        kemram_ctrl_cosim.v kemram_ctrl.v > vlnggen.log 2>&1 \
        || [ ! -f kemram_ctrl_cosim.so ]; then
    cat vlnggen.log >&2
    echo "build_cosim.sh: Verilator build failed" >&2
    exit 1
fi

# Copied beside the target and renamed over it, because a bench that is
# running keeps the old library mapped and crashes if it is rewritten in place.
mkdir -p "$(dirname "$output")"
cp kemram_ctrl_cosim.so "$output.new"
mv -f "$output.new" "$output"
