#!/usr/bin/env bash
# lna benches at the crossings that the locked corners leave out, on the schematic
set -euo pipefail
cd "$(dirname "$0")/.."

make lna
mkdir -p build/studies

corners=ss_cold_lo,ss_cold_hi,ff_hot_low_vdd_lo,ff_hot_low_vdd_hi,ss_wcs_lo,ss_wcs_hi,ff_bcs_lo,ff_bcs_hi
for bench in sp ac noise steps op; do
    log=build/studies/lna_crossings_$bench.log
    status=0
    signoff sim studies/lna_crossings.toml "$bench" --schematic --samples 0 --corner "$corners" > "$log" 2>&1 || status=$?
    grep -E "^($bench|row) " "$log" || true

    # signoff sim ends with status 1 where a row is missed, so the study goes on and
    # fails only where a crossing printed no line of its bench
    for corner in ${corners//,/ }; do
        if ! grep -qE "^$bench $corner[ :]" "$log"; then
            echo "lna_crossings.sh: $bench printed nothing at $corner (status $status), see $log" >&2
            exit 1
        fi
    done
done
