#!/usr/bin/env bash
# lna benches at the crossings that the locked corners leave out, on the schematic
set -euo pipefail
cd "$(dirname "$0")/.."

make lna

corners=ss_cold_lo,ss_cold_hi,ff_hot_low_vdd_lo,ff_hot_low_vdd_hi,ss_wcs_lo,ss_wcs_hi,ff_bcs_lo,ff_bcs_hi
for bench in sp ac noise steps op; do
    signoff sim studies/lna_crossings.toml "$bench" --schematic --samples 0 --corner "$corners" | grep -E "^($bench|row) "
done
