#!/usr/bin/env bash
# tiles benches at the crossings that the locked corners leave out, on the extracted netlists
set -euo pipefail
cd "$(dirname "$0")/.."

make tiles
signoff run signoff/tiles.toml --only lvs,pex > /dev/null

run() {
    for bench in mirror rlbank mimarray; do
        signoff sim signoff/tiles.toml "$bench" --samples 0 "$@" | grep -E "^($bench|row) "
    done
}

# slow and cold
run --corner ss_hot --at temp=-40

# fast and hot at low supply
run --corner ff_cold --at temp=85 --at vdd=1.14
