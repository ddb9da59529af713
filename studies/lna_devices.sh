#!/usr/bin/env bash
# device currents, headroom and noise shares of the lna in high gain, on the schematic at the locked corners
set -euo pipefail
cd "$(dirname "$0")/.."

make lna

# the probes name the devices of the flat netlist of sizing.py, not the placed blocks
mkdir -p build/studies
sed 's#^schematic = "build/lna/lna.spice"#schematic = "build/lna/lna_sizing.spice"#' signoff/lna.toml > build/studies/lna_devices.toml
grep -q lna_sizing build/studies/lna_devices.toml || { echo "signoff/lna.toml names another schematic" >&2; exit 1; }
sed 's#^include = "signoff/lna.toml"#include = "build/studies/lna_devices.toml"#' studies/lna_devices.toml > build/studies/lna_devices_study.toml
signoff sim build/studies/lna_devices_study.toml devices --schematic --samples 0 --corner tt,ss_hot,ff_cold,sf,fs | grep -E "^devices "
