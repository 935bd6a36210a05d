#!/bin/sh
set -eu
cell=${1:?usage: magic/build.sh CELL}
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?build.sh: PDK_ROOT is not set}"
script=magic/cells/$cell.tcl
[ -f "$script" ] || { echo "build.sh: missing $script" >&2; exit 1; }

mkdir -p build/magic
log=build/magic/$cell.log
rm -f "build/mag/$cell.mag" "build/gds/$cell.gds" "build/lef/$cell.lef"
if ! magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$script" </dev/null >"$log" 2>&1; then
    echo "build.sh: magic failed on $script; the end of $log:" >&2
    tail -n 5 "$log" >&2
    exit 1
fi

# Magic exits 0 when a script stops on a Tcl error outside its own catch, so the log is searched too.
if grep -q '^Error' "$log"; then
    grep '^Error' "$log" >&2; exit 1
fi
for view in "build/mag/$cell.mag" "build/gds/$cell.gds"; do
    [ -s "$view" ] || { echo "build.sh: $script wrote no $view" >&2; exit 1; }
done
grep "^$cell:" "$log" || true
