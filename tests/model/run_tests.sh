#!/usr/bin/env bash
# =============================================================================
# run_tests.sh  Known answers for the model bench and the model
# =============================================================================
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
bash "$root/tests/count_cases.sh" model python3 "$root/tests/model/test_fit.py"
