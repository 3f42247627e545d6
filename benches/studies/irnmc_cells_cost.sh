#!/usr/bin/env bash
# Run cost of the amplifier with extracted role cells

set -euo pipefail

fail() {
    echo "irnmc_cells_cost: $*" >&2
    exit 1
}

say() {
    echo "irnmc_cells_cost: $*"
}

cd "$(dirname "$0")/../.."
study=build/studies/irnmc_cells_rc
config=benches/studies/irnmc_cells_rc.toml
core=${CELLS_COST_CORE:-7}
out=${1:-}
[ -n "$out" ] || fail "usage: benches/studies/irnmc_cells_cost.sh OUT_TXT"

# Check tools and the study's netlists
for tool in signoff taskset awk git; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
gnu_time=$(type -P time) || fail "GNU time is not on PATH"
taskset -c "$core" true 2>/dev/null || fail "core $core is not available"
for netlist in build/spice/irnmc.spice "$study/netlists/cells.spice"; do
    [ -s "$netlist" ] || fail "no $netlist; run benches/studies/irnmc_cells_rc.tcl first"
done
commit=$(git describe --always --dirty)
mkdir -p "$study/cost"
say "commit $commit, one run after another on core $core"

# Count the elements of a netlist
count() {
    awk -v kind="$2" 'toupper(substr($1, 1, 1)) == kind { n++ } END { print n + 0 }' "$1"
}

# Time one bench on one netlist with one solver
# Each case runs once untimed, so the models are in the page cache.
: >"$out.part"
for item in schematic:klu cells:sparse cells:klu; do
    IFS=: read -r name solver <<<"$item"
    netlist=$study/netlists/$name.spice
    [ "$name" = schematic ] && netlist=build/spice/irnmc.spice
    option=
    [ "$solver" = sparse ] || option=$solver
    for bench in offset loop dc; do
        samples=()
        [ "$bench" = offset ] && samples=(--samples 30)
        folder=$study/cost/${name}_${solver}_$bench
        for pass in warm timed; do
            log=$folder.$pass.log
            taskset -c "$core" "$gnu_time" -f "%e" -o "$folder.time" \
                signoff sim "$config" "$bench" --corner tt -j 1 "${samples[@]}" \
                -D netlist="$netlist" -D solver="$option" --out "$folder" >"$log" 2>&1 \
                || fail "signoff sim of $bench on $name ($solver) failed, see $log"
        done
        grep -q "^$bench tt" "$log" || fail "no figures of $bench in $log"
        seconds=$(cat "$folder.time")
        printf "%-10s %-6s %-6s %8s s  resistors %5d  capacitors %5d  instances %4d\n" "$name" "$solver" "$bench" "$seconds" \
            "$(count "$netlist" R)" "$(count "$netlist" C)" "$(count "$netlist" X)" | tee -a "$out.part"
    done
done
{
    echo "commit $commit, signoff sim -j 1 at tt on core $core, wall seconds of the second of two runs"
    cat "$out.part"
} >"$out"
rm -f "$out.part"
say "written to $out"
