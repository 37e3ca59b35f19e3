#!/bin/bash
# usage: scripts/layout_check.sh CELL [NETLIST...]
# Magic DRC (full rules) and the kit's KLayout deck on one cell of
# build/layout/logmap_core.gds, then netgen LVS against the subcircuit CELL
# read from the netlists given (joined in order). No netlist, no LVS.
set -euo pipefail

cell=$1
shift
gds=${GDS:-build/layout/logmap_core.gds}
tech=$PDK_ROOT/sky130A/libs.tech
out=build/layout/check/$cell
mkdir -p "$out"
gds=$(realpath "$gds")

cat > "$out/magic.tcl" <<TCL
gds read $gds
load $cell
select top cell
drc style drc(full)
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    puts "  [llength \$boxes] x \$why"
    foreach box [lrange \$boxes 0 3] { puts "    \$box" }
    incr count [llength \$boxes]
}
puts "DRC $cell: \$count errors"

flatten ${cell}_flat
load ${cell}_flat
cd $out
extract no all
extract all
ext2spice lvs
ext2spice -o layout.spice
quit -noprompt
TCL

magic -dnull -noconsole -rcfile "$tech/magic/sky130A.magicrc" "$out/magic.tcl" \
    </dev/null > "$out/magic.log" 2>&1
grep -E "^  [0-9]+ x|^    [0-9]|^DRC" "$out/magic.log"

klayout -b -r "$tech/klayout/drc/sky130A_mr.drc" -rd input="$gds" -rd top_cell="$cell" \
    -rd report="$PWD/$out/klayout.lyrdb" -rd thr=1 -rd feol=true -rd beol=true -rd offgrid=true \
    > "$out/klayout.log" 2>&1
"$PYTHON_EXE" - "$out/klayout.lyrdb" "$cell" <<'PY'
import sys
import klayout.rdb as rdb
report = rdb.ReportDatabase("")
report.load(sys.argv[1])
for category in report.each_category():
    if category.num_items():
        print(f"  {category.num_items()} x {category.name()}")
print(f"KLayout DRC {sys.argv[2]}: {report.num_items()} errors")
PY

[ $# -eq 0 ] && exit 0
cat "$@" > "$out/schematic.spice"

# drop dummies (drain, gate and source on one net), as the sign-off comparison does
awk '!(/^X/ && $6 ~ /fet/ && $2 == $3 && $3 == $4)' "$out/layout.spice" > "$out/layout_lvs.spice"
netgen -batch lvs "$out/layout_lvs.spice ${cell}_flat" "$out/schematic.spice $cell" \
    "$tech/netgen/sky130A_setup.tcl" "$out/lvs.log" > "$out/netgen.log" 2>&1 || true
if grep -q "Circuits match uniquely" "$out/lvs.log"; then
    echo "LVS $cell: match"
else
    echo "LVS $cell: MISMATCH (see $out/lvs.log)"
    exit 1
fi
