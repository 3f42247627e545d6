#!/usr/bin/env bash
# Schematic netlist with xschem

set -euo pipefail

fail() {
    echo "netlist: $*" >&2
    exit 1
}

# Check arguments
[ $# -eq 2 ] || fail "usage: lib/netlist.sh SCH OUT_SPICE"
schematic=$1
output=$2
[ -f "$schematic" ] || fail "no schematic $schematic"
case $schematic in
    *.sch) ;;
    *) fail "$schematic is not a .sch file" ;;
esac
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
rc_file=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
[ -f "$rc_file" ] || fail "no xschem rc file under \$PDK_ROOT ($rc_file)"
command -v xschem >/dev/null || fail "xschem is not on PATH"
[ -n "${HOME:-}" ] || fail "HOME is not set"

# Resolve paths
# Pass xschem an absolute schematic path: it then reads the symbol beside the
# schematic for the port order, not a same-named one from the working folder.
cell=$(basename "$schematic" .sch)
schematic_folder=$(cd "$(dirname "$schematic")" && pwd)
schematic=$schematic_folder/$(basename "$schematic")
mkdir -p "$(dirname "$output")"
output_folder=$(cd "$(dirname "$output")" && pwd)
output=$output_folder/$(basename "$output")

# Prepare scratch files
# Create ~/.xschem before xschem does: parallel first runs in a fresh home race
# to make it.
mkdir -p "$HOME/.xschem"
work=$(mktemp -d)
partial=$(mktemp "$output_folder/.$(basename "$output").XXXXXX")
log=$work/xschem.log
trap 'rm -rf "$work"; rm -f "$partial"' EXIT

echo "netlist: $schematic -> $output"

# Keep each run apart
# xschem seeds its random scratch names from the clock in whole seconds, and the
# kit's rc file listens on a fixed port, so runs started together under make -j
# collide unless each has its own folders and no socket.
settings="set undo_type memory; set XSCHEM_TMP_DIR {$work}; set USER_CONF_DIR {$work}"
settings+="; set bespice_listen_port {}"

# Select the kit's lvs_format and a .subckt wrapper
settings+="; set spiceprefix 1; set lvs_netlist 1; set top_is_subckt 1"

# Find subcell symbols beside the schematic
settings+="; append XSCHEM_LIBRARY_PATH {:$schematic_folder}"

# Run xschem
status=0
(cd "$work" && xschem -n -s -q -x -r --rcfile "$rc_file" --tcl "$settings" \
    -o "$output_folder" -N "$(basename "$partial")" "$schematic") \
    </dev/null >"$log" 2>&1 || status=$?

# Judge by the netlist
# xschem 3.4.7 in batch mode can exit 10 and still write a good netlist, so the
# file and the log decide and the status only appears in the failure report.
problems=()
if [ ! -s "$partial" ]; then
    problems+=("no netlist written")
else
    awk -v cell="$cell" '$1 == ".subckt" && $2 == cell { found = 1 } END { exit !found }' "$partial" \
        || problems+=("no .subckt $cell line")
    grep -q '^\.ends' "$partial" || problems+=("no .ends line")
    if grep -q 'IS MISSING' "$partial"; then
        problems+=("missing symbols")
    fi
fi
errors=$(grep -Ei '^error|[^a-z]error[: ]|not found|is missing|problems' "$log" || true)
[ -z "$errors" ] || problems+=("errors in xschem log")

# Report or publish
if [ ${#problems[@]} -gt 0 ]; then
    {
        echo "netlist: $cell failed (xschem status $status):"
        printf '  %s\n' "${problems[@]}"
        [ -z "$errors" ] || printf '%s\n' "$errors" | sed 's/^/  xschem: /'
    } >&2
    rm -f "$partial" "$output"
    exit 1
fi
chmod a+r "$partial"
mv -f "$partial" "$output"
