#!/bin/sh
# Make one cell's layout views from its script magic/cells/CELL.tcl:
# build/mag/CELL.mag, build/gds/CELL.gds, build/lef/CELL.lef. Magic's log: build/magic/CELL.log.
# Usage, from anywhere: magic/build.sh CELL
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
# Magic returns 0 when a script stops on a Tcl error outside the script's own catch.
if grep -q '^Error' "$log"; then
    grep '^Error' "$log" >&2; exit 1
fi
for f in "build/mag/$cell.mag" "build/gds/$cell.gds"; do
    [ -s "$f" ] || { echo "build.sh: $script wrote no $f" >&2; exit 1; }
done
grep "^$cell:" "$log" || true
