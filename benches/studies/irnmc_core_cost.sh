#!/usr/bin/env bash
# Run cost of the amplifier with its first stage extracted

set -euo pipefail

fail() {
    echo "irnmc_core_cost: $*" >&2
    exit 1
}

say() {
    echo "irnmc_core_cost: $*"
}

cd "$(dirname "$0")/../.."
study=build/studies/irnmc_core
config=benches/studies/irnmc_cells_rc.toml
core=${CORE_COST_CORE:-7}
out=${1:-}
[ -n "$out" ] || fail "usage: benches/studies/irnmc_core_cost.sh OUT_TXT"

# Check tools and inputs
for tool in signoff taskset awk git tclsh; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
gnu_time=$(type -P time) || fail "GNU time is not on PATH"
taskset -c "$core" true 2>/dev/null || fail "core $core is not available"
[ -s build/spice/irnmc.spice ] || fail "no build/spice/irnmc.spice; run make first"
[ -s build/mag/irnmc_core.mag ] || fail "no build/mag/irnmc_core.mag; run make first"
commit=$(git describe --always --dirty)
rm -rf "$study"
mkdir -p "$study/extracted" "$study/cost"
say "commit $commit, one run after another on core $core"

# Extract the first stage as signoff does and compose the amplifier with it
signoff extract signoff/irnmc.toml irnmc_core >"$study/extract.log" 2>&1 \
    || fail "signoff extract failed, see $study/extract.log"
cp build/extracted/irnmc_core.spice "$study/extracted/irnmc_core.spice"
tclsh <<TCL || fail "composition failed"
source benches/studies/compose.tcl
set channel [open build/spice/irnmc.spice]
set top [read \$channel]
close \$channel
set text [compose::netlist \$top irnmc {irnmc_core} $study/extracted vss]
set channel [open $study/core.spice w]
puts -nonewline \$channel \$text
close \$channel
TCL

# Count the elements of a netlist
count() {
    awk -v kind="$2" 'toupper(substr($1, 1, 1)) == kind { n++ } END { print n + 0 }' "$1"
}
extracted=$study/extracted/irnmc_core.spice
say "extracted first stage: $(count "$extracted" X) devices, $(count "$extracted" R) resistors, $(count "$extracted" C) capacitors"

# Time one bench on each netlist with KLU
# Each case runs once untimed, so the models are in the page cache.
: >"$out.part"
for name in schematic core; do
    netlist=$study/core.spice
    [ "$name" = schematic ] && netlist=build/spice/irnmc.spice
    for bench in offset loop dc; do
        samples=()
        [ "$bench" = offset ] && samples=(--samples 30)
        folder=$study/cost/${name}_$bench
        for pass in warm timed; do
            log=$folder.$pass.log
            taskset -c "$core" "$gnu_time" -f "%e" -o "$folder.time" \
                signoff sim "$config" "$bench" --corner tt -j 1 "${samples[@]}" \
                -D netlist="$netlist" -D solver=klu --out "$folder" >"$log" 2>&1 \
                || fail "signoff sim of $bench on $name failed, see $log"
        done
        grep -q "^$bench tt" "$log" || fail "no figures of $bench in $log"
        printf "%-10s %-6s %8s s\n" "$name" "$bench" "$(cat "$folder.time")" | tee -a "$out.part"
    done
done
{
    echo "commit $commit, signoff sim -j 1 with KLU at tt on core $core, wall seconds of the second of two runs"
    echo "extracted first stage: $(count "$extracted" X) devices, $(count "$extracted" R) resistors, $(count "$extracted" C) capacitors"
    cat "$out.part"
} >"$out"
rm -f "$out.part"
say "written to $out"
