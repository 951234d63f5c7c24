#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$(realpath -m "${1:-build/flow}")

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# Stale results would let make skip a stage, so every run starts clean.
rm -rf "$work"
mkdir -p "$work"

# ROUTED DESIGN
make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES=1 \
    OPENROAD_EXE="$(command -v openroad)" \
    OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" \
    finish > "$work/flow.log" 2>&1 || {
        tail -n 40 "$work/flow.log" >&2
        echo "flow: ORFS stopped, see $work/flow.log" >&2
        exit 1
    }

# SIGN-OFF TIMING
# One Liberty corner per session, so that no latency mixes the corners.
results="$work/results/sky130hd/trim_search/base"
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in slow fast; do
    case $corner in
        slow) lib="$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib" ;;
        fast) lib="$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
    esac
    ODB="$results/6_final.odb" SPEF="$results/6_final.spef" LIB="$lib" \
    SDC="$root/flow/trim_search.sdc" \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" \
        > "$work/sta_$corner.log" 2>&1 || {
            tail -n 20 "$work/sta_$corner.log" >&2
            echo "flow: STA at $corner failed" >&2
            exit 1
        }
done
