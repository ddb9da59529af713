#!/usr/bin/env bash
# the LNA's loss after extraction, laid to its blocks: each extracted block in place of its schematic, on a copy of lna.spice
set -euo pipefail
cd "$(dirname "$0")/.."

export OMP_NUM_THREADS=1
out=build/studies/lna_block_parasitics
inputs=$out/inputs
extracted=build/signoff/lna_blocks/netlists
helper=(.venv/bin/python studies/lna_block_parasitics.py)
load=lna_load
jobs=3

fail() {
    echo "lna_block_parasitics.sh: $*" >&2
    exit 1
}

# inputs, copied first so that a rebuild while this runs cannot mix views
for file in build/lna/lna.spice build/lna/blocks/join.json signoff/lna.toml signoff/lna.limits.toml \
        benches/lna/ac.sp benches/lna/noise.sp benches/lna/steps.sp benches/lna/bandsteps.py; do
    [ -f "$file" ] || fail "$file is missing"
done
rm -rf "$out"
mkdir -p "$inputs/netlists"
cp build/lna/lna.spice build/lna/blocks/join.json signoff/lna.toml signoff/lna.limits.toml "$inputs"
cp -r benches/lna "$inputs/benches"

names=$("${helper[@]}" blocks "$inputs/join.json") || fail "cannot read the blocks of build/lna/blocks/join.json"
mapfile -t blocks <<< "$names"
for block in "${blocks[@]}"; do
    [ -f "$extracted/$block.spice" ] || fail "$extracted/$block.spice is missing, run signoff run signoff/lna_blocks.toml first"
    cp "$extracted/$block.spice" "$inputs/netlists"
done
[[ " ${blocks[*]} " == *" $load "* ]] || fail "build/lna/blocks/join.json has no block $load"

# cases, the schematic first
cases=(schematic "${blocks[@]}" all load_wire_c load_devices load_wire_r load_c_rfout load_c_switch load_c_branch load_c_supply)
declare -A labels=(
    [schematic]="schematic"
    [all]="every block extracted"
    [load_wire_c]="$load, wiring R shorted"
    [load_devices]="$load, wiring R shorted, no wiring C"
    [load_wire_r]="$load, no wiring C"
    [load_c_rfout]="$load, wiring R shorted, wiring C on RFOUT only"
    [load_c_switch]="$load, wiring R shorted, wiring C on T1 and T2 only"
    [load_c_branch]="$load, wiring R shorted, wiring C on the branches only"
    [load_c_supply]="$load, wiring R shorted, wiring C among VDD, VSS, SEL1 and SEL2 only"
)
for block in "${blocks[@]}"; do
    labels[$block]="$block extracted"
done

# A wiring capacitor belongs to the first group that holds one of its nets, so the four groups split the load's
# wiring capacitors between them and a capacitor from RFOUT to T1 counts as RFOUT's. The branches are every net
# named in no other group (the taps of the resistor strings and the floating pieces beside them). Wiring
# resistors are shorted by setting them to 1 uohm, so that each one-group line differs from the no-wiring line
# by that group alone. The kit's rppd takes postsim=1 in the extracted netlist and then leaves its area and
# perimeter capacitance and part of its head resistance to the wiring, so the no-wiring line reads above the
# schematic.
groups=(--group rfout=RFOUT --group switch=T1,T2 --group "branch=*" --group supply=VDD,VSS,SEL1,SEL2)
load_variant() {
    local case=$1
    shift
    "${helper[@]}" wiring "$inputs/netlists/$load.spice" "$load" "$out/cases/$case/$load.spice" "${groups[@]}" "$@" \
        || fail "cannot write the $load of case $case"
    "${helper[@]}" replace "$inputs/lna.spice" "$out/cases/$case/lna.spice" "$load=$out/cases/$case/$load.spice" \
        || fail "cannot put the $load of case $case in lna.spice"
}

for case in "${cases[@]}"; do
    folder=$out/cases/$case
    mkdir -p "$folder"
    case $case in
        schematic) cp "$inputs/lna.spice" "$folder/lna.spice" ;;
        all)
            pairs=()
            for block in "${blocks[@]}"; do
                pairs+=("$block=$inputs/netlists/$block.spice")
            done
            "${helper[@]}" replace "$inputs/lna.spice" "$folder/lna.spice" "${pairs[@]}" || fail "cannot write case all"
            ;;
        load_wire_c) load_variant "$case" --short --keep rfout --keep switch --keep branch --keep supply ;;
        load_devices) load_variant "$case" --short ;;
        load_wire_r) load_variant "$case" ;;
        load_c_rfout) load_variant "$case" --short --keep rfout ;;
        load_c_switch) load_variant "$case" --short --keep switch ;;
        load_c_branch) load_variant "$case" --short --keep branch ;;
        load_c_supply) load_variant "$case" --short --keep supply ;;
        *)
            "${helper[@]}" replace "$inputs/lna.spice" "$folder/lna.spice" "$case=$inputs/netlists/$case.spice" \
                || fail "cannot write case $case"
            ;;
    esac

    # the copied config, with its schematic, limits and benches taken from this run's folder
    sed -e "s|^include = \"signoff/lna.limits.toml\"\$|include = \"$inputs/lna.limits.toml\"|" \
        -e "s|^layout = \"build/lna/lna.gds\"\$|layout = \"\"|" \
        -e "s|^schematic = \"build/lna/lna.spice\"\$|schematic = \"$folder/lna.spice\"|" \
        -e "s|benches/lna/|$inputs/benches/|g" \
        "$inputs/lna.toml" > "$folder/lna.toml"
    for line in "include = \"$inputs/lna.limits.toml\"" 'layout = ""' "schematic = \"$folder/lna.spice\"" \
            "deck = \"$inputs/benches/steps.sp\""; do
        grep -qxF "$line" "$folder/lna.toml" || fail "signoff/lna.toml has no line to turn into $line"
    done
done

# One ngspice run a job, at most three at a time. signoff sim exits with 1 when a row is missed as well as
# when a run fails, so the table judges each run by the figures it printed.
run_bench() {
    local case=$1 bench=$2 folder=$out/cases/$1 options status=0
    case $bench in
        ac) options=(--corner tt --at mode=0) ;;
        noise) options=(--corner ss_hot --at mode=0) ;;
        steps) options=(--corner tt,ss_hot) ;;
    esac
    signoff sim "$folder/lna.toml" "$bench" --schematic --samples 0 -j 1 "${options[@]}" \
        --out "$folder/runs/$bench" > "$folder/$bench.log" 2>&1 || status=$?
    if [ "$status" -gt 1 ]; then
        echo "lna_block_parasitics.sh: signoff sim stopped with status $status on the $bench run of case $case, see $folder/$bench.log" >&2
        return 1
    fi
}
export -f run_bench
export out

for case in "${cases[@]}"; do
    for bench in ac noise steps; do
        echo "$case $bench"
    done
done | xargs -P "$jobs" -n 2 bash -c 'run_bench "$@"' _ || fail "a run failed"

rows=()
for case in "${cases[@]}"; do
    rows+=("$case=${labels[$case]}")
done
table=$("${helper[@]}" table "$out/cases" "${rows[@]}") || fail "no table, see the message above"
echo "$table" | tee "$out/table.md"
