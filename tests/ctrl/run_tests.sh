#!/usr/bin/env bash
# =============================================================================
# run_tests.sh  Controller logic benches under Icarus
# =============================================================================
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build=${CTRL_BUILD:-$root/build/ctrl}/tests
benches=(reset exclusion frame)
passed=0
failed=0

# Tools
if ! command -v iverilog > /dev/null || ! command -v vvp > /dev/null; then
    echo "FAIL ctrl: iverilog or vvp not on PATH"
    echo "ctrl: 0 passed, ${#benches[@]} failed"
    exit 1
fi
mkdir -p "$build"

# Benches
for bench in "${benches[@]}"; do
    name=tb_ctrl_$bench
    image=$build/$name.vvp
    log=$build/$name.log
    rm -f "$image" "$log"
    echo "== $name"

    if ! iverilog -g2012 -I "$root/tests/ctrl" -o "$image" "$root/rtl/fagra_ctrl.sv" \
            "$root/tests/ctrl/$name.sv"; then
        echo "FAIL ctrl_$bench: compile error"
        failed=$((failed + 1))
        continue
    fi

    vvp -n "$image" > "$log" 2>&1
    status=$?
    cat "$log"

    # A zero exit without the PASS line still fails
    if [ "$status" -eq 0 ] && grep -qx "PASS ctrl_$bench" "$log"; then
        passed=$((passed + 1))
    else
        echo "FAIL ctrl_$bench: exit status $status"
        failed=$((failed + 1))
    fi
done

echo "ctrl: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
