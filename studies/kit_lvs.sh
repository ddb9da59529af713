#!/usr/bin/env bash
# tiles through the PDK's own KLayout LVS deck, on their CDL netlists
set -euo pipefail
cd "$(dirname "$0")/.."

PYTHON=${PYTHON:-.venv/bin/python}
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
RUN_LVS=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

# the deck purges devices with every terminal on one net from the layout side only, so a
# mirror whose dummies sit between two source strips is reported as a mismatch
if [ $# -eq 0 ]; then
    set -- $("$PYTHON" -c 'import sys; sys.path.insert(0, "designs/tiles"); import build; print(" ".join(build.TILES))')
fi

# run_lvs.py starts the klayout binary from PATH, not the one of PYTHON_EXE
if [ ! -f "$RUN_LVS" ]; then
    echo "kit LVS not found at $RUN_LVS" >&2
    exit 2
fi
if ! command -v klayout > /dev/null; then
    echo "klayout is not on PATH" >&2
    exit 2
fi

work=$(mktemp -d "${TMPDIR:-/tmp}/kit_lvs.XXXXXX")

# layout and CDL of each tile
"$PYTHON" - "$work" "$@" <<'EOF'
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, "designs/tiles")
import build
from olotiler import load_kit
from olotiler.netlist import write_spice

out = Path(sys.argv[1])
kit = load_kit("ihp-sg13g2")
for name in sys.argv[2:]:
    if name not in build.TILES:
        sys.exit(f"unknown tile {name} (tiles: {', '.join(build.TILES)})")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = build.TILES[name](kit, layout)
    cell.write(out / f"{name}.gds")
    write_spice(cell, out / f"{name}.cdl", form="cdl")
EOF

# unmatched nets and devices of a failed comparison
report() {
    "$PYTHON_EXE" - "$1" <<'EOF'
import sys

import klayout.db as db

lvs = db.LayoutVsSchematic()
lvs.read(sys.argv[1])
xref = lvs.xref()
match = db.NetlistCrossReference.Match


def name(item):
    if item is None:
        return "-"
    return item.name if isinstance(item, db.Circuit) else item.expanded_name()


def device(item):
    if item is None:
        return "-"
    sizes = " ".join(f"{size}={item.parameter(size):g}" for size in ("W", "L") if item.device_class().has_parameter(size))
    return f"{item.expanded_name()} {item.device_class().name} {sizes}"


for circuit in xref.each_circuit_pair():
    if circuit.status() == match:
        continue
    print(f"  circuit {name(circuit.first())} / {name(circuit.second())}")
    for net in xref.each_net_pair(circuit):
        if net.status() != match:
            print(f"    net {name(net.first())} / {name(net.second())}")
    for pin in xref.each_pin_pair(circuit):
        if pin.status() != match:
            print(f"    pin {name(pin.first())} / {name(pin.second())}")
    for pair in xref.each_device_pair(circuit):
        if pair.status() != match:
            print(f"    device {device(pair.first())} / {device(pair.second())}")
EOF
}

# kit LVS of each tile
failed=0
for tile in "$@"; do
    run=$work/$tile
    start=$(date +%s.%N)
    status=0
    "$PYTHON_EXE" "$RUN_LVS" --layout="$work/$tile.gds" --netlist="$work/$tile.cdl" \
        --run_dir="$run" --topcell="$tile" > "$work/$tile.out" 2>&1 || status=$?
    seconds=$(awk -v start="$start" -v end="$(date +%s.%N)" 'BEGIN { printf "%.1f", end - start }')

    # run_lvs.py exits 0 on a mismatch, so the outcome is read from the deck's own log
    if [ $status -ne 0 ]; then
        echo "$tile: kit LVS could not run (exit $status, $seconds s), see $work/$tile.out"
        failed=1
    elif grep -qs "Congratulations! Netlists match." "$run/$tile.log"; then
        echo "$tile: netlists match ($seconds s)"
    elif grep -qs "ERROR : Netlists don't match" "$run/$tile.log"; then
        echo "$tile: netlists do not match ($seconds s)"
        report "$run/$tile.lvsdb" || true
        failed=1
    else
        echo "$tile: no LVS outcome in $run/$tile.log ($seconds s)"
        failed=1
    fi
done

if [ $failed -ne 0 ]; then
    echo "results kept in $work"
    exit 1
fi
rm -rf "$work"
