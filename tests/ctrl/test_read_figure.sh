#!/usr/bin/env bash
# =============================================================================
# test_read_figure.sh  Known answers for the logic bench's figure reader
# =============================================================================
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
reader=$root/tb/read_figure.sh
work=${CTRL_BUILD:-$root/build/ctrl}/read_figure
passed=0
failed=0

mkdir -p "$work"
rm -f "$work"/*.log

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
# Each case is a log, the figure, the bench's exit status ("-" for none) and
# the answer: a number, or "fail" where the reader must exit non-zero.
expect() {
    local label=$1 name=$2 status=$3 want=$4 text=$5
    local log=$work/$label.log got code
    printf '%b' "$text" > "$log"
    if [ "$status" = "-" ]; then
        got=$(bash "$reader" "$log" "$name" 2> /dev/null)
    else
        got=$(bash "$reader" "$log" "$name" "$status" 2> /dev/null)
    fi
    code=$?
    if { [ "$want" = fail ] && [ $code -ne 0 ]; } ||
       { [ "$want" != fail ] && [ $code -eq 0 ] && [ "$got" = "$want" ]; }; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL read_figure $label: exit $code, read \"$got\", expected $want"
    fi
}

# answers
expect zero          failures 0 0    "tb_logic: 1072 checks, 0 failures\nfailures = 0\n"
expect twelve        failures 1 12   "  FAIL open to VO: gates \"\"\nfailures = 12\nFATAL: tb_logic failed\n"
expect reset_count   reset_unknown_outputs - 3 "reset_unknown_outputs = 3\nfailures = 3\n"
expect reset_beside  failures 1 5    "reset_unknown_outputs = 3\nfailures = 5\n"

# missing or cut short
expect no_log_line   failures 0 fail "tb_logic: 1072 checks, 0 failures\n"
expect empty         failures 0 fail ""
expect watchdog      failures 1 fail "  FAIL watchdog: bench did not finish\nFATAL: tb_logic did not finish\n"
expect other_figure  reset_unknown_outputs - fail "failures = 0\n"

# garbled
expect trailing      failures 1 fail "failures = 7x\n"
expect no_value      failures 1 fail "failures = \n"
expect negative      failures 1 fail "failures = -1\n"
expect fraction      failures 1 fail "failures = 1.5\n"
expect no_spaces     failures 1 fail "failures=3\n"
expect word          failures 1 fail "failures = nan\n"
expect two_lines     failures 1 fail "failures = 2\nfailures = 0\n"
expect good_and_bad  failures 0 fail "failures = 0\nfailures = x\n"

# exit status against the count
expect exit_zero_count failures 0 fail "failures = 4\n"
expect exit_one_none   failures 1 fail "failures = 0\n"

# a log that is not there
got=$(bash "$reader" "$work/absent.log" failures 0 2> /dev/null)
if [ $? -ne 0 ]; then
    passed=$((passed + 1))
else
    failed=$((failed + 1))
    echo "FAIL read_figure absent: read \"$got\" from a missing log"
fi

echo "read_figure: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
