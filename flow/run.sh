#!/usr/bin/env bash
set -euo pipefail

run="${1:-${SIGNOFF_DIR:-}}"
if [ -n "$run" ]; then
    mkdir -p "$run"
    run=$(cd "$run" && pwd)
fi
cd "$(dirname "$0")/.."
root=$(pwd)

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: OpenROAD-flow-scripts not found at $FLOW_HOME" >&2; exit 1; }
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

if [ -z "$run" ]; then
    mkdir -p build/flow
    run="$root/build/flow"
fi

# every run starts from synthesis, so a stale stage is never reused
rm -rf "$run/orfs" "$run"/timing_*.log
start=$SECONDS

# stock flow
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" NUM_CORES=2 finish \
        > "$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $run/flow.log" >&2
    exit 1
fi

# sign-off timing, one corner at a time
results="$run/orfs/results/ihp-sg13g2/eggdoc_sequencer/base"
liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
for corner in slow fast; do
    case $corner in
        slow) lib="$liberty/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) lib="$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    if ! FLOW_CORNER=$corner FLOW_LIBERTY="$lib" FLOW_ODB="$results/6_final.odb" FLOW_SPEF="$results/6_final.spef" \
            FLOW_SDC="$root/flow/constraint.sdc" \
            openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" > "$run/timing_$corner.log" 2>&1; then
        tail -n 20 "$run/timing_$corner.log" >&2
        echo "flow: timing at the $corner corner failed, see $run/timing_$corner.log" >&2
        exit 1
    fi
done

echo "flow: wall time $((SECONDS - start)) s, logs in $run" >&2
python3 "$root/flow/figures.py" "$run"
