#!/usr/bin/env bash
# =============================================================================
# run_tests.sh  Known answers for the layout rule and matching checks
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
status=0
bash "$root/tests/count_cases.sh" layout "$python" "$root/tests/layout/test_check_rules.py" || status=1
bash "$root/tests/count_cases.sh" matching "$python" "$root/tests/layout/test_check_matching.py" || status=1
exit $status
