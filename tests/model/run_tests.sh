#!/usr/bin/env bash
# =============================================================================
# run_tests.sh  Known answers for the model bench and the model
# =============================================================================
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)

# Cases
log=$(mktemp)
python3 "$root/tests/model/test_fit.py" > "$log" 2>&1
status=$?
cat "$log"

passed=$(grep -c '^PASS ' "$log")
failed=$(grep -c '^FAIL ' "$log")
rm -f "$log"

# A crash or an empty run still fails
if [ "$status" -ne 0 ] && [ "$failed" -eq 0 ]; then
    echo "FAIL model: test script exit status $status"
    failed=1
fi
if [ "$passed" -eq 0 ] && [ "$failed" -eq 0 ]; then
    echo "FAIL model: no cases ran"
    failed=1
fi

echo "model: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
