#!/usr/bin/env bash
# saturation margins of M1, MC, MN and MP on the schematic, at the locked corners and the crossings in every mode
set -euo pipefail
cd "$(dirname "$0")/.."

make lna

# the probes name the devices of the flat netlist of sizing.py, not the placed blocks
mkdir -p build/studies
sed 's#^schematic = "build/lna/lna.spice"#schematic = "build/lna/lna_sizing.spice"#' signoff/lna.toml > build/studies/lna_headroom_base.toml
grep -q lna_sizing build/studies/lna_headroom_base.toml || { echo "signoff/lna.toml names another schematic" >&2; exit 1; }
printf '\n[[bench]]\nname = "headroom"\ndeck = "studies/lna_headroom.sp"\n' >> build/studies/lna_headroom_base.toml
sed 's#^include = "signoff/lna.toml"#include = "build/studies/lna_headroom_base.toml"#' studies/lna_crossings.toml > build/studies/lna_headroom.toml
grep -q lna_headroom_base build/studies/lna_headroom.toml || { echo "studies/lna_crossings.toml includes another file" >&2; exit 1; }

corners=tt,ss_hot,ff_cold,sf,fs,ss_cold_lo,ss_cold_hi,ff_hot_low_vdd_lo,ff_hot_low_vdd_hi,ss_wcs_lo,ss_wcs_hi,ff_bcs_lo,ff_bcs_hi
signoff sim build/studies/lna_headroom.toml headroom --schematic --samples 0 --corner "$corners" --at mode=0,1,2 \
    | grep -E "^headroom " > build/studies/lna_headroom.txt
python3 studies/lna_headroom.py build/studies/lna_headroom.txt
