#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
flow_dir="$root/flow"
work="$root/build/flow"

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
    echo "FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi
for tool in yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Start from an empty build because ORFS does not notice a changed configuration.
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    finish >"$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
}

results="$work/results/ihp-sg13g2/spelf_ctrl/base"
platform="$FLOW_HOME/platforms/ihp-sg13g2"

# sign-off timing, one library corner per session, RC 11 percent above or below nominal
for corner in slow fast; do
    if [[ $corner == slow ]]; then
        liberty="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
        rc_factor=1.11
    else
        liberty="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
        rc_factor=0.89
    fi
    LIBERTY="$liberty" ODB="$results/6_final.odb" SDC="$flow_dir/constraint.sdc" \
        RCX_RULES="$platform/rcx_patterns.rules" RC_FACTOR="$rc_factor" \
        SPEF="$work/sta_$corner.spef" CORNER="$corner" \
        openroad -no_init -no_splash -threads 1 -exit "$flow_dir/sta.tcl" \
        >"$work/sta_$corner.log" 2>&1 || {
        tail -n 20 "$work/sta_$corner.log" >&2
        echo "timing at the $corner corner failed" >&2
        exit 1
    }
done

python3 "$flow_dir/report.py" "$work"
