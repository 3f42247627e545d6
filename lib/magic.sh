#!/usr/bin/env bash
# Magic batch runner
set -euo pipefail

if [ $# -lt 1 ]; then
    echo "usage: lib/magic.sh SCRIPT [ARGUMENT ...]" >&2
    exit 2
fi
: "${PDK_ROOT:?PDK_ROOT is not set}"
here=$(cd "$(dirname "$0")" && pwd)
script=$1
shift

# Run with no display and no console
export KEMRAK_SCRIPT=$script
export KEMRAK_ARGV="$*"
exec magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$here/run.tcl" </dev/null
