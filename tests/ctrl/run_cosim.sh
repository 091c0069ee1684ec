#!/usr/bin/env bash
# =============================================================================
# run_cosim.sh  Run the controller d_cosim deck outside sign-off
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
run=${1:-$root/build/ctrl/cosim}
image=$root/build/ctrl/fagra_ctrl.vvp
deck=ctrl_cosim.sp

# Setup
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
export PDK=ihp-sg13g2
export ROOT=$root

if [ ! -f "$image" ]; then
    echo "FAIL ctrl_cosim: $image missing, run tests/ctrl/build.sh first"
    exit 1
fi

# ngspice folds the d_cosim line to lower case, so the deck names the image
# by a lower-case link beside it and the clone may sit in any folder.
mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
ln -sfn "$image" "$run/fagra_ctrl.vvp"
sed -e "s|\$ROOT|$root|g" "$root/benches/$deck" > "$run/$deck"

# Run
cd "$run"
start=$(date +%s%N)
ngspice -b "$deck" > ctrl_cosim.log 2>&1 || true
stop=$(date +%s%N)
grep -E "^(frame|exclusion|idle|PASS|FAIL)" ctrl_cosim.log || true
echo "ctrl_cosim: $(( (stop - start) / 1000000 )) ms in $run"

# d_cosim only warns when the image does not load, so that is caught here
if grep -qiE "unable to open|mismatched xspice|^error" ctrl_cosim.log; then
    grep -iE "unable to open|mismatched xspice|^error" ctrl_cosim.log
    echo "FAIL ctrl_cosim: see $run/ctrl_cosim.log"
    exit 1
fi
grep -qx "PASS ctrl_cosim" ctrl_cosim.log
