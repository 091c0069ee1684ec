#!/usr/bin/env bash
# =============================================================================
# count_cases.sh  Runs a case script and counts its PASS and FAIL lines
# =============================================================================
# Usage: count_cases.sh NAME COMMAND [ARGUMENT...]
set -u

name=$1
shift

log=$(mktemp)
"$@" > "$log" 2>&1
status=$?
cat "$log"

passed=$(grep -c '^PASS ' "$log")
failed=$(grep -c '^FAIL ' "$log")
rm -f "$log"

# A crash or an empty run still fails
if [ "$status" -ne 0 ] && [ "$failed" -eq 0 ]; then
    echo "FAIL $name: test script exit status $status"
    failed=1
fi
if [ "$passed" -eq 0 ] && [ "$failed" -eq 0 ]; then
    echo "FAIL $name: no cases ran"
    failed=1
fi

echo "$name: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
