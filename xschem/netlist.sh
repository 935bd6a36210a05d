#!/bin/sh
set -eu
cell=${1:?usage: xschem/netlist.sh CELL}
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?netlist.sh: PDK_ROOT is not set}"
rc=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
for file in "xschem/$cell.sch" "xschem/$cell.sym" "$rc"; do
    [ -f "$file" ] || { echo "netlist.sh: missing $file" >&2; exit 1; }
done
want=$(tclsh sim/cells.tcl ports "$cell") || { echo "netlist.sh: no port order for $cell from sim/cells.tcl" >&2; exit 1; }

# xschem stops without $HOME/.xschem, so an unset HOME gets one under build/.
if [ -z "${HOME:-}" ]; then HOME=$PWD/build/schematic/home; export HOME; fi
mkdir -p "$HOME/.xschem" build/schematic

# netlist
out=build/schematic/$cell.spice
rm -f "$out" "$out.tmp"
xschem -n -s -q -x --rcfile "$rc" --tcl "set top_is_subckt 1" \
    --netlist_path build/schematic --netlist_filename "$cell.spice.tmp" "xschem/$cell.sch" >/dev/null
[ -s "$out.tmp" ] || { echo "netlist.sh: xschem wrote no netlist for $cell" >&2; exit 1; }

# port order
got=$(awk 'tolower($1) == ".subckt" { $1 = ""; $2 = ""; sub(/^ +/, ""); print; exit }' "$out.tmp")
if [ "$got" != "$want" ]; then
    echo "netlist.sh: $cell ports are '$got', the cell list wants '$want'" >&2
    rm -f "$out.tmp"; exit 1
fi

# The sch_path and sym_path lines hold this machine's paths, so a generator line replaces them.
{ echo "* $cell: written by xschem/netlist.sh $cell from xschem/$cell.sch"
  grep -v -e '^\*\* sch_path:' -e '^\*\* sym_path:' "$out.tmp"; } > "$out"
rm -f "$out.tmp"
echo "$out"
