#!/usr/bin/env bash
# =============================================================================
# build.sh  Compile the controller for d_cosim
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
image=${1:-$root/build/ctrl/fagra_ctrl.vvp}

if ! command -v iverilog > /dev/null; then
    echo "FAIL ctrl build: iverilog not on PATH" >&2
    exit 1
fi

# d_cosim takes the first top-level module as the design, so nothing else
# is compiled into this image.
mkdir -p "$(dirname "$image")"
rm -f "$image"
iverilog -g2012 -Wall -o "$image" "$root/rtl/fagra_ctrl.sv"

# Check the image against libvvp now: it refuses another Icarus release, and
# that only shows up later inside the ngspice log.
libvvp=${NGSPICE_LIBDIR:-/usr/local/lib/ngspice}/libvvp.so
if [ -f "$libvvp" ]; then
    runtime=$(grep -aom1 '[0-9][0-9]*\.[0-9][0-9]* (stable)' "$libvvp" || true)
    compiled=$(sed -n 's/^:ivl_version "\([^"]*\)".*/\1/p' "$image")
    if [ "$runtime" != "$compiled" ]; then
        echo "FAIL ctrl build: image is Icarus $compiled, $libvvp is $runtime" >&2
        rm -f "$image"
        exit 1
    fi
fi
echo "built $image (Icarus ${compiled:-unknown})"
