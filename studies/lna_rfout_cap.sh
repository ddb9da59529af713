#!/usr/bin/env bash
# capacitance that the layout adds at RFOUT, from the output pole in high-gain mode at tt
set -euo pipefail
cd "$(dirname "$0")/.."

export OMP_NUM_THREADS=1
added_ff=20
out=build/studies/lna_rfout_cap
deck=build/studies/lna_rfout_cap.sp

fail() {
    echo "lna_rfout_cap.sh: $*" >&2
    exit 1
}

# the build is shared, so it is checked here and never remade
for file in build/lna/lna.gds build/lna/lna.spice; do
    [ -f "$file" ] || fail "$file is missing, run make lna first"
done

mkdir -p "$out"
sed '/^cload /a cextra rfout 0 {cx}' benches/lna/ac.sp > "$deck"
grep -q '^cextra ' "$deck" || fail "benches/lna/ac.sp has no cload line to add cextra beside"

# pole_ghz of one run, from the line its bench prints
pole() {
    local run=$1 bench=$2 figure
    shift 2
    signoff sim "$@" --out "$out/$run" > "$out/$run.log" 2>&1 || fail "the $run run failed, see $out/$run.log"
    figure=$(sed -n "s/^$bench .* pole_ghz=\([^, ]*\).*/\1/p" "$out/$run.log")
    [ -n "$figure" ] || fail "the $run run printed no pole_ghz, see $out/$run.log"
    echo "$figure"
}

# signoff sim empties its output folder first, so every run has its own rather than the shared build/signoff
bare=$(pole schematic ac_cx studies/lna_rfout_cap.toml ac_cx --schematic --corner tt --samples 0 --at mode=0 --at cx=0)
loaded=$(pole loaded ac_cx studies/lna_rfout_cap.toml ac_cx --schematic --corner tt --samples 0 --at mode=0 --at cx="${added_ff}e-15")
extracted=$(pole extracted ac signoff/lna.toml ac --corner tt --samples 0 --at mode=0)

# In high-gain mode the load taps follow RFOUT, so the pole sees little of the wiring
# capacitance to them and the ratio comes out below 1.
.venv/bin/python benches/lna/parasitics.py rfout-from-pole "$bare" "$loaded" "$added_ff" "$extracted" \
    "$out/extracted/netlists/lna.spice" lna
