#!/usr/bin/env bash
# First stage layout report: extract the core and its cells, then read them

set -euo pipefail

fail() {
    echo "irnmc_core_layout: $*" >&2
    exit 1
}

cd "$(dirname "$0")/../.."
out=${1:-}
[ -n "$out" ] || fail "usage: benches/studies/irnmc_core_layout.sh OUT_RST"
study=build/studies/irnmc_core_layout
cells="irnmc_m7m8 irnmc_m10m9 irnmc_m11 irnmc_m12 irnmc_input irnmc_m13 irnmc_m14 irnmc_m15m16"
for tool in signoff xschem magic tclsh git make; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
commit=$(git describe --always --dirty)
make --no-print-directory all >/dev/null || fail "make all failed"
rm -rf "$study"
mkdir -p "$study"

# Netlist each cell where the cell study's extraction reads it, then extract
mkdir -p build/studies/irnmc_cells_rc/spice
for cell in $cells; do
    lib/netlist.sh "build/xschem/$cell.sch" "build/studies/irnmc_cells_rc/spice/$cell.spice" >/dev/null \
        || fail "netlist of $cell failed"
done
echo "irnmc_core_layout: signoff extract of the eight cells and of the core"
# shellcheck disable=SC2086
signoff extract benches/studies/irnmc_cells_rc_extract.toml $cells --out "$study/cells_run" --to "$study/cells" \
    >"$study/cells.log" 2>&1 || fail "extraction of the cells failed, see $study/cells.log"
signoff extract signoff/irnmc.toml irnmc_core --out "$study/core_run" --to "$study/core" \
    >"$study/core.log" 2>&1 || fail "extraction of the core failed, see $study/core.log"

tclsh benches/studies/irnmc_core_layout.tcl build/irnmc/irnmc_core.layout "$study/core/irnmc_core.spice" \
    build/spice/irnmc_core.spice "$study/cells" \
    "make all and signoff extract (rc) at commit $commit" "$out"
