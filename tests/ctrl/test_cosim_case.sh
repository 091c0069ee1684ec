#!/usr/bin/env bash
# =============================================================================
# test_cosim_case.sh  Co-simulation from an upper-case project path
# =============================================================================
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd -P)
image=$root/build/ctrl/fagra_ctrl.vvp

if [ ! -f "$image" ]; then
    echo "FAIL cosim_case: $image missing, run make ctrl-vvp first"
    exit 1
fi

# The clone is reached through a link whose name holds upper case, and the
# run script takes its root from that logical path.
folder=$(mktemp -d /tmp/FagraCase.XXXXXX)
trap 'rm -rf "$folder"' EXIT
ln -s "$root" "$folder/Clone"
run=$folder/run

if ! bash "$folder/Clone/tests/ctrl/run_cosim.sh" "$run" > "$folder/out.log" 2>&1; then
    cat "$folder/out.log"
    echo "FAIL cosim_case: co-simulation failed from $folder/Clone"
    exit 1
fi
if [ "$(readlink "$run/fagra_ctrl.vvp")" != "$folder/Clone/build/ctrl/fagra_ctrl.vvp" ]; then
    echo "FAIL cosim_case: the run did not take its root from $folder/Clone"
    exit 1
fi
echo "PASS cosim_case: co-simulation from $folder/Clone"
