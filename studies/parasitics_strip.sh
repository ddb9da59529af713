#!/usr/bin/env bash
# a Metal3 strip and Metal4 plates drawn by studies/parasitics_strip.py and extracted by signoff with
# parasitics = "rc"; this regenerates the fixture of tests/test_block_parasitics.py
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/studies/parasitics_strip
config=build/studies/parasitics_strip.toml
fixture=tests/fixtures/block_parasitics/strip_and_plates.spice
script=benches/lna_blocks/parasitics.py

rm -rf "$out"
.venv/bin/python studies/parasitics_strip.py "$out"

# Signoff refuses LVS on a schematic without a device, and extracts resistance only where there is
# one, so the strip ends on the drain of an nmos and the plates share its cell.
cat > "$config" <<EOF
include = "signoff/lna_blocks.limits.toml"

[library]
cells = ["strip_and_plates"]
layout = "$out/{cell}.gds"
schematic = "$out/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "wiring"
cell = "strip_and_plates"
command = ".venv/bin/python $script \$SIGNOFF_NETLIST:strip_and_plates strip=ohm:A:G a=cap:A coupling=cap:TOP:BOT top=cap:TOP bot=cap:BOT sub=cap:SUB"
no_corners = "the wiring is read from the one extracted netlist, which no corner changes"
EOF

signoff run "$config" --only lvs,pex
mkdir -p "$(dirname "$fixture")"
cp build/signoff/parasitics_strip/netlists/strip_and_plates.spice "$fixture"
signoff sim "$config" wiring --corner tt | grep -E "^wiring "
