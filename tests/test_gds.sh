#!/bin/bash
# tests/test_gds.sh -- the merged library GDS (make gds -> build/gds/batik.gds,
# batik/gds.py) holds every LEF MACRO, each shape for shape its own GDS, its
# areaid.standardc box the LEF SIZE (check/gds_lib.py); regenerating it gives
# the same bytes. Planted: a merge without one cell, a merge with one cell's
# li1 rectangle moved by one 0.005 um grid step, a merge given one cell
# twice (refused), must each fail.
cd "$(dirname "$0")/.." || exit 2
T=build/tests/gds; rm -rf $T; mkdir -p $T
GDS=build/gds/batik.gds LEF=build/lef/batik.lef
CELLS=$(ls build/cells/*/batik__*.gds 2>/dev/null | sort | tr '\n' ' ')
[ -s $GDS ] && [ -s $LEF ] && [ -n "$CELLS" ] || { echo "FAIL gds_lib: no $GDS, $LEF or cell GDS (make gds)"; exit 0; }
n=$(echo $CELLS | wc -w); want=$(ls cells/*.spice | wc -l)
[ "$n" -eq "$want" ] || echo "FAIL gds_cells: $n cell GDS files, $want cells"

chk() { klayout -b -r check/gds_lib.py -rd gds=$1 -rd lef=$LEF -rd cells="$CELLS" 2>&1; }
out=$(chk $GDS) && echo "$out" | grep '^ok ' || echo "FAIL gds_lib: $(echo "$out" | grep -m3 FAULT | tr '\n' ' ')"

# same inputs, same bytes
klayout -b -r batik/gds.py -rd out=$T/again.gds -rd cells="$CELLS" >/dev/null 2>&1
cmp -s $T/again.gds $GDS && echo "ok gds_regenerated_identical" || echo "FAIL gds_regenerated_identical: build/gds/batik.gds differs from a new merge"

# planted: one cell left out
less=$(echo $CELLS | tr ' ' '\n' | grep -v batik__xor2_1.gds | tr '\n' ' ')
klayout -b -r batik/gds.py -rd out=$T/less.gds -rd cells="$less" >/dev/null 2>&1
out=$(chk $T/less.gds) && echo "FAIL planted_gds_cell_missing: not caught" || echo "ok planted_gds_cell_missing: $(echo "$out" | grep -m1 FAULT)"

# planted: one li1 (67/20) rectangle of xor2_1 moved by 0.005 um
cat > $T/move.py <<'EOF'
import klayout.db as db
l = db.Layout(); l.read(src)
c = l.top_cell(); li = l.layer(67, 20)
s = next(iter(c.shapes(li).each(db.Shapes.SBoxes)))
s.box = s.box.moved(5, 0)
l.write(dst)
EOF
src=$(echo $CELLS | tr ' ' '\n' | grep batik__xor2_1.gds)
klayout -b -r $T/move.py -rd src=$src -rd dst=$T/batik__xor2_1.gds >/dev/null 2>&1
moved=$(echo $CELLS | tr ' ' '\n' | grep -v batik__xor2_1.gds | tr '\n' ' ')
klayout -b -r batik/gds.py -rd out=$T/moved.gds -rd cells="$moved $T/batik__xor2_1.gds" >/dev/null 2>&1
out=$(chk $T/moved.gds) && echo "FAIL planted_gds_shape_moved: not caught" || echo "ok planted_gds_shape_moved: $(echo "$out" | grep -m1 FAULT)"

# planted: one cell given twice is refused
if klayout -b -r batik/gds.py -rd out=$T/twice.gds -rd cells="$CELLS $src" > $T/twice.log 2>&1; then
    echo "FAIL planted_gds_duplicate: merged"
else
    echo "ok planted_gds_duplicate: $(grep -m1 GDSERROR $T/twice.log)"
fi
