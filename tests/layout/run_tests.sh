#!/usr/bin/env bash
# =============================================================================
# run_tests.sh  Known answers for the layout rule check
# =============================================================================
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
python=${PYTHON_EXE:-}

# Tools
if [ -z "$python" ] || ! "$python" -c "import klayout.db" 2> /dev/null; then
    echo "FAIL layout: PYTHON_EXE is unset or has no klayout module"
    echo "layout: 0 passed, 1 failed"
    exit 1
fi

# Cases
log=$(mktemp)
"$python" "$root/tests/layout/test_check_rules.py" > "$log" 2>&1
status=$?
cat "$log"

passed=$(grep -c '^PASS ' "$log")
failed=$(grep -c '^FAIL ' "$log")
rm -f "$log"

# A crash or an empty run still fails
if [ "$status" -ne 0 ] && [ "$failed" -eq 0 ]; then
    echo "FAIL layout: test script exit status $status"
    failed=1
fi
if [ "$passed" -eq 0 ] && [ "$failed" -eq 0 ]; then
    echo "FAIL layout: no cases ran"
    failed=1
fi

echo "layout: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
