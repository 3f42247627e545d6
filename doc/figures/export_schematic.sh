#!/usr/bin/env bash
# Schematic picture with xschem

set -euo pipefail

fail() {
    echo "export_schematic: $*" >&2
    exit 1
}

# Check arguments and tools
[ $# -eq 2 ] || fail "usage: doc/figures/export_schematic.sh SCH OUT_SVG"
schematic=$1
output=$2
[ -f "$schematic" ] || fail "no schematic $schematic; run make"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
rc_file=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
[ -f "$rc_file" ] || fail "no xschem rc file $rc_file"
command -v xschem >/dev/null || fail "xschem is not on PATH"

# Absolute paths, and a scratch folder of this run's own
folder=$(cd "$(dirname "$schematic")" && pwd)
schematic=$folder/$(basename "$schematic")
mkdir -p "$(dirname "$output")"
output=$(cd "$(dirname "$output")" && pwd)/$(basename "$output")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Export in the light colour scheme, symbols found beside the schematic
echo "export_schematic: $schematic -> $output"
settings="set XSCHEM_TMP_DIR {$work}; set USER_CONF_DIR {$work}; set bespice_listen_port {}"
settings+="; set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH {:$folder}"
rm -f "$output"
(cd "$work" && xschem -x -q -r --rcfile "$rc_file" --tcl "$settings" --svg --plotfile "$output" "$schematic") \
    </dev/null >"$work/xschem.log" 2>&1 || true

# Judge by the picture: every instance's cell name is drawn
[ -s "$output" ] || fail "no picture written: $(tail -n 3 "$work/xschem.log")"
count=$(grep -c '>irnmc_[a-z0-9_]*</text>' "$output" || true)
echo "export_schematic: $count role cell names drawn"
[ "$count" -gt 0 ] || fail "no role cell drawn in $output"
