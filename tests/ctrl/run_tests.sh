#!/usr/bin/env bash
# =============================================================================
# run_tests.sh  Controller tests outside the logic bench
# =============================================================================
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
status=0

# The Icarus benches themselves (tb/tb_logic.sv and tb_ctrl_reset.sv) run
# once, in the logic bench of the sign-off run.
bash "$root/tests/ctrl/test_read_figure.sh" || status=1
bash "$root/tests/ctrl/test_cosim_case.sh" || status=1

if [ $status -ne 0 ]; then
    echo "ctrl: FAIL"
else
    echo "ctrl: PASS"
fi
exit $status
