#!/usr/bin/env bash
# =============================================================================
# run_all.sh  Controller and measurement tests
# =============================================================================
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
status=0

bash "$root/tests/ctrl/run_tests.sh" || status=1
bash "$root/tests/measure/run_tests.sh" || status=1
bash "$root/tests/layout/run_tests.sh" || status=1
python3 "$root/tests/crossings/test_limits.py" || status=1
python3 "$root/tests/benches/test_top_figures.py" || status=1
python3 "$root/tests/flow/test_figures.py" || status=1
bash "$root/tests/model/run_tests.sh" || status=1
python3 "$root/tests/doc/test_characteristics.py" || status=1
python3 "$root/tests/doc/test_crossings_table.py" || status=1

if [ $status -ne 0 ]; then
    echo "tests: FAIL"
else
    echo "tests: PASS"
fi
exit $status
