#!/usr/bin/env bash
# every row of signoff/lna.toml held on the flat schematic of sizing.py, into build/signoff/lna_flat
set -euo pipefail
cd "$(dirname "$0")/.."

config=build/studies/lna_flat.toml
layout_line='layout = "build/lna/lna.gds"'
schematic_line='schematic = "build/lna/lna.spice"'

# make lna rewrites the GDS and netlist that a running sign-off of the LNA reads, so wait for it to end
if pgrep -f "signoff run .*signoff/lna\.toml" > /dev/null; then
    echo "lna_flat.sh: a sign-off of signoff/lna.toml is running; run this after it ends" >&2
    exit 1
fi

for line in "$layout_line" "$schematic_line"; do
    if ! grep -qxF "$line" signoff/lna.toml; then
        echo "lna_flat.sh: signoff/lna.toml has no line $line to replace" >&2
        exit 1
    fi
done
mkdir -p build/studies
sed -e "s|^${layout_line}\$|layout = \"\"|" -e "s|^${schematic_line}\$|schematic = \"build/lna/lna_sizing.spice\"|" signoff/lna.toml > "$config"

make lna
signoff run "$config"
