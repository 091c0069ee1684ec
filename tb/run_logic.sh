#!/usr/bin/env bash
# =============================================================================
# run_logic.sh  Controller logic bench and reset test for sign-off
# =============================================================================
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/logic}
model=$root/model/fagra_model.sv
params=$root/model/fagra_model_typ.svh
read_figure=$root/tb/read_figure.sh

fail() {
    echo "FAIL logic: $*"
    exit 1
}

# -----------------------------------------------------------------------------
# Tools and sources
# -----------------------------------------------------------------------------
if ! command -v iverilog > /dev/null || ! command -v vvp > /dev/null; then
    fail "iverilog or vvp not on PATH"
fi
for file in "$root/rtl/fagra_ctrl.sv" "$model" "$params" "$root/tb/tb_logic.sv" \
            "$root/tests/ctrl/ctrl_harness.svh" "$root/tests/ctrl/tb_ctrl_reset.sv"; do
    [ -f "$file" ] || fail "$file missing"
done
mkdir -p "$run" || fail "cannot make $run"
run=$(cd "$run" && pwd)

# -----------------------------------------------------------------------------
# Compile and run
# -----------------------------------------------------------------------------
compile() {
    local name=$1
    shift
    rm -f "$run/$name.vvp" "$run/$name.log"
    if ! iverilog -g2012 -I "$root/tests/ctrl" -o "$run/$name.vvp" "$@" \
            > "$run/$name.compile.log" 2>&1; then
        cat "$run/$name.compile.log"
        fail "$name does not compile"
    fi
}

compile tb_logic "-DFAGRA_MODEL_PARAMS=\"$params\"" \
    "$root/rtl/fagra_ctrl.sv" "$model" "$root/tb/tb_logic.sv"
compile tb_ctrl_reset "$root/rtl/fagra_ctrl.sv" "$root/tests/ctrl/tb_ctrl_reset.sv"

# A bench exits non-zero when it counts a failure, so the status is judged
# against its figure line, not on its own.
(cd "$run" && vvp -n tb_logic.vvp > tb_logic.log 2>&1)
logic_status=$?
(cd "$run" && vvp -n tb_ctrl_reset.vvp > tb_ctrl_reset.log 2>&1)
reset_status=$?

# Failure lines for the run log, without the benches' own figure lines
grep -hE "FAIL|tb_logic:|ctrl_reset:" "$run/tb_logic.log" "$run/tb_ctrl_reset.log" \
    | grep -vE "^[a-z_]+ = " | head -n 200

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
logic_failures=$(bash "$read_figure" "$run/tb_logic.log" failures "$logic_status") \
    || fail "tb_logic did not reach its end or printed no failure count, see $run/tb_logic.log"
reset_failures=$(bash "$read_figure" "$run/tb_ctrl_reset.log" failures "$reset_status") \
    || fail "tb_ctrl_reset did not reach its end or printed no failure count, see $run/tb_ctrl_reset.log"
reset_unknown=$(bash "$read_figure" "$run/tb_ctrl_reset.log" reset_unknown_outputs) \
    || fail "tb_ctrl_reset printed no count of unknown outputs, see $run/tb_ctrl_reset.log"

echo "logic: tb_logic $logic_failures failures, tb_ctrl_reset $reset_failures failures, in $run"
echo "failures = $((logic_failures + reset_failures))"
echo "reset_unknown_outputs = $reset_unknown"
