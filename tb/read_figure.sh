#!/usr/bin/env bash
# =============================================================================
# read_figure.sh  One figure from a logic bench log
# =============================================================================
set -u

log=${1:?log}
name=${2:?figure name}
status=${3:-}

if [ ! -f "$log" ]; then
    echo "read_figure: $log missing" >&2
    exit 1
fi

# Every line that starts with the name and an equals sign is a figure line,
# so a garbled one cannot hide behind a good one.
lines=$(grep -E "^[[:space:]]*$name[[:space:]]*=" "$log")
count=$(printf '%s' "$lines" | grep -c . || true)
if [ "$count" -eq 0 ]; then
    echo "read_figure: no $name line in $log" >&2
    exit 1
fi
if [ "$count" -gt 1 ]; then
    echo "read_figure: $count $name lines in $log" >&2
    exit 1
fi
if ! printf '%s\n' "$lines" | grep -qxE "$name = (0|[1-9][0-9]{0,8})"; then
    echo "read_figure: garbled line in $log: $lines" >&2
    exit 1
fi
value=${lines##* }

# A bench exits non-zero exactly when it counts a failure
if [ -n "$status" ]; then
    if [ "$status" -eq 0 ] && [ "$value" -ne 0 ]; then
        echo "read_figure: $log counts $value $name but its bench exited 0" >&2
        exit 1
    fi
    if [ "$status" -ne 0 ] && [ "$value" -eq 0 ]; then
        echo "read_figure: bench of $log exited $status with no $name counted" >&2
        exit 1
    fi
fi
echo "$value"
