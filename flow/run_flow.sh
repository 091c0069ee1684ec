#!/usr/bin/env bash
# =============================================================================
# run_flow.sh  Controller through the stock ORFS flow, with figures
# =============================================================================
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
libs=${FLOW_HOME:-}/platforms/ihp-sg13g2/lib
python=${PYTHON_EXE:-python3}

fail() {
    echo "flow: $1" >&2
    [ -f "${2:-}" ] && tail -n 30 "$2" >&2
    exit 1
}

# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || fail "PDK_ROOT does not hold ihp-sg13g2"
for tool in make yosys openroad klayout "$python"; do
    command -v "$tool" > /dev/null || fail "$tool not on PATH"
done

# -----------------------------------------------------------------------------
# Stock flow, synthesis to GDS
# -----------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work" || fail "cannot make $work"
work=$(cd "$work" && pwd)
final=$work/results/ihp-sg13g2/fagra_ctrl/base
reports=$work/reports/ihp-sg13g2/fagra_ctrl/base

make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1 \
    || fail "stock flow failed" "$work/flow.log"

# -----------------------------------------------------------------------------
# Antennas, DRC and timing on the final database and GDS
# -----------------------------------------------------------------------------
# The flow writes the detailed router's report (5_route_drc.rpt) and runs
# check_antennas after routing, but runs no KLayout DRC. Antennas are checked
# again here on 6_final.odb, and the kit's deck runs on 6_final.gds without
# its density rules, which hold over the whole chip after its own fill.
export FINAL_DIR=$final
openroad -exit -no_init -threads 2 "$root/flow/antennas.tcl" > "$work/antennas.log" 2>&1 \
    || fail "antenna check failed" "$work/antennas.log"

"$python" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$final/6_final.gds" --topcell=fagra_ctrl --run_dir="$work/drc" --no_density \
    > "$work/drc.log" 2>&1
drc_exit=$?

# Each corner is loaded alone, so no corner's delays reach another's paths.
timing=()
for corner in slow fast; do
    case $corner in
        slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$work/timing_$corner.log
    CORNER_LIB=$lib openroad -exit -no_init -threads 2 "$root/flow/corner_timing.tcl" \
        > "$log" 2>&1 || fail "timing at $corner failed" "$log"
    timing+=("$corner=$log")
done

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
"$python" "$root/flow/figures.py" --route "$reports/5_route_drc.rpt" \
    --antennas "$work/antennas.log" \
    --drc "$work/drc/6_final_fagra_ctrl_full.lyrdb" --drc-exit "$drc_exit" \
    --timing "${timing[@]}"
