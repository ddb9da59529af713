#!/usr/bin/env bash
# every row of signoff/lna.toml held on the placed schematic, into build/signoff/lna_schematic
set -euo pipefail
cd "$(dirname "$0")/.."

config=build/studies/lna_schematic.toml
layout_line='layout = "build/lna/lna.gds"'

# make lna rewrites the GDS and netlist that a running sign-off of the LNA reads, so wait for it to end
if pgrep -f "signoff run .*signoff/lna\.toml" > /dev/null; then
    echo "lna_schematic.sh: a sign-off of signoff/lna.toml is running; run this after it ends" >&2
    exit 1
fi

if ! grep -qxF "$layout_line" signoff/lna.toml; then
    echo "lna_schematic.sh: signoff/lna.toml has no line $layout_line to clear" >&2
    exit 1
fi
mkdir -p build/studies
sed "s|^${layout_line}\$|layout = \"\"|" signoff/lna.toml > "$config"

make lna
signoff run "$config"
