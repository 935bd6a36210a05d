#!/bin/sh
# Netlist one cell's schematic: build/schematic/CELL.spice, a .subckt of CELL whose port
# order is that of cells.tsv (inputs, outputs, VDD, VSS); any other order is an error.
# Usage, from anywhere: xschem/netlist.sh CELL
set -eu
cell=${1:?usage: xschem/netlist.sh CELL}
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?netlist.sh: PDK_ROOT is not set}"
rc=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
for f in "xschem/$cell.sch" "xschem/$cell.sym" "$rc" cells.tsv; do
    [ -f "$f" ] || { echo "netlist.sh: missing $f" >&2; exit 1; }
done
want=$(awk -F'\t' -v c="$cell" '$1 == c { gsub(/,/, " ", $3); gsub(/,/, " ", $4); print $3, $4, "VDD", "VSS" }' cells.tsv | tr -s ' ')
[ -n "$want" ] || { echo "netlist.sh: $cell is not in cells.tsv" >&2; exit 1; }
# xschem keeps its state under $HOME/.xschem and stops without it; an unset HOME gets one in build/.
if [ -z "${HOME:-}" ]; then HOME=$PWD/build/schematic/home; export HOME; fi
mkdir -p "$HOME/.xschem" build/schematic
out=build/schematic/$cell.spice
rm -f "$out" "$out.tmp"
xschem -n -s -q -x --rcfile "$rc" --tcl "set top_is_subckt 1" \
    --netlist_path build/schematic --netlist_filename "$cell.spice.tmp" "xschem/$cell.sch" >/dev/null
[ -s "$out.tmp" ] || { echo "netlist.sh: xschem wrote no netlist for $cell" >&2; exit 1; }
got=$(awk 'tolower($1) == ".subckt" { $1 = ""; $2 = ""; sub(/^ +/, ""); print; exit }' "$out.tmp")
if [ "$got" != "$want" ]; then
    echo "netlist.sh: $cell ports are '$got', cells.tsv wants '$want'" >&2
    rm -f "$out.tmp"; exit 1
fi
# The sch_path and sym_path lines hold this machine's paths; a header naming the command takes their place.
{ echo "* $cell: written by xschem/netlist.sh $cell from xschem/$cell.sch"
  grep -v -e '^\*\* sch_path:' -e '^\*\* sym_path:' "$out.tmp"; } > "$out"
rm -f "$out.tmp"
echo "$out"
